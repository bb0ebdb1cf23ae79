* inject: one pulse pair after one free frame, against the crystal's extrema (ngspice deck)
*
* The whole circuit (bench/whole.sp's fixture, sources and loads) started at the settled amplitude of the
* corner's VDDL (model/budget.py's start state), at a rising zero crossing of v(XA)-v(XB), with the
* sequencer in injection mode and CLKS low at count k0: the pair fires after 7 - k0 free periods (one
* free frame from k0 = 0). Run 1 starts at k0 = 0, run 2 at k0 = 1; both write their samples, and
* bench/measure_inject.py prints the valley and peak pulses' centre errors (pulse centre at VDD/2 minus
* the nearest extremum, the motional current's zero crossing), centre_error_us (the worse magnitude of
* run 1), tpulse_us (the longer gate pulse) and start_diff_us (largest change of a centre error between
* the two start states; design review 8). Trapezoidal integration, 100 ns step limit.
.include bench/xtal.sp
.include bench/xtal_start.inc
.include ip/nagtick.sp
.param vcm={vddl/2}
.param k0=0
* count bit 0 of the start state (k0 = 0 or 1); bits 1 and 2 are 0
.param q0={k0}

Xdut XA XB CLK32K CLK4K EN IBIAS VDD VDDL 0 nagtick
Xxtal XA XB xtal

Vdd VDD 0 {vdd}
Vddl VDDL 0 {vddl}
Ib 0 ibs 1n
Rib ibs 0 10g
Vib ibs IBIAS 0
Ven ens 0 {vdd}
Ren ens EN 10k
Cen EN 0 50f
Cl32 CLK32K 0 20f
Cl4 CLK4K 0 20f

.ic v(XA)={vcm} v(XB)={vcm} v(xxtal.m2)={vcm+xtal_i0_settled*36k}
.include bench/slicer_state.inc
* sequencer: injection mode, count k0 (0 or 1), CLKS low (bench/seq_state.inc)
.param sq0={q0} sq1=0 sq2=0
.include bench/seq_state.inc

* Trapezoidal integration (Gear damps the crystal). trtol=1, reltol=1e-4 and chgtol=1e-17: with coarser
* steps trapezoidal ringing flips the flip-flops' slave latches on falling CLKS edges and the count
* advances on both edges; rshunt=1e13 gives the cells' stacked nodes a floor conductance (about 0.14 pW a
* node), which bench/xtal.sp cancels on the crystal's inner nodes; itl4=50 and abstol=1e-14 carried the
* runs past the pulse edges where they had stopped with 'timestep too small' (docs/design-notes.md, notes 11 to 13).
.options method=trap trtol=1 chgtol=1e-17 rshunt=1e13 reltol=1e-4 itl4=50 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save XA XB i(l.xxtal.ls) xdut.gv xdut.gp
tran 5n 274.658203125u 0 100n
let ils = i(l.xxtal.ls)
wrdata inject0.dat ils v(xdut.gv) v(xdut.gp)
alterparam k0=1
reset
tran 5n 274.658203125u 0 100n
let ils = i(l.xxtal.ls)
wrdata inject1.dat ils v(xdut.gv) v(xdut.gp)
.endc
.end
