* ixsat combinational arc: two edges per transient, supply and side inputs from parameters
.param vdd=@VDD@ cload=1f t1=1n
* the load of an output that a point's related pin does not move, on a cell of several outputs
.param cother=5f
@WAVE_PARAMS@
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
