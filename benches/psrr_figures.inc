* psrr figures, shared by benches/psrr.sp and its known-answer decks (tests/cases/psrr_*.sp)
*
* Needs the deck's operating point set, a supply source VDDA, a source VDM in series with the
* OTA's VCM input (its differential input) and the nodes vout and vcm. Two AC runs at 1 MHz:
*   dm      VDM at 1 V, VDDA quiet: A_dm = |VOUT| per volt of differential input
*   supply  VDDA at 1 V, VDM quiet: VOUT and VCM per volt of supply
* and the figures
*   psrr_db       20 log10(A_dm / |VOUT - VCM|): the ripple of VOUT - VCM, what the comparator
*                 decides on, referred to the OTA's input through A_dm (the lock's definition)
*   psrr_vout_db  20 log10(A_dm / |VOUT|): the same for VOUT alone
*   a_dm_db, a_cmp_db, a_vout_db: 20 log10 of A_dm, |VOUT - VCM| and |VOUT| per volt of VDDA
* VOUT - VCM is taken from the complex values of one run, so VCM's phase counts.
* A missing source or node, an AC run that fails, or a zero transfer leaves every figure
* unprinted (the row then fails): each run starts from an empty plot list, and the figures are
* printed only when every value exists and is positive.
.control
destroy all
alter vdda acmag = 0
alter vdm acmag = 1
ac lin 1 1e6 1e6
let psrr_dm = mag(v(vout))
set psrr_dm = "$&psrr_dm"
destroy all
alter vdm acmag = 0
alter vdda acmag = 1
ac lin 1 1e6 1e6
let psrr_cmp = mag(v(vout) - v(vcm))
let psrr_vout = mag(v(vout))
let psrr_dm = $psrr_dm
let psrr_ok = psrr_dm gt 0 and psrr_cmp gt 0 and psrr_vout gt 0
if length(psrr_ok) = 1
  if psrr_ok
    let a_dm_db = 20 * log10(psrr_dm)
    let a_cmp_db = 20 * log10(psrr_cmp)
    let a_vout_db = 20 * log10(psrr_vout)
    let psrr_db = a_dm_db - a_cmp_db
    let psrr_vout_db = a_dm_db - a_vout_db
    echo "a_dm_db = $&a_dm_db"
    echo "a_cmp_db = $&a_cmp_db"
    echo "a_vout_db = $&a_vout_db"
    echo "psrr_db = $&psrr_db"
    echo "psrr_vout_db = $&psrr_vout_db"
  else
    echo "psrr: a transfer is zero, no figures"
  end
else
  echo "psrr: a run or a vector is missing, no figures"
end
.endc
