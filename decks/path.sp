* ixsat path: the chain of extracted cells with its wires, side inputs tied, one input edge
.param vdd=@VDD@
.temp @TEMP@
.option gmin=@GMIN@
.lib "@MODELS@" tt
@INCLUDES@
Vpwr VPWR 0 {vdd}
Vpb VPB 0 {vdd}
Vgnd VGND 0 0
Vnb VNB 0 0

* INPUT AND TIES
@SOURCES@
* STAGES AND WIRES
@STAGES@
@CONTROL@
.end
