yosys -import

set liberty $::env(RTL_LIBERTY)

read_liberty -lib $liberty
read_slang rtl/bitsill_ctrl.sv
hierarchy -check -top bitsill_ctrl
synth -top bitsill_ctrl -flatten

# map onto sg13g2_stdcell
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge
check -assert
tee -o build/rtl/synth_stat.txt stat -liberty $liberty

write_verilog -noattr -noexpr build/rtl/bitsill_ctrl.v
