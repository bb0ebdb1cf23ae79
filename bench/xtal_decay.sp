nagtick crystal fixture alone: free decay from the budget's start state (integration check)
* The crystal fixture, started at a rising zero crossing of v(XA)-v(XB) with the motional current of 100 mV
* differential (xtal_i0_bare: the fixture alone has no IP capacitance), runs free for 64 periods.
* bench/xtal_decay.py reads the record and prints decay_err_pct (measured energy decay per period against
* the ideal 2 pi/Q) and amp_mv (differential amplitude over the first period).
.include xtal.sp
.include xtal_start.inc
.param vddl=0.15
.param vcm={vddl/2}
.param tper={1/32768}
Xxtal xa xb xtal
Vcm cm 0 {vcm}
Rba xa cm 1T                   $ sets the pins' DC level so that an operating point exists; loss < 1e-4 of Rs's
Rbb xb cm 1T
.ic v(xa)={vcm} v(xb)={vcm} v(xxtal.m2)={vcm+xtal_i0_bare*36k}
* Trapezoidal integration: it adds no numerical loss to an LC tank (Gear does: +30 % decay at 100 ns steps).
* maxstep T/256 (119 ns): the residual error of trapezoidal falls with the step squared; measured at tt,
* decay_err_pct = -0.23 % at T/64, -0.052 % at T/128, -0.007 % at T/256, +0.004 % at T/512, so T/256 sits
* 100 times inside the 1 % row at 16 k points (about a second), and gives 256 samples a period for the average.
.options method=trap
* the whole circuit's floor conductance, which the fixture cancels on its inner nodes (bench/xtal.sp)
.options rshunt=1e13
.tran 10n {64*tper} 0 {tper/256}
.save v(xa) v(xb) v(xxtal.m2) l.xxtal.ls#branch
.control
run
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata xtal_decay.txt v(xa) v(xb) v(xxtal.m2) l.xxtal.ls#branch
.endc
.end
