* ixsat three-state arc: output charge, enable and disable, one edge per transient
.param vdd=@VDD@ cload=1f t1=1n te=1n fast=@FAST@
.param rpull=10k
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

* LOADS, KEEPERS AND PULL RESISTORS
.model keeper sw vt=0.5 vh=0 ron=1 roff=1e15
@LOADS@

@CONTROL@
.end
