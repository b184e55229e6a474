yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [lindex $argv 0]

read_liberty -lib $liberty
read_slang logic/idac8_logic.sv
synth -top idac8_logic -flatten
dfflibmap -liberty $liberty

# Keep to plain static cells, because the low-power cells carry extra rails
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*

hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge

# Buffer each output fed straight from an input, so every net has one name
insbuf -buf sky130_fd_sc_hd__buf_1 A X

check -assert
stat -liberty $liberty
write_blif $out
