yosys -import

set lib $::env(PDK_ROOT)/$::env(PDK)/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

read_liberty -lib $lib
read_slang rtl/sequencer.sv
hierarchy -check -top sequencer
synth -top sequencer -flatten
splitnets -ports

# MAPPING
# Power-gating cells are kept out, because they need a switched rail.
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
setundef -zero
hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_1 A X
opt_clean -purge
check -assert
stat -liberty $lib
write_verilog -noattr -noexpr build/synth/sequencer.v
