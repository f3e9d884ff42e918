* ixsat playback: the core of each arc and edge as behavioural elements, one edge per transient
.param vdd=@VDD@ cload=1f arc=0 tin=20p tcross=0 ramp=0 vin0=0 vin1=0 vout0=0
@WAVE_PARAMS@
.option reltol=@RELTOL@ abstol=1e-15 vntol=1e-9 chgtol=1e-20

* THE SIGNED LAW
* V = s (VGS - VTH) and U = s VDS from the network's own rail, s = +1 for the pull-down and -1 for
* the pull-up. The current runs from the output into that rail as s times the law, and no absolute
* value enters, so a pull-up VTH of the wrong sign conducts here as it does in the C++ core. The
* ratio U / VDsat is held at 1 in saturation by min(), because ngspice loses its functions inside a
* nested ternary.
.func ixsat_isat(v, k, alpha) = {k * pow(v, alpha)}
.func ixsat_vdsat(v, alpha, kv) = {kv * pow(v, alpha / 2)}
.func ixsat_ratio(v, u, alpha, kv) = {min(u / ixsat_vdsat(v, alpha, kv), 1)}
.func ixsat_law(v, u, k, alpha, kv) = {v <= 0 ? 0 : ixsat_isat(v, k, alpha) * (2 - ixsat_ratio(v, u, alpha, kv)) * ixsat_ratio(v, u, alpha, kv)}
.func ixsat_network(s, vgs, vds, k, vth, alpha, kv) = {s * ixsat_law(s * (vgs - vth), s * vds, k, alpha, kv)}
* END OF THE LAW

* SUBCIRCUITS
@SUBCIRCUITS@

* CIRCUIT
Vpwr vpwr 0 {vdd}
Vin in 0 PWL(@INPUT_WAVE@)
@INSTANCES@
Cload out 0 {cload}
.ic v(out)={vout0}

@CONTROL@
.end
