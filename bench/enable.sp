* enable: EN low mid-frame and back, and the bias current at 0 and 2 nA (ngspice deck; design review 2, 9)
*
* The whole circuit (bench/whole.sp's fixture, sources and loads) starts at the settled amplitude of the
* corner's VDDL at a rising zero crossing of v(XA)-v(XB), with the sequencer in injection mode at count 0
* and CLKS low (bench/slicer_state.inc, bench/seq_state.inc): its pulse pair would come at 7.75 T.
* Run a: EN falls at 3.5 T (mid-frame, through 10 kohm with a 2 ns edge), stays low for two periods and
*        rises again at 5.5 T; the run ends at 10.5 T. The crystal runs on throughout.
* Run b: EN low from t = 0 until 5.5 T, the run ends at 5.75 T: the circuit's idle power with EN low, over
*        the same window as run a's.
* Run c: IBIAS at 0, EN high: 3.5 periods.   Run d: IBIAS at 2 nA, EN high: 3.5 periods.
* Each run writes enable_<run>.dat; bench/measure_enable.py prints the figures. Trapezoidal integration,
* the whole bench's options.
.include bench/xtal.sp
.include bench/xtal_start.inc
.include ip/nagtick.sp
.param vcm={vddl/2}
.param tclk={1/32768}
.param ena=1
.param ibias=1n
.param toff={3.5*tclk}
.param ton={5.5*tclk}

Xdut XA XB CLK32K CLK4K EN IBIAS VDD VDDL 0 nagtick
Xxtal XA XB xtal

Vdd VDD 0 {vdd}
Vddl VDDL 0 {vddl}
Ib 0 ibs {ibias}
Rib ibs 0 10g
Vib ibs IBIAS 0
* EN: high (ena = 1) or low (ena = 0) from t = 0, low from toff, high again from ton
Ven ens 0 pwl(0 {ena*vdd} {toff} {ena*vdd} {toff+2n} 0 {ton} 0 {ton+2n} {vdd})
Ren ens EN 10k
Cen EN 0 50f
Cl32 CLK32K 0 20f
Cl4 CLK4K 0 20f

.ic v(XA)={vcm} v(XB)={vcm} v(xxtal.m2)={vcm+xtal_i0_settled*36k}
.include bench/slicer_state.inc
* sequencer: injection mode, count 0, CLKS low (bench/seq_state.inc)
.param sq0=0 sq1=0 sq2=0
.include bench/seq_state.inc

* the whole bench's options (bench/whole.sp says why) but trtol=1: with trtol=3 the run at slow
* stopped with 'timestep too small' (docs/design-notes.md, note 44)
.options method=trap trtol=1 chgtol=1e-17 rshunt=1e13 reltol=1e-4 itl4=50 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save VDD VDDL EN CLK32K CLK4K IBIAS xdut.clks xdut.fire_v xdut.fire_p xdut.gv xdut.gp xdut.su i(Vdd) i(Vddl) i(Vib)
let npts_all = 0
* run a: EN low mid-frame and back
tran 5n 320.4345703125u 0 100n
let pin = -v(VDD)*i(Vdd) - v(VDDL)*i(Vddl) + v(IBIAS)*i(Vib)
wrdata enable_a.dat v(EN) v(CLK32K) v(CLK4K) v(xdut.clks) v(xdut.fire_v) v(xdut.fire_p) v(xdut.gv) v(xdut.gp) v(xdut.su) pin
let npts_all = npts_all + length(time)
* run b: EN low from the start (idle)
alterparam ena=0
reset
tran 5n 175.47607421875u 0 100n
let pin = -v(VDD)*i(Vdd) - v(VDDL)*i(Vddl) + v(IBIAS)*i(Vib)
wrdata enable_b.dat v(EN) v(CLK32K) v(CLK4K) v(xdut.clks) v(xdut.fire_v) v(xdut.fire_p) v(xdut.gv) v(xdut.gp) v(xdut.su) pin
let npts_all = npts_all + length(time)
* runs c and d: EN high throughout, IBIAS at 0 and at 2 nA (toff and ton moved past the runs' end)
alterparam ena=1
alterparam toff=1
alterparam ton=2
alterparam ibias=0
reset
tran 5n 106.8115234375u 0 100n
let pin = -v(VDD)*i(Vdd) - v(VDDL)*i(Vddl) + v(IBIAS)*i(Vib)
wrdata enable_c.dat v(EN) v(CLK32K) v(CLK4K) v(xdut.clks) v(xdut.fire_v) v(xdut.fire_p) v(xdut.gv) v(xdut.gp) v(xdut.su) pin
let npts_all = npts_all + length(time)
alterparam ibias=2n
reset
tran 5n 106.8115234375u 0 100n
let pin = -v(VDD)*i(Vdd) - v(VDDL)*i(Vddl) + v(IBIAS)*i(Vib)
wrdata enable_d.dat v(EN) v(CLK32K) v(CLK4K) v(xdut.clks) v(xdut.fire_v) v(xdut.fire_p) v(xdut.gv) v(xdut.gp) v(xdut.su) pin
let npts_all = npts_all + length(time)
echo "time_points = $&npts_all"
.endc
.end
