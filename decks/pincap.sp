* ixsat pin capacitance: each input driven by a straight ramp, side inputs and loads as in the arcs
.param vdd=@VDD@ cload=1f t1=1n edge=1p
@LEVEL_PARAMS@
.temp @TEMP@
.option gmin=@GMIN@
.lib "@MODELS@" tt
.include "@NETLIST@"

Xdut @PORTS@ @CELL@

Vpwr VPWR 0 {vdd}
Vpb VPB 0 {vdd}
Vgnd VGND 0 0
Vnb VNB 0 0

* INPUTS
@INPUT_SOURCES@

* LOADS
@LOADS@

@CONTROL@
.end
