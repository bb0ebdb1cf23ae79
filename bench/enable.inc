* the enable benches' circuit: the whole circuit with bench/whole.sp's fixture, sources and loads, started
* at the settled amplitude of the corner's VDDL at a rising zero crossing of v(XA)-v(XB), with the
* sequencer in injection mode at count 0 and CLKS low (its pulse pair would come at 7.75 T); the deck sets
* ena (EN from t = 0), toff and ton (EN low from toff, high again from ton) and ibias
.include bench/xtal.sp
.include bench/xtal_start.inc
.include ip/nagtick.sp
.param vcm={vddl/2}
.param tclk={1/32768}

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

* the whole bench's options (bench/whole.sp says why) but trtol=1: with trtol=3 an enable run at slow
* stopped with 'timestep too small' (docs/design-notes.md, note 44)
.options method=trap trtol=1 chgtol=1e-17 rshunt=1e13 reltol=1e-4 itl4=50 abstol=1e-14

