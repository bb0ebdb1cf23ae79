* inject: one pulse pair two periods after the start, against the crystal's extrema (ngspice deck)
.param sq=4
.include bench/inject.inc

.control
set wr_singlescale
set wr_vecnames
save XA XB i(l.xxtal.ls) xdut.gv xdut.gp
* the pair at 2.75 T and 3.25 T
tran 5n 114.440917969u 0 100n
let ils = i(l.xxtal.ls)
wrdata inject0.dat ils v(xdut.gv) v(xdut.gp)
let time_points = length(time)
echo "time_points = $&time_points"
.endc
.end
