* whole: the whole circuit on transistors in injection mode (ngspice deck)
*
* The crystal fixture (bench/xtal.sp) starts at a rising zero crossing of v(XA)-v(XB) with 100 mV of
* differential amplitude: pins at the common mode VDDL/2, i(Ls) = -I0 from model/budget.py's start
* state (bench/xtal_start.inc), v(Cs) about 0. The operating point is solved with those nodes held, so
* the slicer's coupling capacitors charge at XA's centre (design review 8). The sequencer starts in
* injection mode at count 6 with CLKS low (its storage nodes held by .ic), the slicer's ramp node at
* VDD (XA's low half just ended). EN is high throughout; the start-up amplifier is off (SU low).
* 65 crystal periods with trapezoidal integration and a 100 ns step limit (design review 11).
* Every sample goes to whole.dat; bench/measure_whole.py reads it and prints the figures.
*
* Sources: IBIAS is 1 nA with 10 Gohm in parallel (a real current source) through a 0 V meter; EN and
* the supplies through their own meters. Loads: 20 fF on CLK32K and CLK4K.
.include bench/xtal.sp
.include bench/xtal_start.inc
.include ip/nagtick.sp
.param vcm={vddl/2}
.param tclk={1/32768}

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

* crystal start: rising zero crossing, 100 mV differential amplitude
.ic v(XA)={vcm} v(XB)={vcm} v(xxtal.m2)={vcm+xtal_i0*36k}
* slicer: XA's low half just ended, so the comparator output VC is low, the ramp direction DIR up, VR at
* VDD, the C-element node high and CLKS low
.ic v(xdut.xcore.xsl.vr)={vdd} v(xdut.xcore.xsl.vc)=0.1 v(xdut.xcore.xsl.dir)=0 v(xdut.xcore.xsl.dirb)={vdd}
.ic v(xdut.xcore.xsl.x)={vdd} v(xdut.xcore.xsl.y)=0 v(xdut.xcore.xsl.z)={vdd}
* sequencer: injection mode, count 6, CLKS low (storage nodes of each flip-flop and the latch)
.ic v(xdut.xseq.xq0_reg.net5)=0      v(xdut.xseq.xq0_reg.net2)={vdd} v(xdut.xseq.xq0_reg.net4)={vdd} v(xdut.xseq.xq0_reg.net6)=0
.ic v(xdut.xseq.xq1_reg.net5)={vdd}  v(xdut.xseq.xq1_reg.net2)=0     v(xdut.xseq.xq1_reg.net4)={vdd} v(xdut.xseq.xq1_reg.net6)=0
.ic v(xdut.xseq.xq2_reg.net5)={vdd}  v(xdut.xseq.xq2_reg.net2)=0     v(xdut.xseq.xq2_reg.net4)=0     v(xdut.xseq.xq2_reg.net6)={vdd}
.ic v(xdut.xseq.xsun_reg.net5)={vdd} v(xdut.xseq.xsun_reg.net2)=0    v(xdut.xseq.xsun_reg.net4)={vdd} v(xdut.xseq.xsun_reg.net6)=0
.ic v(xdut.xseq.xu_lat.qint)=0       v(xdut.xseq.xu_lat.qint_b)={vdd}

* Trapezoidal integration (Gear damps the crystal). trtol=1, reltol=1e-4 and chgtol=1e-17: with coarser
* steps trapezoidal ringing flips the flip-flops' slave latches on falling CLKS edges and the count
* advances on both edges; rshunt=1e13 gives the cells' stacked nodes a floor conductance (about 0.14 pW a
* node), which bench/xtal.sp cancels on the crystal's inner nodes; itl4=50 and abstol=1e-14 carried the
* runs past the pulse edges where they had stopped with 'timestep too small' (docs/design-notes.md, notes 11 to 13).
.options method=trap trtol=1 chgtol=1e-17 rshunt=1e13 reltol=1e-4 itl4=50 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save XA XB xxtal.m2 i(l.xxtal.ls) xdut.gv xdut.gp xdut.clks CLK32K CLK4K xdut.su IBIAS i(Vdd) i(Vddl) i(Vib)
tran 5n 1.983642578e-3 0 100n
let vd = v(XA) - v(XB)
let vcs = v(xxtal.m2) - v(XB)
let ils = i(l.xxtal.ls)
let ivdd = -i(Vdd)
let ivddl = -i(Vddl)
let iib = i(Vib)
wrdata whole.dat vd vcs ils v(xdut.gv) v(xdut.gp) v(xdut.clks) v(CLK32K) v(CLK4K) v(xdut.su) v(IBIAS) ivdd ivddl iib
.endc
.end
