# Delay calculation of one arc with our library. OpenSTA adds the driver pin's own capacitance
# to the wire load on z, so the net total is the pin's written capacitance plus IXSAT_WIRE.
read_liberty $::env(IXSAT_LIBERTY)
read_verilog $::env(IXSAT_NETLIST)
link_design $::env(IXSAT_TOP)

set_input_transition $::env(IXSAT_SLEW) [get_ports a]
set_load $::env(IXSAT_WIRE) [get_ports z]
report_net -digits 6 z
report_dcalc -from [get_pins $::env(IXSAT_FROM)] -to [get_pins $::env(IXSAT_TO)] -digits 6
