# One path of a netlist timed with our library, from IXSAT_INPUT on its IXSAT_EDGE edge to
# IXSAT_OUTPUT. The wires come from IXSAT_SPEF, or the delays from IXSAT_SDF where it is set.
proc given {name} {
  global env
  return [expr {[info exists env($name)] && $env($name) ne ""}]
}

set edge $env(IXSAT_EDGE)
if {$edge ni {rise fall}} {
  puts "pathcheck: IXSAT_EDGE is '$edge', not rise or fall"
  exit 1
}

# DESIGN
read_liberty $env(IXSAT_LIBERTY)
read_verilog $env(IXSAT_NETLIST)
link_design $env(IXSAT_TOP)

if {[given IXSAT_SDF]} {
  read_sdf $env(IXSAT_SDF)
} else {
  read_spef $env(IXSAT_SPEF)
}

if {[given IXSAT_CASES]} {
  source $env(IXSAT_CASES)
}

# PATH
set_input_transition $env(IXSAT_SLEW) [get_ports $env(IXSAT_INPUT)]

# The path has no clock, and OpenSTA 3.1 reports an unconstrained path only when asked.
report_checks -${edge}_from [get_ports $env(IXSAT_INPUT)] -to [get_ports $env(IXSAT_OUTPUT)] \
  -unconstrained -path_delay max -format full -digits 4

puts "pathcheck: done"
