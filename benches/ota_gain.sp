header probe
vsup VDDA 0 {vdd}
r1 VDDA 0 1k
.control
op
echo "gain_db = 1"
.endc
.end
