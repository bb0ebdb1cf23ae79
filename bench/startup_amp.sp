nagtick_startup bench, amplitude: hand-over threshold (AMP), settled start-up amplitude, common mode
* Three copies of the block in one transient from power-up, each on its own supply sources. Every supply
* rises from 0 V in 10 us (the operating point is the unpowered circuit: with the supplies up, the
* operating point of three powered copies failed at slow and, after small changes, at tt; see below).
*   Xd  detector: the pins in the pad fixture (2 pF each to ground, C0 1 pF across), no crystal. SU is low
*       until 20 us (the SU-low figures from 12 us), then rises in 100 ns (the start as the sequencer gives
*       it); the pins settle from the turn-on kick until 3 ms, when a 32.768 kHz current into XA and out of
*       XB starts, its amplitude rising linearly over 100 periods, so the pins' differential amplitude rises
*       from about 0.7 to about 1.1 VDDL (the block's own pin load sets the exact value; the script reads
*       the amplitude from the pins).
*   Xl, Xh  the crystal (Rs 36 kohm, Ls 12.24 kH, Cs 1.927 fF, C0 1 pF, 2 pF pads) started at about 0.85 and
*       1.05 VDDL at 20 us: a source in series with Cs steps from 0 V to vk in 1 ns and stays there, which is
*       the crystal at rest started with -vk on Cs (a start at an extremum, motional current 0). SU high from
*       power-up.
* IB_SU: an ideal 4 nA sink with a 10 mV compliance edge (below).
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
* SU of the detector copy through 10 kohm: low, rising from 20 us in 100 ns (logic-like)
Vsu sus 0 dc 0 pwl(0 0 20u 0 20.1u {vdd})
Rsu sus sud 10k
* IB_SU of each copy: an ideal 4 nA sink (the core's bias tree sinks 4 nA; its thick-oxide tree reads
* 3.88-3.98 nA) with a compliance edge, i = 4 nA * tanh(v/10 mV): while the block's input switch is open
* IB_SU rests at VSS. (A plain 4 nA source with 10 Gohm drove IB_SU towards -40 V as SU fell: the tt run
* stopped on 'timestep too small' at the SU edge. An lv NMOS mirror from a 4 nA reference sank about
* 5.8 nA at tt through drain-induced barrier lowering; cascoded, 4.4 nA at fast)
Bibd ibd 0 i = 4n*tanh(v(ibd)/10m)
Bibl ibl 0 i = 4n*tanh(v(ibl)/10m)
Bibh ibh 0 i = 4n*tanh(v(ibh)/10m)

* ---- detector copy: pad fixture and a rising drive ----
C0d xad xbd 1p
Cpad xad 0 2p
Cpbd xbd 0 2p
* 4.5e-7 S: about w times the 2.2 pF the differential sees (C0, the pads in series, the block's inputs).
* A cosine current from 3 ms (none before, full 1 us later): the pins' voltage, its integral, starts as a
* sine with no step in its mean
Bdrv xbd xad i = 4.5e-7*{vddl}*(0.6 + 0.4*max(time-3m, 0)/3.05m)*cos(2*pi*32768*time)*min(max(time-3m, 0)/1u, 1)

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
* 3 ms, then 100 periods of rising drive; step at most T/64 (tstep sets the limit)
tran 476.837158203125n 6.06m
let npts = length(time)
echo "time_points = $&npts"
set wr_singlescale
set wr_vecnames
wrdata startup_amp.dat v(xad) v(xbd) v(ampd) v(sud) i(vddd) i(vddld) v(xal) v(xbl) i(vdl) i(vll) v(xah) v(xbh) v(vddld)
.endc
.end
