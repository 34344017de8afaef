* ngspice_error -- a deck whose control block asks for a vector that does not exist
R1 a 0 1k
V1 a 0 2
.control
op
let x = v(nonexistent) * 2
echo "x = $&x"
.endc
.end
