# Test word synthesis to the SG13G2 standard cells
yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
file mkdir build

# Read the cells as black boxes and elaborate
read_liberty -lib $liberty
read_verilog -sv rtl/ctrl.sv
hierarchy -check -top ctrl
synth -top ctrl -flatten

# Map flip-flops and logic to the kit cells
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# Drive constants from tie cells
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# Check and write
check -assert
stat -liberty $liberty
write_verilog -noattr -noexpr build/ctrl_synth.v
