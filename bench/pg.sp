* pg: the pulse generator and the driver together onto the crystal pins (ngspice deck)
*
* The bench crystal (bench/xtal.sp) starts at the settled amplitude of the corner's VDDL, at a rising
* zero crossing of v(XA)-v(XB) (model/budget.py's start state, bench/xtal_start.inc): XA's valleys fall
* at (k + 3/4) T and its peaks at (k + 1/4) T. Two pulse pairs, one frame (8 periods) apart, with the
* crystal free between them: FIRE_V rises 0.5 us before the valley at 0.75 T (so that a 1 us pulse is
* centred on it) and falls half a period later, as FIRE_P rises (0.5 us before the peak at 1.25 T);
* FIRE_P falls half a period after that. The second pair repeats at 8.75 T and 9.25 T; the run ends at
* 10 T. FIRE_V and FIRE_P come from pulse sources with 1 ns edges through 5 kohm (a standard-cell output).
*
* IB_PG sink: the bias tree (ip/bias.sp, EN high) fed by 1 nA through 10 Gohm; its five-unit IB_PG output
* is the PG's sink, its other outputs sink from a fixed 0.6 V. Its gate line (LINE) is printed as the kick.
*
* 0 V meters: Vmpg in the PG's VDD, Vmxa and Vmxb between the driver and the pins (the driver's current
* into each pin). Trapezoidal integration with a 100 ns step limit (the crystal's energy is not read
* here, but Gear would damp the pins' swing that the leakage is measured against). Every sample goes to
* pg.dat (with every node of the two one-shots, for the gate voltages); bench/measure_pg.py prints the
* figures. The deck prints its number of time points.
.include bench/xtal.sp
.include bench/xtal_start.inc
.include ip/bias.sp
.param vcm={vddl/2}
.param tclk={1/32768}
.param tlead=0.5u

Xpg FIRE_V FIRE_P GV GP IB_PG VDDPG 0 nagtick_pg
Xdrv DXA DXB GV GP VDDL 0 nagtick_driver
Vmxa DXA XA 0
Vmxb DXB XB 0
Xxtal XA XB xtal

Vdd VDD 0 {vdd}
Vmpg VDD VDDPG 0
Vddl VDDL 0 {vddl}

* FIRE_V: rises tlead before the valleys at 0.75 T and 8.75 T, high for T/2; FIRE_P: half a period later
Vfv fvs 0 pulse(0 {vdd} {0.75*tclk-tlead} 1n 1n {0.5*tclk-1n} {8*tclk})
Rfv fvs FIRE_V 5k
Vfp fps 0 pulse(0 {vdd} {1.25*tclk-tlead} 1n 1n {0.5*tclk-1n} {8*tclk})
Rfp fps FIRE_P 5k

* the bias tree itself (ip/bias.sp, with its wire estimates), fed by 1 nA through 10 Gohm; its IBIAS line is
* LINE here. Its ISL and IB_SU outputs sink from a 0.6 V source (their loads sit 0.2-0.9 V above VSS)
Ib 0 ibs 1n
Rib ibs LINE 10g
Xbias LINE OUTS IB_PG OUTS VDD VDD 0 nagtick_bias
Vouts OUTS 0 0.6

* crystal start: rising zero crossing at the corner's settled amplitude
.ic v(XA)={vcm} v(XB)={vcm} v(xxtal.m2)={vcm+xtal_i0_settled*36k}

* rshunt=1e13 as in every deck with the crystal fixture, which cancels it on the motional nodes; trtol=1
* as in the whole bench: with the default (7) the fast run stopped at the end of the first peak pulse
* (timestep too small on the idle valley channel's FB node) once the ramp capacitor was 2.22 um
.options method=trap trtol=1 reltol=1e-4 abstol=1e-14 chgtol=1e-17 rshunt=1e13

.control
set wr_singlescale
set wr_vecnames
save VDD VDDL XA XB FIRE_V FIRE_P GV GP LINE IB_PG i(Vmpg) i(Vddl) i(Vmxa) i(Vmxb)
save xpg.xv.d xpg.xv.e xpg.xv.f xpg.xv.vr xpg.xv.vc xpg.xv.fb xpg.xv.fd xpg.xv.t xpg.xv.t2 xpg.xv.da xpg.xv.fn xpg.xv.f2 xpg.xv.h
save xpg.xp.d xpg.xp.e xpg.xp.f xpg.xp.vr xpg.xp.vc xpg.xp.fb xpg.xp.fd xpg.xp.t xpg.xp.t2 xpg.xp.da xpg.xp.fn xpg.xp.f2 xpg.xp.h
tran 2n 305.17578125u 0 100n
let ipg = i(Vmpg)
let iddl = -i(Vddl)
let ixa = i(Vmxa)
let ixb = i(Vmxb)
wrdata pg.dat v(FIRE_V) v(FIRE_P) v(GV) v(GP) v(XA) v(XB) v(LINE) v(IB_PG) ipg iddl ixa ixb v(VDD) v(VDDL) v(xpg.xv.d) v(xpg.xv.e) v(xpg.xv.f) v(xpg.xv.vr) v(xpg.xv.vc) v(xpg.xv.fb) v(xpg.xv.fd) v(xpg.xv.t) v(xpg.xv.t2) v(xpg.xv.da) v(xpg.xv.fn) v(xpg.xv.f2) v(xpg.xv.h) v(xpg.xp.d) v(xpg.xp.e) v(xpg.xp.f) v(xpg.xp.vr) v(xpg.xp.vc) v(xpg.xp.fb) v(xpg.xp.fd) v(xpg.xp.t) v(xpg.xp.t2) v(xpg.xp.da) v(xpg.xp.fn) v(xpg.xp.f2) v(xpg.xp.h)
let time_points = length(time)
echo "time_points = $&time_points"
.endc
.end
