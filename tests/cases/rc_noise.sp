* rc_noise -- R-C low-pass fed by its own resistor's Johnson noise: integrates to kT/C
* Test input for scripts/noise_estimate.tcl (integrate mode). 300 K, R = 1 kOhm, corner
* 1/(2 pi R C) = 159 MHz at 1 pF, 39.8 MHz at 4 pF; the sweep runs 1 Hz .. 10 THz so the
* truncated tails are below 1e-4 of kT/C. Writes rc_noise_1p.dat and rc_noise_4p.dat into
* the working directory.
.options temp=26.85 tnom=26.85 sparse
V1 in 0 dc 0 ac 1   ; noiseless input that .noise refers to
R1 in out 1k        ; the only noise source, 4kT/R1 current
C1 out 0 1p         ; 1 pF: kT/C = (64.4 uV)^2; altered to 4 pF for the second run
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
noise v(out) V1 dec 20 1 10T 1
setplot noise1
wrdata rc_noise_1p.dat onoise_spectrum inoise_spectrum onoise_r1
alter c1 4p
noise v(out) V1 dec 20 1 10T 1
setplot noise3
wrdata rc_noise_4p.dat onoise_spectrum inoise_spectrum onoise_r1
.endc
.end
