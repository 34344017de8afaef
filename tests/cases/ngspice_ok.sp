* ngspice_ok -- a deck that runs and prints one figure
R1 a 0 1k
V1 a 0 2
.control
op
let ia = -i(v1) * 1e3
echo "ia_ma = $&ia"
.endc
.end
