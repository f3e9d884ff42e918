# OpenSTA drops a violation whose slack is under 1e-15 in SI units, so a load less than
# 1 fF past its limit reports nothing. The step is therefore 1% of each limit.
set step 0.01

# instance pins behind the ports of tests/cases/limits.v
set inputs {a inverter/A b nand/A c nand/B d nand/C}
set outputs {y inverter/Y z nand/Y}

proc fail {message} {
  puts "flowcheck: FAIL $message"
  exit 1
}

# Runs body with its output captured, prints the output and passes errors on.
# with_output_to_variable would swallow an error such as a missing file.
proc captured {body} {
  sta::redirect_string_begin
  set status [catch {uplevel 1 $body} result]
  set text [sta::redirect_string_end]
  puts -nonewline $text
  if {$status} { return -code error $result }
  return $text
}

# LIMITS
# Our writer puts each attribute on a line of its own, so a scan by line is enough here.
proc library_limits {path} {
  set file [open $path]
  set limits [dict create]
  set cell ""
  set pin ""
  while {[gets $file line] >= 0} {
    if {[regexp {^\s*cell\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
      set cell $name
      set pin ""
    } elseif {[regexp {^\s*pin\s*\(\s*"?([^")]+)"?\s*\)} $line -> name]} {
      set pin $name
    } elseif {$pin ne "" && [regexp {^\s*(max_transition|max_capacitance)\s*:\s*([^;\s]+)} $line -> key value]} {
      if {![string is double -strict $value]} { fail "$cell/$pin $key is not a number: $value" }
      dict set limits $cell/$pin $key $value
    }
  }
  close $file
  return $limits
}

proc limit {limits pin key} {
  set cell [get_property [get_cells [file dirname $pin]] ref_name]
  set name $cell/[file tail $pin]
  if {![dict exists $limits $name $key]} { fail "$name has no $key" }
  return [dict get $limits $name $key]
}

# Each check of a report as {section pin status}, from the verbose form (pin and slack on
# lines of their own) or the table form of -violators (one line per pin).
proc checks {report} {
  set found {}
  set section ""
  set pin ""
  foreach line [split $report "\n"] {
    set line [string trim $line]
    if {$line in {{max slew} {max capacitance}}} {
      set section $line
    } elseif {[regexp {^Pin (\S+)} $line -> name]} {
      set pin $name
    } elseif {$section ne "" && [regexp {\((VIOLATED|MET)\)$} $line -> status]} {
      lappend found [list $section [expr {[string match "Slack*" $line] ? $pin : [lindex $line 0]}] $status]
    }
  }
  return $found
}

proc pins {checks section status} {
  set pins {}
  foreach check $checks {
    if {[lindex $check 0] eq $section && [lindex $check 2] eq $status} { lappend pins [lindex $check 1] }
  }
  return $pins
}

# READ
set text [captured {
  read_liberty $env(IXSAT_LIBERTY)
  read_verilog $env(IXSAT_NETLIST)
  link_design ixsat_limits
}]
foreach line [split $text "\n"] {
  if {[string match "Warning*" $line]} { fail "OpenSTA warned while reading the library or the netlist" }
}
set limits [library_limits $env(IXSAT_LIBERTY)]

# CASES
foreach {case factor} [list past [expr {1 + $step}] inside [expr {1 - $step}]] {
  puts "\n=== input slew and load $case the limits (x $factor)"
  foreach {port pin} $inputs {
    set_input_transition [expr {$factor * [limit $limits $pin max_transition]}] [get_ports $port]
  }
  foreach {port pin} $outputs {
    set_load [expr {$factor * [limit $limits $pin max_capacitance]}] [get_ports $port]
  }

  set worst [checks [captured { report_check_types -max_slew -max_capacitance -verbose -digits 4 }]]
  set all [checks [captured { report_check_types -max_slew -max_capacitance -violators -digits 4 }]]

  foreach {section pins} [list {max slew} [dict values $inputs] {max capacitance} [dict values $outputs]] {
    if {$case eq "past"} {
      if {[pins $worst $section VIOLATED] eq ""} { fail "no $section violation reported" }
      foreach pin $pins {
        if {$pin ni [pins $all $section VIOLATED]} { fail "$pin is not among the $section violators" }
      }
    } else {
      if {[pins $worst $section MET] eq ""} { fail "no $section check reported as met" }
      if {[pins $all $section VIOLATED] ne ""} { fail "$section violated at [pins $all $section VIOLATED]" }
    }
  }
}

puts "flowcheck: pass"
