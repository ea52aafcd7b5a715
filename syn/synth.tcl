yosys -import

if {[info exists ::env(PDK_ROOT)]} {
  set pdk_root $::env(PDK_ROOT)
} else {
  set pdk_root /opt/pdk
}
# Mapped at the slowest Liberty corner, where the macro's timing is tightest
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib

# The flow's list. At the slow corner the wide ORs and ANDs and the adders take
# about twice a NAND-NOR pair.
set dont_use {*lpflow* sky130_fd_sc_hd__ha_* sky130_fd_sc_hd__fa_*
  sky130_fd_sc_hd__or3_* sky130_fd_sc_hd__or3b_* sky130_fd_sc_hd__or4_* sky130_fd_sc_hd__or4b_*
  sky130_fd_sc_hd__or4bb_* sky130_fd_sc_hd__and4_* sky130_fd_sc_hd__and4b_* sky130_fd_sc_hd__and4bb_*}
set dont_use_args {}
foreach pattern $dont_use { lappend dont_use_args -dont_use $pattern }

# READ
read_liberty -lib $liberty
read_slang -DSKY130_CELLS --top sequencer rtl/sequencer.sv
hierarchy -check -top sequencer

# MAP
# abc maps for delay, then buffers and sizes the gates. Its delay target sits
# well under the clock, since it does not see the flops' clock-to-output.
synth -top sequencer -flatten
dfflibmap -liberty $liberty {*}$dont_use_args
file mkdir build/syn
set constraints [open build/syn/abc.constr w]
puts $constraints "set_driving_cell sky130_fd_sc_hd__dfxtp_1"
puts $constraints "set_load 10"
close $constraints
abc -D 600 -constr build/syn/abc.constr -liberty $liberty {*}$dont_use_args
opt_clean -purge

# TIES AND CHECKS
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
check -assert

# WRITE
tee -o build/syn/sequencer.stat stat -liberty $liberty
write_verilog -noattr -noexpr build/syn/sequencer.v
