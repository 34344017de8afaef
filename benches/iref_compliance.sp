dewcim IREF compliance: the pin voltage range over which the macro sinks 2 uA within 1 %

* The bias block awake (PD and ASSIST low) with the column and integrator on its lines, as in
* the macro; the IREF pin is driven by a voltage source VPIN, swept, and the current it sinks
* is read from VPIN. The pin is a diode input (the twenty reference devices through the PD
* switch), so the current follows the voltage: the range is where it lies within 1 % of
* 2 uA, the window that an external 2 uA source's own voltage must reach at this corner.
*   v_nom_v               pin voltage at 2 uA
*   v_lo_v, v_hi_v        pin voltage at 1.98 and 2.02 uA
*   r_in_kohm             the pin's slope resistance at 2 uA, (v_hi - v_lo) / 40 nA

* SUPPLIES
VDDA vdda 0 {vdd}
VSSA vssa 0 0
VPIN pin 0 0.5
VLOW low 0 0
VRST rst 0 {vdig}

* BLOCKS: every activation and the pedestal low, the integrator in reset
xcol sum dump vbn vcasu low low low low low low low low low low low low low low low low
+ low low low low low low low low low low low low low low low low low low low vdda vssa
+ dewcim_column
xbias pin low low low sum dump vbn vcasu vcm ibo vdda vssa dewcim_bias
xint sum vcm vout rst low ibo vdda vssa dewcim_integrator

.csparam vana={vdd}

.control
set num_threads=1
dc vpin 0.2 0.9 0.2m
let isink = -i(vpin)
meas dc v_nom_v when isink=2u rise=1
meas dc v_lo_v when isink=1.98u rise=1
meas dc v_hi_v when isink=2.02u rise=1
let r_in_kohm = (v_hi_v - v_lo_v) / 40e-9 / 1e3
echo "r_in_kohm = $&r_in_kohm"
.endc
.end
