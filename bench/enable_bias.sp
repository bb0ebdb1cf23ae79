* enable_bias: the bias current at 1, 0 and 2 nA with EN high (ngspice deck; design review 2)
*
* The whole circuit (bench/enable.inc) from the settled amplitude, the pulse pair due at 7.75 T, EN high
* throughout. Three runs of 3.125 T, IBIAS at 1 nA, 0 and 2 nA, each writing bias_<nA>.dat;
* bench/measure_enable.py --bias prints the figures.
.param tclk={1/32768}
.param ena=1
.param ibias=1n
.param toff=1
.param ton=2
.include bench/enable.inc

.control
set wr_singlescale
set wr_vecnames
save VDD VDDL EN CLK32K CLK4K IBIAS xdut.clks xdut.fire_v xdut.fire_p xdut.gv xdut.gp xdut.su i(Vdd) i(Vddl) i(Vib)
let npts_all = 0
tran 5n 95.367431640625u 0 100n
let pin = -v(VDD)*i(Vdd) - v(VDDL)*i(Vddl) + v(IBIAS)*i(Vib)
wrdata bias_1.dat v(EN) v(CLK32K) v(CLK4K) v(xdut.clks) v(xdut.fire_v) v(xdut.fire_p) v(xdut.gv) v(xdut.gp) v(xdut.su) pin
let npts_all = npts_all + length(time)
alterparam ibias=0
reset
tran 5n 95.367431640625u 0 100n
let pin = -v(VDD)*i(Vdd) - v(VDDL)*i(Vddl) + v(IBIAS)*i(Vib)
wrdata bias_0.dat v(EN) v(CLK32K) v(CLK4K) v(xdut.clks) v(xdut.fire_v) v(xdut.fire_p) v(xdut.gv) v(xdut.gp) v(xdut.su) pin
let npts_all = npts_all + length(time)
alterparam ibias=2n
reset
tran 5n 95.367431640625u 0 100n
let pin = -v(VDD)*i(Vdd) - v(VDDL)*i(Vddl) + v(IBIAS)*i(Vib)
wrdata bias_2.dat v(EN) v(CLK32K) v(CLK4K) v(xdut.clks) v(xdut.fire_v) v(xdut.fire_p) v(xdut.gv) v(xdut.gp) v(xdut.su) pin
let npts_all = npts_all + length(time)
echo "time_points = $&npts_all"
.endc
.end
