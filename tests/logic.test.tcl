source [file join $root benches logic_log.tcl]

proc read_case {name} {
  global root
  set channel [open [file join $root tests cases $name]]
  set text [read $channel]
  close $channel
  return $text
}

# BENCH OUTPUT
case logic_log_pass {
  expr {[logic_log::figures [read_case logic_pass.log]] eq {failures 0 reset_unknowns 0}}
}

case logic_log_fail {
  set figures [logic_log::figures [read_case logic_fail.log]]
  expr {[dict get $figures failures] == 3 && [dict get $figures reset_unknowns] == 15}
}

fails logic_log_unfinished {logic_log::figures [read_case logic_unfinished.log]} "no reset_unknowns*"
fails logic_log_no_done {
  logic_log::figures "checks = 5\nfailures = 0\nreset_unknowns = 0\n"
} "*did not finish*"
fails logic_log_garbled {
  logic_log::figures "checks = 5\nfailures = x\nreset_unknowns = 0\nlogic bench done\n"
} "failures is not a count*"
fails logic_log_twice {
  logic_log::figures "checks = 5\nfailures = 0\nfailures = 0\nreset_unknowns = 0\nlogic bench done\n"
} "failures printed twice"
fails logic_log_no_checks {
  logic_log::figures "checks = 0\nfailures = 0\nreset_unknowns = 0\nlogic bench done\n"
} "*made no check"
fails logic_log_empty {logic_log::figures ""} "no checks*"
