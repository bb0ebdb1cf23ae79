* enable: EN low mid-frame and back (ngspice deck; design review 2, 9)
*
* The whole circuit (bench/enable.inc) from the settled amplitude, the pulse pair due at 7.75 T.
* Run a: EN falls at 2.5 T (mid-frame, through 10 kohm with a 2 ns edge), stays low for two periods and
*        rises again at 4.5 T; the run ends at 9.5 T. The crystal runs on throughout.
* Run b: EN low from t = 0 until 4.5 T, the run ends at 4.75 T: the circuit's idle power with EN low, over
*        the same window as run a's.
* Each run writes enable_<run>.dat; bench/measure_enable.py prints the figures.
.param tclk={1/32768}
.param ena=1
.param ibias=1n
.param toff={2.5*tclk}
.param ton={4.5*tclk}
.include bench/enable.inc

.control
set wr_singlescale
set wr_vecnames
save VDD VDDL EN CLK32K CLK4K IBIAS xdut.clks xdut.fire_v xdut.fire_p xdut.gv xdut.gp xdut.su i(Vdd) i(Vddl) i(Vib)
let npts_all = 0
* run a: EN low mid-frame and back
tran 5n 289.9169921875u 0 100n
let pin = -v(VDD)*i(Vdd) - v(VDDL)*i(Vddl) + v(IBIAS)*i(Vib)
wrdata enable_a.dat v(EN) v(CLK32K) v(CLK4K) v(xdut.clks) v(xdut.fire_v) v(xdut.fire_p) v(xdut.gv) v(xdut.gp) v(xdut.su) pin
let npts_all = npts_all + length(time)
* run b: EN low from the start (idle)
alterparam ena=0
reset
tran 5n 144.95849609375u 0 100n
let pin = -v(VDD)*i(Vdd) - v(VDDL)*i(Vddl) + v(IBIAS)*i(Vib)
wrdata enable_b.dat v(EN) v(CLK32K) v(CLK4K) v(xdut.clks) v(xdut.fire_v) v(xdut.fire_p) v(xdut.gv) v(xdut.gp) v(xdut.su) pin
let npts_all = npts_all + length(time)
echo "time_points = $&npts_all"
.endc
.end
