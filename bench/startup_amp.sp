nagtick_startup bench, amplitude: hand-over threshold (AMP), settled start-up amplitude, common mode
* Three copies of the block in one transient from power-up, each on its own supply sources. Every supply
* rises from 0 V in 10 us (the operating point is the unpowered circuit: with the supplies up, the
* operating point of three powered copies failed at slow and, after small changes, at tt; see below).
*   Xd  detector: the crystal, started at 0.35 VDDL at 20 us, with a series element that makes its envelope
*       rise about 150/s faster than the Pierce alone (below): the pins settle from the turn-on kick while
*       the amplitude is below 0.7 VDDL (until 2.5 ms or later), then the envelope passes the threshold. SU
*       rises at 20 us, with the supplies up; SU falls at 6.07 ms (hand-over): AMP must fall with it.
*   Xl, Xh  the crystal (Rs 36 kohm, Ls 12.24 kH, Cs 1.927 fF, C0 1 pF, 2 pF pads) started at about 0.85 and
*       1.05 VDDL at 20 us: a source in series with Cs steps from 0 V to vk in 1 ns and stays there, which is
*       the crystal at rest started with -vk on Cs (a start at an extremum, motional current 0). SU high from
*       power-up.
* IB_SU: an ideal 4 nA sink with a 50 mV compliance edge (below).
* bench/measure_startup_amp.py reads startup_amp.dat and prints the figures (see its docstring).
* The models, corner, temperature, .param vdd and vddl and the cell come from signoff.

Xd xad xbd sud ibd ampd vddd vddld 0 nagtick_startup
Xl xal xbl sul ibl ampl vdl vll 0 nagtick_startup
Xh xah xbh suh ibh amph vdh vlh 0 nagtick_startup

* ---- supplies and bias, one set a copy; every supply from 0 V in 10 us ----
Vddd vddd 0 dc 0 pwl(0 0 10u {vdd})
Vddld vddld 0 dc 0 pwl(0 0 10u {vddl})
Vdl vdl 0 dc 0 pwl(0 0 10u {vdd})
Vll vll 0 dc 0 pwl(0 0 10u {vddl})
Vdh vdh 0 dc 0 pwl(0 0 10u {vdd})
Vlh vlh 0 dc 0 pwl(0 0 10u {vddl})
* the crystal copies' SU is high throughout, through 10 kohm from their VDD
Rsul vdl sul 10k
Rsuh vdh suh 10k
* SU of the detector copy through 10 kohm: low through power-up, rising at 20 us in 100 ns (the start as the
* sequencer gives it with the supplies up), falling at 6.07 ms in 10 ns (hand-over, a flip-flop's edge).
* (With SU following the VDD ramp the slow run stopped on 'timestep too small' at AMP at 8.4 us, in the ramp.
* A 100 ns fall stopped the slow run the same way at SUB, 30 ns into the edge; 10 ns and 1 us falls ran.
* Before that edge SUB, the inverter's stack node, AMPB and NH alternate sign at successive steps and the VDD
* current with them (-49 / -10 nA): trapezoidal ringing on nodes held at a rail through on devices with fF,
* kicked through gate capacitance by D's and the pins' swing. Not mended in the block yet)
Vsu sus 0 dc 0 pwl(0 0 20u 0 20.1u {vdd} 6.07m {vdd} 6.07001m 0)
Rsu sus sud 10k
* IB_SU of each copy: an ideal 4 nA sink (the core's bias tree sinks 4 nA; its thick-oxide tree reads
* 3.88-3.98 nA) with a compliance edge, i = 4 nA * tanh(v/50 mV), and 10 fF of wire: while the block's
* input switch is open or VDD is still low, IB_SU rests near VSS. (A plain 4 nA source with 10 Gohm drove
* IB_SU towards -40 V as SU fell: the tt run stopped on 'timestep too small' at the SU edge. An edge of
* 10 mV with no capacitance stopped the slow run the same way on IB_SU during the supply ramp. An lv NMOS
* mirror from a 4 nA reference sank about 5.8 nA at tt through drain-induced barrier lowering)
Bibd ibd 0 i = 4n*tanh(v(ibd)/50m)
Cibd ibd 0 10f
Bibl ibl 0 i = 4n*tanh(v(ibl)/50m)
Cibl ibl 0 10f
Bibh ibh 0 i = 4n*tanh(v(ibh)/50m)
Cibh ibh 0 10f

* ---- detector copy: the crystal with a rising envelope ----
* The same crystal with a -3.7 Mohm CCVS in series with its motional branch (H below): the envelope grows
* about 150/s faster than the Pierce alone grows it, so from a 0.35 VDDL start at 20 us it stays below
* 0.7 VDDL until after 2.5 ms and passes 1 VDDL before the end, 0.5 % a period; the pins keep the phase and the unequal swings
* that the amplifier gives them with the crystal. (A differential drive current into the pad fixture gave
* the pins another phase and split: the threshold read 0.89 VDDL at fast there, 0.78 with ideal pin sources)
.subckt xtal_rise XA XB vk=0
Rs XA m1 36k
Ls m1 m2 12239.69899
Cs m2 mk 1.927390242e-15
Vk mk mg pwl(0 0 20u 0 20.001u {vk})
Hg mg XB Vk -3.7e6
C0 XA XB 1p
Cpa XA 0 2p
Cpb XB 0 2p
.ends xtal_rise
Xxd xad xbd xtal_rise vk={1076*0.35*vddl}

* ---- crystal copies ----
* vk = 1076 V per volt of differential amplitude: v(Cs) at an extremum, A*(C0 + Cpad/2 + Cblock)/Cs
.subckt xtal_kick XA XB vk=0
Rs XA m1 36k
Ls m1 m2 12239.69899
Cs m2 mk 1.927390242e-15
Vk mk XB pwl(0 0 20u 0 20.001u {vk})
C0 XA XB 1p
Cpa XA 0 2p
Cpb XB 0 2p
.ends xtal_kick
Xxl xal xbl xtal_kick vk={1076*0.85*vddl}
Xxh xah xbh xtal_kick vk={1076*1.05*vddl}

* Why a start from power-up: with the supplies up the operating point of the three copies failed at slow
* and tt (Newton alone never converges for this block; gmin stepping then fails, or lands on either latch
* state whatever the nodeset): the amplifier's gate GP is held at DC only by its pseudo-resistor (fA at
* slow), and 0.1 pS from every node (gshunt) moved the crystal copies' growth by 24/s at tt, so no shunt
* aid is used. Unpowered, every node is at 0 V and Newton converges at once at every corner. The crystal's
* start source is 0 V at the operating point: holding 137-177 V across Cs there made even the unpowered
* operating point fail (gmin stepping loads that node and drives its current into XB).
* Trapezoidal integration (Gear damps the crystal); no rshunt, so the crystal is written out here rather
* than taken from bench/xtal.sp (its cancelling resistors assume rshunt=1e13)
.option method=trap reltol=1e-4

.control
* no transient fallback for an operating point that fails: such a run must stop with an error
optran 1 1 1 0 0 0
save v(xad) v(xbd) v(ampd) v(sud) i(vddd) i(vddld) v(xal) v(xbl) i(vdl) i(vll) v(xah) v(xbh) v(vddld)
* 6.07 ms with SU high, then 20 us with SU low; step at most T/64 (tstep sets the limit)
tran 476.837158203125n 6.09m
let npts = length(time)
echo "time_points = $&npts"
set wr_singlescale
set wr_vecnames
wrdata startup_amp.dat v(xad) v(xbd) v(ampd) v(sud) i(vddd) i(vddld) v(xal) v(xbl) i(vdl) i(vll) v(xah) v(xbh) v(vddld)
.endc
.end
