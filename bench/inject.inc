* the inject benches' circuit: the whole circuit with bench/whole.sp's fixture, sources and loads,
* started at the settled amplitude of the corner's VDDL (model/budget.py's start state) at a rising zero
* crossing of v(XA)-v(XB), with the sequencer in injection mode at count sq and CLKS low
.include bench/xtal.sp
.include bench/xtal_start.inc
.include ip/nagtick.sp
.param vcm={vddl/2}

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
* sequencer: injection mode, count sq (bench/seq_state.inc: the valley pulse comes near (6.75 - sq) T)
.param sq0={sq-2*floor(sq/2)} sq1={floor(sq/2)-2*floor(sq/4)} sq2={floor(sq/4)}
.include bench/seq_state.inc

* the whole bench's options (bench/whole.sp says why)
.options method=trap trtol=3 chgtol=1e-17 rshunt=1e13 reltol=1e-4 itl4=50 abstol=1e-14
