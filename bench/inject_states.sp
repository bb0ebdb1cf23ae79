* inject_states: the inject bench's pulse pair from two start states, two and three periods before it (ngspice deck)
.param sq=4
.include bench/inject.inc

.control
set wr_singlescale
set wr_vecnames
save XA XB i(l.xxtal.ls) xdut.gv xdut.gp
let npts_all = 0
tran 5n 114.440917969u 0 100n
let ils = i(l.xxtal.ls)
wrdata inject0.dat ils v(xdut.gv) v(xdut.gp)
let npts_all = npts_all + length(time)
* a period more before the pair
alterparam sq=3
reset
tran 5n 144.958496094u 0 100n
let ils = i(l.xxtal.ls)
wrdata inject1.dat ils v(xdut.gv) v(xdut.gp)
let npts_all = npts_all + length(time)
echo "time_points = $&npts_all"
.endc
.end
