yosys -import

if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

# READ
read_liberty -lib $liberty
read_slang -DSKY130_CELLS --top sequencer rtl/sequencer.sv
hierarchy -check -top sequencer

# MAP
synth -top sequencer -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow*
opt_clean -purge

# TIES AND CHECKS
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert

# WRITE
file mkdir build/syn
tee -o build/syn/sequencer.stat stat -liberty $liberty
write_verilog -noattr -noexpr build/syn/sequencer.v
