source [file join $root benches logic_sim.tcl]

proc logic_case {name} {
  global root
  set channel [open [file join $root tests cases $name]]
  set text [read $channel]
  close $channel
  return $text
}

# BENCH OUTPUT
case logic_sim_pass {
  expr {[logic_sim::figures [logic_case logic_pass.log]] eq {failures 0 reset_unknowns 0}}
}

case logic_sim_fail {
  set figures [logic_sim::figures [logic_case logic_fail.log]]
  expr {[dict get $figures failures] == 3 && [dict get $figures reset_unknowns] == 15}
}

fails logic_sim_unfinished {logic_sim::figures [logic_case logic_unfinished.log]} "no reset_unknowns*"
fails logic_sim_no_done {
  logic_sim::figures "checks = 5\nfailures = 0\nreset_unknowns = 0\n"
} "*did not finish*"
fails logic_sim_garbled {
  logic_sim::figures "checks = 5\nfailures = x\nreset_unknowns = 0\nlogic bench done\n"
} "failures is not a count*"
fails logic_sim_twice {
  logic_sim::figures "checks = 5\nfailures = 0\nfailures = 0\nreset_unknowns = 0\nlogic bench done\n"
} "failures printed twice"
fails logic_sim_no_checks {
  logic_sim::figures "checks = 0\nfailures = 0\nreset_unknowns = 0\nlogic bench done\n"
} "*made no check"
fails logic_sim_empty {logic_sim::figures ""} "no checks*"

# ICARUS RUN
case logic_sim_rtl {
  set output [logic_sim::run [file join $root build tests logic_sim] [list [file join $root logic idac8_logic.sv]]]
  expr {[logic_sim::figures $output] eq {failures 0 reset_unknowns 0}}
}

fails logic_sim_no_source {
  logic_sim::run [file join $root build tests logic_sim] [list [file join $root logic nofile.sv]]
} "iverilog failed*"
