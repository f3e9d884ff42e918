Compact model
=============

The calculator answers delay questions from four parameters per arc and output edge, fitted to our own ngspice runs. The model is the quadratic MOS discharge of the reference article "Switching times and power" (sections "The discharge of the output" and "Cross-conduction power").

Parameters
----------

=========  ==========================================================  ==================
name       meaning                                                     fitted as
=========  ==========================================================  ==================
k          transconductance factor of the switching network, A/V^2     log, in mA/V^2
VTH        threshold from the network's own rail                       log of abs(VTH)
Cpar       the output's own capacitance, added to the load             log, in fF
Cm         input-to-output coupling through which the ramp acts        log, in fF
=========  ==========================================================  ==================

The falling edge uses the pull-down (VTH > 0) and the rising edge the pull-up (VTH < 0). The sign comes from the network type in the fitter's mapping, never from the fit.

Currents are written in signed form from each network's own rail. The pull-down conducts while VGS = Vin > VTH, with Isat = k (VGS - VTH)^2 in saturation and k (2 (VGS - VTH) VDS - VDS^2) below it. The pull-up has VGS = Vin - VDD and VDS = Vout - VDD, conducts while VGS < VTH < 0, and uses the same two forms, so its current is zero with its gate at VDD.

Integration
-----------

The output obeys

    (C_load + Cpar + Cm) dVout/dt = Cm dVin/dt + I_pull-up - I_pull-down

with the input a linear ramp whose length follows the kit's driver waveform. The opposing network takes its k and VTH from the other edge of the same arc and conducts while the input passes through the region where both are on, so both edges of an arc are fitted together. The integration is fourth-order Runge-Kutta with 600 steps over the ramp and 900 after it, over eight times C VDD / Isat. Delay and transition are read at the kit's thresholds by linear interpolation between steps. For a step input with no opposing network the result reduces to the article's closed forms, and the worked example is a unit test on both edges.

Beside every delay the calculator reports 0.5 C VDD / Isat and ln2 C VDD / Isat with C = C_load + Cpar.

Fit
---

Each arc is fitted with Eigen's Levenberg-Marquardt and numerical derivatives, on the Liberty grid at nominal supply and the same grid at 0.90 of nominal. Residuals are the errors of delay and transition divided by the acceptance bound, the larger of 5% and 2 ps. The start is fixed, the limit is 4000 function evaluations, and a fit that does not report convergence fails the arc.

Hold-out
--------

The hold-out grid has one point inside each kit interval, a third of the way in even intervals and two thirds in odd ones in log slew and log load, at nominal, 0.90 and 0.95 of nominal. A midpoint split of the refinement never lands there, and the fitter refuses to start when a fit point lies within 1% of a hold-out point in slew, load and supply. An arc enters build/model/params.json only when every hold-out figure of both edges at every supply is within the bound. An arc that misses stands in signoff/pending with its worst error.

Results
-------

reports/holdout.md lists the worst error per arc, edge, figure and supply. No arc of inv_8 or nand3_2 passes yet. Most figures are within the bound, and the misses gather at the slowest hold-out slew (1136 ps) and at 1.62 V, where the quadratic law's dependence on the supply and the input edge is weakest. The article's remark on velocity saturation (section "What speed depends on") is the extension those errors point to, and it has not been built.
