* rfed_integrator -- integrator on a feedback capacitor fed by a resistor's Johnson current
* Test input for scripts/noise_estimate.tcl (window mode). An ideal inverting amplifier of
* gain 1e5 holds SUM at virtual ground; R1 from SUM to ground injects S_i = 4kT/R1, which
* after a reset gives v^2 = (kT/Cf)(1 + 2t/tau), tau = R1*Cf = 100 ns, at 300 K.
* IIN is the noiseless current source into SUM that .noise refers to, so inoise_spectrum
* is the noise current at SUM. Writes rfed_integrator.dat into the working directory.
.options temp=26.85 tnom=26.85 sparse
IIN 0 SUM dc 0 ac 1  ; test current into SUM (input of the .noise referral)
R1 SUM 0 100k        ; noise source: 4kT/R1 = 1.66e-25 A^2/Hz, tau = 100 ns with CF
CF SUM VOUT 1p       ; feedback capacitor, kT/C = (64.4 uV)^2
EA VOUT 0 0 SUM 1e5  ; ideal amplifier, VOUT = -1e5 * V(SUM), noiseless
RL VOUT 0 10k        ; load on the ideal output: a device whose share is zero
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(VOUT) IIN dec 20 1 1T 1
setplot noise1
wrdata rfed_integrator.dat onoise_spectrum inoise_spectrum onoise_r1 onoise_rl
.endc
.end
