set root [file dirname [file dirname [file normalize [info script]]]]
set work [file join $root build flow]

# TOOLS
foreach tool {make yosys openroad klayout} {
  if {[auto_execok $tool] eq ""} {error "$tool is not on the PATH"}
}
foreach name {FLOW_HOME PDK_ROOT} {
  if {![info exists env($name)] || ![file isdirectory $env($name)]} {error "$name is not set to a folder"}
}

# FLOW
# Every run starts from an empty work folder, so no result of an earlier run is read. The default
# target ends with the final report. The flow's make lvs fails as installed and is never called.
file delete -force $work
file mkdir $work
set make [list make -C $env(FLOW_HOME) DESIGN_CONFIG=[file join $root flow config.mk] \
  WORK_HOME=$work IDAC8_ROOT=$root NUM_CORES=1]
if {[catch {exec {*}$make > [file join $work flow.log] 2>@1}]} {
  error "the flow failed, see [file join $work flow.log]"
}

# TIMING AT EACH CORNER
# The Liberty files are the ones config.mk gives the flow.
set channel [open [file join $root flow config.mk]]
set config [read $channel]
close $channel
set lib_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set results [file join $work results sky130hd idac8_logic base]
set lib_pattern {= \$\(LIB_DIR\)/(\S+)}
foreach corner {slow fast} {
  set key [string toupper $corner]_LIB_FILES
  if {![regexp "export $key $lib_pattern" $config -> lib]} {error "config.mk sets no $key"}
  set env(IDAC8_CORNER) $corner
  set env(IDAC8_LIB) [file join $lib_dir $lib]
  set env(IDAC8_RESULTS) $results
  set env(IDAC8_SDC) [file join $root flow idac8_logic.sdc]
  set env(IDAC8_REPORT) [file join $work timing_$corner.rpt]
  if {[catch {exec openroad -exit -no_init -threads 1 [file join $root flow sta.tcl] \
      > [file join $work timing_$corner.log] 2>@1}]} {
    error "timing at $corner failed, see [file join $work timing_$corner.log]"
  }
}
