device probe
vd d 0 1.5
vg g 0 1.0
xn d g 0 0 sg13_hv_nmos w=10u l=1u
vdp dp 0 1.5
vgp gp 0 2.0
vsp sp 0 3.0
xp dp gp sp sp sg13_hv_pmos w=10u l=1u
.control
op
echo "pm_deg = 0"
.endc
.end
