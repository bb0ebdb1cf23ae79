* whole: the whole circuit on transistors in injection mode (ngspice deck)
*
* The crystal fixture (bench/xtal.sp) starts at a rising zero crossing of v(XA)-v(XB) with 100 mV of
* differential amplitude: pins at the common mode VDDL/2, i(Ls) = -I0 from model/budget.py's start
* state (bench/xtal_start.inc), v(Cs) about 0. The operating point is solved with those nodes held, so
* the slicer's coupling capacitors charge at XA's centre (design review 8). The sequencer starts in
* injection mode at count 6 with CLKS low (its storage nodes held by .ic), the slicer's ramp node at
* VDD (XA's low half just ended). EN is high throughout; the start-up amplifier is off (SU low).
* 65 crystal periods with trapezoidal integration and a 100 ns step limit (design review 11).
* Every sample goes to whole.dat; bench/measure_whole.py reads it and prints the figures, each block's
* share of the VDD power among them (the top level's wiring is copied with a 0 V meter at each block's
* VDD pin in bench/nagtick_metered.sp). The deck prints its number of time points.
*
* Sources: IBIAS is 1 nA with 10 Gohm in parallel (a real current source) through a 0 V meter; EN and
* the supplies through their own meters. Loads: 20 fF on CLK32K and CLK4K.
.include bench/xtal.sp
.include bench/xtal_start.inc
.include ip/nagtick.sp
.include bench/nagtick_metered.sp
.param vcm={vddl/2}
.param tclk={1/32768}

Xdut XA XB CLK32K CLK4K EN IBIAS VDD VDDL 0 nagtick_metered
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

* crystal start: rising zero crossing, 100 mV differential amplitude
.ic v(XA)={vcm} v(XB)={vcm} v(xxtal.m2)={vcm+xtal_i0*36k}
* slicer: XA's low half just ended (bench/slicer_state.inc)
.include bench/slicer_state.inc
* sequencer: injection mode, count 6, CLKS low (bench/seq_state.inc)
.param sq0=0 sq1=1 sq2=1
.include bench/seq_state.inc

* trapezoidal integration, since Gear damps the crystal. reltol=1e-4 and chgtol=1e-17 keep a CLKS edge out
* of a single step, where trapezoidal ringing flips the flip-flops' slave latches; rshunt gives the cells'
* stacked nodes a floor conductance and bench/xtal.sp cancels it on the crystal's inner nodes; itl4 and
* abstol carry the runs past the pulse edges (docs/design-notes.md, notes 11 to 13, 21 and 44).
.options method=trap trtol=3 chgtol=1e-17 rshunt=1e13 reltol=1e-4 itl4=50 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save XA XB xxtal.m2 i(l.xxtal.ls) xdut.gv xdut.gp xdut.clks CLK32K CLK4K xdut.su IBIAS i(Vdd) i(Vddl) i(Vib)
save i(v.xdut.vm_core) i(v.xdut.vm_su) i(v.xdut.vm_pg) i(v.xdut.vm_seq)
tran 5n 1.983642578e-3 0 100n
let vd = v(XA) - v(XB)
let vcs = v(xxtal.m2) - v(XB)
let ils = i(l.xxtal.ls)
let ivdd = -i(Vdd)
let ivddl = -i(Vddl)
let iib = i(Vib)
* each block's VDD current, through the metered copy's 0 V sources (current into the block)
let icore = i(v.xdut.vm_core)
let isu = i(v.xdut.vm_su)
let ipg = i(v.xdut.vm_pg)
let iseq = i(v.xdut.vm_seq)
wrdata whole.dat vd vcs ils v(xdut.gv) v(xdut.gp) v(xdut.clks) v(CLK32K) v(CLK4K) v(xdut.su) v(IBIAS) ivdd ivddl iib icore isu ipg iseq
* the run's number of time points, a design figure (run time; design review 18)
let time_points = length(time)
echo "time_points = $&time_points"
.endc
.end
