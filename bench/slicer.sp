* slicer: the slicer alone against a driven sine with the pulses' centre steps (ngspice deck)
*
* The core (bias tree and slicer, ip/core.sp) fed with 1 nA into IBIAS through 10 Gohm, its CLKS loaded by
* the sequencer (build/seq/nagtick_seq.sp, transistor netlist of the synthesised cells, its outputs into
* 20 fF), EN rising at 1 us through 10 kohm with the pins at rest at VDDL/2. The pins are driven through
* 10 kohm each into their 2 pF pads and the 1 pF C0 across them: from t_s = 4 T a differential sine of
* amplitude amp (the corner's settled 0.8895 VDDL unless the run sets it) starts at a rising zero crossing,
* so XA's peaks fall at t_s + (k + 1/4) T and its valleys at t_s + (k + 3/4) T. Every 8 periods, from the
* first frame's end, a valley pulse pins the differential at -VDDL for 1 us centred on the valley and a
* peak pulse half a period later at +VDDL; after each pulse the differential's centre sits at -c, then +c
* (c = VDDL - amp; before the first pulse at 0, where the slicer's baseline settled). REFC, an unloaded
* cos(w (t - t_s)), marks the extrema by its zero crossings (falling: peaks; rising: valleys).
*
* Run 1 (slicer.dat): the corner's settled amplitude, 4 + 3 x 8 + 1 periods. Run 2 (slicer_start.dat):
* from the 100 mV start, c = VDDL - 0.1 V. Then an operating point with EN high and the pins at rest
* (coupling corner from an AC run of the pin-to-gate transfer, gate offsets against their references).
* bench/measure_slicer.py prints the figures. The deck prints each run's number of time points.
.param tclk={1/32768}
.param ts={10*tclk}
.param amp={0.8895*vddl}
.param cstep={vddl-amp}
.param tpw=0.5u

Xc XA XB CLKS IBPG IBSU IBIAS EN VDDC 0 nagtick_core
Xseq CLKS EN FIRE_V FIRE_P SU CLK32K CLK4K VDDS 0 nagtick_seq
Vdd VDD 0 {vdd}
Vmc VDD VDDC 0
Vms VDD VDDS 0
Ib 0 ibs 1n
Rib ibs IBIAS 10g
Ven ens 0 dc {vdd} pulse(0 {vdd} 1u 1n 1n 1 2)
Ren ens EN 10k
Cen EN 0 50f
Cfv FIRE_V 0 5f
Cfp FIRE_P 0 5f
Csu SU 0 5f
Cl32 CLK32K 0 20f
Cl4 CLK4K 0 20f

* the differential drive: sine from t_s, centre steps after each pulse, pins held during the pulses
Bph PH 0 v={(time-ts)/tclk}
Bfr FR 0 v={v(PH)-8*floor(v(PH)/8)}
Bcen CEN 0 v={v(PH) < 7.75 ? 0 : ((v(FR) >= 0.25 && v(FR) < 7.75) ? cstep : -cstep)}
Bpv PV 0 v={(v(PH) > 7 && abs(v(FR)-7.75)*tclk < tpw) ? 1 : 0}
Bpp PP 0 v={(v(PH) > 8 && abs(v(FR)-0.25)*tclk < tpw) ? 1 : 0}
Bd sd 0 v={time < ts ? 0 : (v(PV) > 0.5 ? -vddl : (v(PP) > 0.5 ? vddl : amp*sin(2*pi*(time-ts)/tclk) + v(CEN)))}
Brefc REFC 0 v={time < ts ? 0 : cos(2*pi*(time-ts)/tclk)}
Ba xas 0 v={vddl/2 + v(sd)/2}
Bb xbs 0 v={vddl/2 - v(sd)/2}
Vac xas2 xas dc 0 ac 1
Ra xas2 XA 10k
Vacb xbs2 xbs dc 0 ac 1
Rb xbs2 XB 10k
Cpa XA 0 2p
Cpb XB 0 2p
C0 XA XB 1p

* rshunt=1e13 for the standard cells' stacked nodes (as in every deck with the sequencer)
.options method=trap trtol=1 chgtol=1e-17 rshunt=1e13 reltol=1e-4 itl4=50 abstol=1e-14

.control
set wr_singlescale
set wr_vecnames
save REFC CLKS VDD i(Vmc)
tran 2n 1068.115234375u 0 200n
let npts = length(time)
echo "time_points = $&npts"
let imc = i(Vmc)
let vddv = v(VDD)
wrdata slicer.dat v(refc) v(clks) imc vddv
* run 2: from the 100 mV start, centre steps c = VDDL - 0.1 V
alterparam amp=0.1
reset
tran 2n 1068.115234375u 0 200n
let npts = length(time)
echo "start_time_points = $&npts"
let imc = i(Vmc)
let vddv = v(VDD)
wrdata slicer_start.dat v(refc) v(clks) imc vddv
* EN high, pins at rest: gate offsets and the pin-to-gate transfer of each coupling
save all
op
wrdata op.dat v(xc.xsl.g1) v(xc.xsl.g2) v(xc.xsl.bn2)
ac dec 10 0.01 1e4
let ha = mag(v(xc.xsl.g1)/v(XA))
let hb = mag(v(xc.xsl.g2)/v(XB))
wrdata ac.dat ha hb
.endc
.end
