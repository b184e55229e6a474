set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic_log.tcl]

# TOOLS AND RUN FOLDER
foreach tool {iverilog vvp} {
  if {[auto_execok $tool] eq ""} {error "$tool is not on the PATH"}
}
if {[info exists env(SIGNOFF_DIR)]} {
  set folder $env(SIGNOFF_DIR)
} else {
  set folder [file join $root build logic_bench]
}
file mkdir $folder

# COMPILE AND RUN
# Icarus gets the RTL alone. The gate netlist is simulated in the whole-circuit benches.
set image [file join $folder idac8_logic_tb.vvp]
file delete $image
if {[catch {exec iverilog -g2012 -o $image [file join $root logic idac8_logic.sv] \
    [file join $root logic idac8_logic_tb.sv] 2>@1} message]} {
  error "iverilog failed: $message"
}
if {[catch {exec vvp -n $image 2>@1} output]} {
  error "vvp failed: $output"
}
set channel [open [file join $folder vvp.log] w]
puts $channel $output
close $channel

# FIGURES
# The first twenty mismatches go to the log as well.
foreach line [lrange [lsearch -all -inline -regexp [split $output "\n"] {^(mismatch|unknown)}] 0 19] {
  puts $line
}
dict for {name value} [logic_log::figures $output] {
  puts "$name = $value"
}
