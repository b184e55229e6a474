# Figures printed as "name = number" by a deck's echo lines and its post script.

namespace eval figures {}

# Returns name value pairs in printed order. A name printed with something other than a
# number is an error, and so is output that prints no figure at all.
proc figures::parse {text} {
  set figures {}
  foreach line [split $text "\n"] {
    set line [string trim $line]
    if {![regexp {^([A-Za-z][A-Za-z0-9_]*)\s*=\s*(.*)$} $line -> name value]} continue
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
      error "figure $name is not a number: $value"
    }
    lappend figures $name $value
  }
  if {[llength $figures] == 0} {error "no figures"}
  return $figures
}

# ngspice lines that void a run
proc figures::ngspice_errors {text} {
  set found {}
  foreach line [split $text "\n"] {
    if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|singular matrix|no such vector|simulation\(s\) aborted} $line]} {
      lappend found [string trim $line]
    }
  }
  return [join [lrange $found 0 2] "; "]
}
