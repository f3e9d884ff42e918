# The netlist that Yosys mapped onto our library, linked and timed on its longest path. A 50 ps
# edge drives every input and 5 fF loads every output.
read_liberty $::env(IXSAT_LIBERTY)
read_verilog $::env(IXSAT_NETLIST)
link_design $::env(IXSAT_TOP)

set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]

# A report with no path is a failure as well. The redirect is ended before an error is passed on,
# so the error still reaches the log.
sta::redirect_string_begin
set status [catch { report_checks -unconstrained -fields {slew cap input_pins} -digits 3 } result]
set report [sta::redirect_string_end]
puts -nonewline $report
if {$status} { error $result }
if {![string match "*data arrival time*" $report]} {
  puts "yosysmap: OpenSTA reported no path"
  exit 1
}
puts "yosysmap: pass"
