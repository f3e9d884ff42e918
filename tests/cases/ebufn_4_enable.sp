* ebufn_4 enable written by hand: Z held at VPWR by a keeper, A low, TE_B falls from VPWR
* The transient starts from the DC state of the disabled cell. TE_B falls linearly from 20 ps over
* 470.518 ps, the kit's driver waveform at 282.3108 ps (20% to 80%). The keeper lets go between
* 15 ps and 25 ps. The deck capacitor is 0.5 fF; the cell's own Z capacitance comes with its netlist.
.temp 25
.option gmin=1e-15
.lib "@MODELS@" tt
.include "@NETLIST@"

Xdut VNB VPB VGND VPWR TE_B Z A sky130_fd_sc_hd__ebufn_4

Vpwr VPWR 0 1.8
Vpb VPB 0 1.8
Vgnd VGND 0 0
Vnb VNB 0 0

Va A 0 0
Vte_b TE_B 0 PWL(0 1.8 20p 1.8 490.518p 0)

Cload Z 0 0.5f
.model keeper sw vt=0.5 vh=0 ron=1 roff=1e15
Vhold hold 0 1.8
Vkeep keep 0 PWL(0 1 15p 1 25p 0)
Skeep Z hold keep 0 keeper

.control
set num_threads=1
tran 0.05p 1.5n 0 0.05p
meas tran d trig v(TE_B) val=0.9 fall=1 targ v(Z) val=0.9 fall=1
meas tran s trig v(Z) val=1.44 fall=1 targ v(Z) val=0.36 fall=1
meas tran vz0 find v(Z) at=20p
echo "hand d=$&d s=$&s vz0=$&vz0"
quit
.endc
.end
