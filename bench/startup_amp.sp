nagtick_startup bench, amplitude: hand-over threshold (AMP), settled start-up amplitude, common mode
* Three copies of the block in one transient of 100 periods, each on its own supply sources:
*   Xd  detector: the pins in the pad fixture (2 pF each to ground, C0 1 pF across), no crystal, driven by a
*       32.768 kHz current into XA and out of XB whose amplitude rises linearly over the run, so the pins'
*       differential amplitude rises from about 0.6 to about 1.0 VDDL (the block's own pin load sets the
*       exact value; the script reads the amplitude from the pins). SU is low from 10 to 30 us, which resets
*       AMP (the latch holds either state at the operating point) and gives the SU-low figures; the drive
*       starts at 60 us.
*   Xl, Xh  the crystal (Rs 36 kohm, Ls 12.24 kH, Cs 1.927 fF, C0 1 pF, 2 pF pads) started at about 0.85 and
*       1.05 VDDL: a source in series with Cs holds the start charge through the operating point and steps
*       to 0 V in 1 ns at t = 0 (a start at an extremum, motional current 0).
* bench/measure_startup_amp.py reads startup_amp.dat and prints the figures (see its docstring).
* The models, corner, temperature, .param vdd and vddl and the cell come from signoff.

Xd xad xbd sud ibd ampd vddd vddld 0 nagtick_startup
Xl xal xbl sul ibl ampl vdl vll 0 nagtick_startup
Xh xah xbh suh ibh amph vdh vlh 0 nagtick_startup

* ---- supplies and bias, one set a copy (IB_SU: the core sinks 4 nA, output resistance 10 Gohm) ----
Vddd vddd 0 dc {vdd}
Vddld vddld 0 dc {vddl}
* the crystal copies' SU is high throughout, through 10 kohm from their VDD
Rsul vdl sul 10k
Rsuh vdh suh 10k
Vdl vdl 0 dc {vdd}
Vll vll 0 dc {vddl}
Vdh vdh 0 dc {vdd}
Vlh vlh 0 dc {vddl}
* (with SU low the ideal 4 nA drives IB_SU below VSS: the supply currents of the SU-low window are not a
* figure here; bench startup_off has the off state's currents with the core's sink as an NMOS mirror. With
* that mirror here the operating point failed at tt in one try)
Ibd ibd 0 dc 4n
Rbd ibd 0 10g
Ibl ibl 0 dc 4n
Rbl ibl 0 10g
Ibh ibh 0 dc 4n
Rbh ibh 0 10g
* SU of the detector copy through 10 kohm: high, falling over 10-15 us, low, rising over 26-31 us (1 us
* edges stopped the tt run on "timestep too small" at the SU inverter)
Vsu sus 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 15u 0 26u 0 31u {vdd})
Rsu sus sud 10k

* ---- detector copy: pad fixture and a rising drive ----
C0d xad xbd 1p
Cpad xad 0 2p
Cpbd xbd 0 2p
* 4.5e-7 S: about w times the 2.2 pF the differential sees (C0, the pads in series, the block's inputs).
* A cosine current from 60 us (none before, full 1 us later): the pins' voltage, its integral, starts as a
* sine with no step in its mean
Bdrv xbd xad i = 4.5e-7*{vddl}*(0.6 + 0.4*max(time-60u, 0)/3.05m)*cos(2*pi*32768*time)*min(max(time-60u, 0)/1u, 1)

* ---- crystal copies ----
* vk = 1076 V per volt of differential amplitude: v(Cs) at an extremum, A*(C0 + Cpad/2 + Cblock)/Cs
.subckt xtal_kick XA XB vk=0
Rs XA m1 36k
Ls m1 m2 12239.69899
Cs m2 mk 1.927390242e-15
Vk mk XB pwl(0 {vk} 1n 0)
C0 XA XB 1p
Cpa XA 0 2p
Cpb XB 0 2p
.ends xtal_kick
Xxl xal xbl xtal_kick vk={1076*0.85*vddl}
Xxh xah xbh xtal_kick vk={1076*1.05*vddl}

* The detector's latch holds either state at DC: the operating point starts from its inner node at VDD
* (reset, AMP low; with .ic in place of .nodeset the operating point failed at tt). The crystal copies' AMP
* is not read
.nodeset v(xd.ampb)={vdd} v(xl.ampb)={vdd} v(xh.ampb)={vdd}
* trapezoidal integration (Gear damps the crystal); the deck sets no rshunt, so the crystal is written out
* here rather than taken from bench/xtal.sp, whose cancelling resistors assume rshunt=1e13
.option method=trap reltol=1e-4

.control
* no transient fallback for an operating point that fails: such a run must stop with an error
optran 1 1 1 0 0 0
save v(xad) v(xbd) v(ampd) v(sud) i(vddd) i(vddld) v(xal) v(xbl) i(vdl) i(vll) v(xah) v(xbh) v(vddld)
* 60 us, then 100 periods of rising drive; step at most T/64 (tstep sets the limit; with an
* explicit tmax of the same value the operating point failed at tt)
tran 476.837158203125n 3.11m
let npts = length(time)
echo "time_points = $&npts"
set wr_singlescale
set wr_vecnames
wrdata startup_amp.dat v(xad) v(xbd) v(ampd) v(sud) i(vddd) i(vddld) v(xal) v(xbl) i(vdl) i(vll) v(xah) v(xbh) v(vddld)
.endc
.end
