# nagtick: design notes

Each design failure met while building the IP: symptom, cause, fix. Figures come from single-block or
whole-circuit ngspice runs of the schematic at the typical corner (tt, 1.2 V, 27 C, VDDL 0.15 V) unless
a note says otherwise; the bench named is the one that showed it.

## Slicer (ip/slicer.sp)

1. **Gate bias pulled 0.16-0.5 V away by leakage.** Symptom: a single-block run with XA at its centre
   left the PMOS ramp device's gate at 0.89 V against its 1.05 V bias diode; the ramp sat at one rail.
   Cause: the pseudo-resistors (about 5e11 ohm) against pA of leakage: first the n-well of a PMOS
   pseudo-resistor tied to the gate side leaked to the substrate, then the gate tunnelling current of the
   ramp devices (0.2-0.4 pA). Fix: n-wells of P-side pseudo-resistors at VDD, and wider, shorter
   pseudo-resistors (W 0.5-1 um, L 0.13 um: about 4e9-2e10 ohm at 27 C).
2. **A MOS capacitor on the ramp node leaked through its drain.** Symptom: the ramp stayed near VSS; the
   two ramp devices' currents differed by 90 pA. Cause: the capacitor was drawn with VR on a drain and its
   gate grounded, an off NMOS. Fix: kit MIM capacitors for the ramp and pulse capacitors (a MOS gate at VDD
   also leaks through its oxide: see note 10).
3. **The first cut's ramp swung only 0 to 0.5 V.** Cause: about 20 fF on VR (a 1 um x 1 um MOS gate) against
   a 0.3-0.5 nA ramp. Fix: VR's capacitance cut to about 5 fF, I_SL raised to about 0.75 nA.
4. **Starved inverters have no trip point at nA.** Symptom: a starved detector's output sat wherever the
   two limiters' mismatch put it. Cause: with thresholds of 0.05-0.2 V at nA, both input devices are on
   over most of the rail, so the limiters, not the inputs, set the output. Fix: split-threshold detectors
   (an NMOS input against a limited PMOS source trips near 0.15 V; the mirror image near VDD - 0.2 V)
   feeding a C-element with a starved keeper.
5. **The peak edge never came after the first valley pulse (whole bench).** Symptom: one valley pulse,
   then no CLKS edge; the crystal decayed. Cause: from the 100 mV start the valley pulse moves the pins'
   differential centre by c = VDDL - Vosc = 50 mV on a 100 mV swing (design review 6); the first cut's
   push-pull ramp devices took XA alone, with a current that follows sinh(v/nUT) over a +-50 mV swing,
   and the shifted lobe never pushed the ramp through the detector. Attempts: a self-biased inverter
   preamplifier on each ramp device (its output sat at a rail: a few mV of leakage offset times a gain of
   20-50); wider ramp devices (the N/P balance moved and no edge came at all). Fix: a comparator in front
   of the ramp: an AC-coupled NMOS pair on XA and XB (both pins: twice the signal, and the pins' common
   mode rejected) with a mirror load, whose output VC switches the ramp devices fully; the ramp current is
   then the bias-defined I_SL in both directions (design review 3).
6. **The peak edge was lost again in the second frame (whole bench, 400 us).** Symptom: after the second
   pair the pins' differential sat 80 mV off centre and CLKS stopped. Cause: after a peak pulse the
   differential is pinned at +VDDL while the crystal's own swing is about 0.1 V, so it runs free with an
   offset of VDDL - A; the comparator's negative lobe shrank to about 90 degrees, shorter than the ramp's
   7 us, and the ramp reversed before reaching the detector. Fix: the ramp direction is a C-element of the
   comparator output and not-CLKS: it turns only after the edge it is heading for has come, so a short lobe
   makes the edge late but never drops it.
7. **14 nW of crowbar in the ramp-direction inverter.** Symptom: the whole bench at typical read 36.6 nW;
   the VDD current showed 0.36 pC a period in one burst after each falling CLKS edge. Cause: the
   comparator output VC slews at its 0.5 nA tail current (about 0.17 V/us), so the C-element's output
   DIRB moved just as slowly through an unstarved minimum inverter. Attempt: that inverter starved at about
   5 nA, like S5: the average VDD current over a period fell from 27 nA to 13.6 nA in a 92 us run, but the
   whole bench lost the clock in the third frame, with and without a three-device input stack (VC's low
   level, 0.12-0.2 V, half-opens a minimum NMOS). Not in the design; the inverter stays unstarved and the
   power row is open (signoff/pending).
8. **Delay asymmetry.** Equal P and N ramp sources gave 9.2 us to the rising edge against 7.5 us to the
   falling one; the PMOS source at 8/3 the NMOS width gives 6.5 us and 7.0 us (single-block bench with a
   100 mV sine and a 25 mV centre step, tt).

## Start-up amplifier (ip/startup.sp; benches startup and startup_off)

The amplifier is fed from VDD and AC-coupled to the pins (0.25 pF at XA, 0.49 pF at XB), with the pins
biased to VDDL/2: an inverter fed from VDDL would need 0.20 V (slow) to 0.035 V (fast) of VGS for the same
10 nA, a spread of more than 100 in gm.

- **Garbage figures at slow:** the off-state operating point failed and ngspice fell back silently to a
  transient one (Re Z read +0.19 kohm). Fix: `optran 1 1 1 0 0 0`, and the off state in its own deck.
- **Off-state operating point failing in corners and mismatch samples:** nodes held by fA of leakage only.
  Fix: the off bench solves with 2 pS and 1 pS from every node to ground and extrapolates to zero.
- **Pins not settled within 20 ms at slow:** an NMOS-diode VDDL/2 divider's current spans 650 times over
  the corners. Fix: a source-follower reference set by the bias current.
- **29 pA into each pin at fast:** the divider's two gating switches leaked unequally. Fix: the reference
  node floats when off; the generator is cut by a stacked switch parked at VDDL/2.
- **Gate leakage:** a minimum lv NMOS with its gate at 1.2 V leaks about 7 pA (about 0.35 nA/um2). Fix:
  minimum sizes, two NMOS gates at VDD when off, no switch on the pins.
- **The pins' common mode rose 20-28 mV at 110 mV differential:** the fixed-gate bias element rectified
  the swing. Fix: the element's gate follows its pin at about half the swing.
- **No amplitude limit** (a Pierce like this heads for 0.5-0.8 V). Fix: an 8-stack NMOS clamp across the
  pins and the output node's clipping: 80-180 mV.
- **3.4 nS on XB at fast when off:** the floating output node sat at VDD and its PMOS stack leaked. Fix: a
  PMOS switch cuts the XB capacitor from the output node, which falls to VSS when off.
- **One mismatch sample with 8 times the bias element's conductance** (Re Z -208 kohm). Fix: stacks of
  four W = 0.6 um devices.
- **The gm device's drain hit the rail at slow with 1 pA of stray gate current:** an L = 10 um
  pseudo-resistor (10-100 Tohm) can't carry the gate tunnelling. Fix: L = 1.5 um.
- **Start-up amplitude below 55 mV at fast:** the output node clipped on VDD. Fix: gm device W/L 1/4 and a
  0.49 pF XB capacitor (about 80 mV at fast now: open, see signoff/pending `handover`).
- **'Timestep too small' at the SU inverter during the supply ramp** (11 of 60 mismatch samples): the on
  deck, which has no motional branch, uses Gear with reltol 1e-4 and trtol 1.

- **The startup_amp run stopped at the SU fall at tt** ('timestep too small' at SUB): the bench's ideal
  4 nA sink on IB_SU has no compliance, and when the block's input switch cut it drove IB_SU towards
  -40 V. Fix: a sink with a compliance edge, i = 4 nA tanh(v / 50 mV) (an lv NMOS mirror there sank 5.8 nA
  at tt).
- **The powered operating point failed at slow** (and at tt after small edits; a nodeset on the latch was
  ignored): the crystal's start source held 137-177 V across Cs, and once Newton failed gmin stepping
  loaded that node and pushed its current into XB; inside the block, GP (held by its pseudo-resistor) and
  the divider's taps (0.4 pA through the divider at slow) are held by femtoamps. Fix: the bench's start
  source is 0 V in the operating point; a stronger divider (W 8 um, L 0.13 um: 3 pA / 90 pA / 3.3 nA at
  slow / tt / fast). A 0.1 pS shunt on every node was tried and dropped: it moved GP and turned Re Z at
  slow to +46 kohm. Still fragile: Newton alone never converges there.
- **AMP rose as SU rose at fast:** the divider's taps rested at VSS with SU low, so the threshold started
  at 0. A switch that rests the taps at VDDL and VSS mended fast but at slow the subthreshold divider
  needed about 1 ms to settle (NO reached 0.31 V with the pins at rest); a matched ladder of eight 8 um x
  8 um capacitors beside it divides the VDDL step at once (NO at most 0.014 V).
- **The pins' common mode 5.7 / 6.0 / 3.5 mV off VDDL/2** (tt / slow / fast): the fixed-gate clamp across
  the pins rectified when XB swings about 30 % more than XA (a 17 mV split at fast), and the pin elements
  rectified at k = 0.64. Fix: no clamp, k = 0.58 (CG 8 um x 8 um); -0.91 / -2.13 / +2.47 mV. The pins
  settle more slowly without the clamp (5.9 / 3.4 / 2.9 ms in the startup bench, 1.8 / 2.8 / 2.2 ms before).
- **Threshold 0.89 VDDL at fast with the detector copy driven by a current into the pads:** that drive gives
  the pins another phase and split than the crystal does (0.78 with ideal pin sources). Fix: the detector
  copy is a crystal whose envelope rises (a -3.7 Mohm series element).
- **The slow run stopped at AMP during the supply ramp, and at SUB 30 ns into a 100 ns SU fall** (a 10 ns
  and a 1 us fall both ran): before the edge SUB, AMPB and NH alternate sign at successive steps with the
  VDD current (trapezoidal ringing on stiff nodes, kicked through gate capacitance). Workaround in the
  bench only: SU rises after the supplies are up and falls in 10 ns, like a flip-flop's edge. Open in
  the block.

## Pulse generator (ip/pg.sp)

9. **92 uA of static current after the first pulse.** Cause: the positive-feedback pull-down of the ramp
   node stayed on after FIRE fell and fought the precharge PMOS at mid-rail. Fix: a series device gated by
   FIRE opens the feedback path between pulses.
10. **1.2-2.4 nA between pulses.** Cause: gate tunnelling through large gates held at VDD: first a MOS ramp
   capacitor, then the first detector inverter at L = 8 um (1.2 um2 of gate). Fix: MIM ramp capacitor and
   L = 2 um for that inverter (0.75 nA left for both channels).

Second pulse generator (a reference-trip one-shot behind a cascode; pg bench, schematic, runs named by
corner):

24. **A pulse of 3.5 ns** (tt). Cause: G's rising edge lifted the floating detector node F through the NOR's
    gate-drain capacitance, which ended the pulse at once. Fix: F drives the NOR only through two inverters.
25. **Pulses of 70-90 ns at fast.** Cause: the same coupling (F lifted by 65 mV) against a threshold of
    0.1 V. Fix: as note 24.
26. **Tpulse 3.8 us at slow.** Cause: the cascode's gate, taken from a MIM divider, followed VDD; IB_PG fell
    to 0.02 V and the sink went into triode. Fix: the cascode and reference gates are each a minimum MIM,
    driven by the delayed FIRE, onto an NMOS gate capacitor that clamps near its own threshold at every
    corner.
27. **Tpulse 1.4 times longer at slow than at tt.** Cause: a trip reference that followed VDD, and more sink
    current at tt. Fix: the clamp of note 26 on the reference too (ratio 1.3).
28. **0.51 nW at tt, over the 0.4 nW line.** Cause: the ramp ran on to VSS after the trip, and minimum
    devices leaked with VDD across them. Fix: a cut-off switch on the ramp, PMOS of L 0.3 um, stacked NMOS,
    a narrower NOR PMOS: 0.396 nW. A longer input inverter (L 0.4 um) raised it to 0.61 nW (a longer lv NMOS
    leaks more in this kit) and is not used.
29. **Tpulse 0.28 us at fast** (open, signoff/pending `pg_tpulse_min`). Cause: the bias tree's diode unit
    sits at about 10 mV of VGS at ff, 70 C, so every mirror output is in triode and the five-unit IB_PG sink
    gives 15-23 nA (a DC sweep of the bench's copy of that branch). Fix: none yet in the pulse generator,
    which times 5 nA as at tt; the bias tree needs a diode that stays saturated at fast. The thick-oxide
    tree of note 34 mends it (with a ramp capacitor of 2.22 um: Tpulse 1.05-1.10 / 1.13-1.18 / 0.92 us at
    tt / slow / fast, pg bench, schematic), but it is not adopted (note 34), so the row stays open.

## Bias tree (ip/bias.sp)

34. **Every mirror output of the tree 3.7x its ratio at fast, 1.14x at tt.** Cause: a diode's VDS is its
    VGS; the core NMOS unit (W 1 um, L 2 um) carries 1 nA at VGS 69 / 147 / 11 mV at tt / slow / fast, so
    at ff, 70 C it sits in triode while its outputs, at VDS 0.15 V, are saturated. A narrower, longer unit
    does not mend it: W 0.15 um, L 20 um still sits at 37 mV and gives 1.5x at fast (scratch operating
    points, five units at 0.15 V against the diode). Tried: the thick-oxide NMOS (sg13_hv_nmos, same unit
    size): VGS 0.43 / 0.51 / 0.32 V and 0.977 / 0.970 / 0.984x at the three corners. Cost: the IBIAS pin
    at 0.43 V takes 0.43 nW at tt (0.07 before), and each output needs about 0.1 V of compliance. The
    tree's EN switch on the line (a core NMOS, W 0.3 um, L 0.13 um) then leaked 0.2 nA of the 1 nA at fast
    (outputs 0.82x); a thick-oxide switch brings the tree's outputs (ISL, IB_PG, IB_SU into 0.6 / 0.15 /
    0.8 V) to 0.239 / 4.68 / 3.93 nA at tt, 0.235 / 4.61 / 3.88 at slow, 0.244 / 4.76 / 3.98 at fast
    (scratch operating points of ip/bias.sp; the core tree gave 0.287 / 5.68 / 7.22 at tt and 0.94 / 18.5 /
    22.7 at fast). Not adopted: with it the first cut's slicer lost its clock at tt in the whole bench
    (whole bench at tt, schematic, three runs: 25 clock slips with ISL at 0.239 nA; 34 with the slicer's
    ramp capacitor scaled by 0.83 as well; 47 with ISL from two stacks of seven units, 0.273 nA, against
    the 0.287 nA the slicer was tuned to). On its own bench at tt with 0.273 nA the same slicer kept every
    edge at the settled amplitude (edge errors -0.90 / -0.66 us, 16.6 nW for the core) but gave 4 extra
    edges from the 100 mV start (edge errors to -7.6 us): the first cut has no margin for its bias (the
    mechanism: note 42). The core-device tree stays until the slicer holds at fast on the thick-oxide
    tree; the pulse generator keeps its 2.3 um capacitor.
35. **The pg bench stopped at fast** ("timestep too small" on the idle valley channel's FB node at the end
    of the first peak pulse) once the ramp capacitor was 2.22 um. Cause: the bench ran at ngspice's default
    trtol (7); the whole bench runs at 1. Fix: trtol=1 in the pg bench; Tpulse at fast reads 0.95 us there
    (5 779 time points against 4 157).

## Driver (ip/driver.sp)

30. **41 and 26 pA into XA and XB at fast with the driver off** (pg bench, first cut's two W 0.5 um devices a
    switch). Fix: each pull-down a stack of five minimum NMOS and each pull-up a stack of three: 12.3 and
    5.4 pA, and the pins still settle within 5 % of their targets in 35-44 ns.

## Simulation (bench/whole.sp, bench/inject.sp, bench/seq_tr.sp)

11. **The count advanced on falling CLKS edges.** Symptom: in the whole circuit the ripple counter toggled
    on both edges, and the pulses came every 7 periods. Cause: with trapezoidal integration and ngspice's
    default tolerances a full CLKS edge fell inside one 10 ns step (charges of a few fC are below the
    default chgtol of 1e-14 C, so the step control doesn't see them), and trapezoidal ringing flipped the
    flip-flops' slave latches. Fix in every deck with the standard cells: trtol=1, reltol=1e-4,
    chgtol=1e-17 and rshunt=1e13 (the last one gives the cells' stacked nodes a floor conductance, about
    0.14 pW a node). Gear cures the ringing but damps the crystal (a 20 ns step gave 0.25 % of decay error
    on the crystal alone, but a Gear run of the whole circuit stopped the crystal after five periods);
    trapezoidal integration stays.
12. **The crystal lost 19 times its own loss.** Symptom: the motional energy fell 1.7e-3 a period between
    pulses, against pi/Q of amplitude (90 ppm of energy). Cause: rshunt=1e13 puts 1e13 ohm from every node
    to ground, and the crystal's inner nodes m1 and m2 swing about +-100 V: 0.5 nW. Fix: the fixture
    (bench/xtal.sp) cancels rshunt on m1 and m2 with -1e13 ohm each; every deck with the fixture sets
    rshunt=1e13, and the crystal-alone bench runs with it too (decay error -0.006 %).
13. **Runs stopped with 'timestep too small' at pulse edges.** Symptom: the whole bench stopped at one of
    the pulse edges (at 0.28, 0.45, 0.53 or 1.97 ms, depending on options), naming the EN inverter's node;
    mismatch samples of the inject bench failed their operating point. Cause: not found; the failing
    point moved with every option. Fix for the nominal runs: itl4=50 and abstol=1e-14 carried the whole
    bench through 65 periods at typical (xmu=0.49 also did, but damped the crystal 35 times its loss);
    options in the netlist (.options), not in the control block, where ngspice's reset dropped them. The
    mismatch samples still fail their operating point: listed in signoff/pending.
14. **Logic power depends on the step.** (crystal/flip-flop scratch runs) Energy per cycle of one toggling
    flip-flop read 168 fJ at a 20 ns step limit and 18 fJ at 5 ns; it settles at 46 fJ below 1 ns. The
    whole bench's power figure rests on the same step control as note 10; a convergence check is open.
15. **gm/ID at the sweep's end.** (bench/gmid.sp) n read 1.14 instead of 1.23: numpy's one-sided
    gradient at VGS = 0. Fix: central differences of ln(ID), end points left out, n read between
    100 pA/um and 1 uA/um.

21. **The whole bench at fast ran past its 40-minute limit in a CI run** (killed, no figures). Cause: the
    tolerances of note 11 give about 137 000 time points for 65 periods (137 653 at tt); a run took 31 min
    at tt on one core with seven other runs beside it, and more than 40 min at fast. Attempts, each a
    whole-bench run at tt (scratch copies, not in the design): the KLU solver gave the same figures 3 %
    faster; trtol=3 gave the same figures (1086.8 ppm, no slips) in 1298 s against 1866 s; every run with
    trtol=7 or reltol=1e-3 stopped with 'timestep too small' between 17 us and 1.97 ms, naming the EN
    inverter's output ENB in the bias tree (abstol 1e-12 to 1e-16, EN's source 1 kohm to 1 Mohm, a 6 fF
    MIM on ENB, a long-channel inverter, and ENB's load removed: all stopped there, and 0.94 pF on the
    IBIAS line too); with the EN inverter removed the run stopped at IBIAS during the first pulse, where
    the line rises from 69 to 103 mV as the pulse generator's ramp pulls IB_PG up to 0.75 V. Fix so far:
    the tolerances stay, the whole bench's time-out is 240 min and the inject bench's 90 min (a
    clean-clone CI run on 8 cores here took 17 min at tt and 31 min at fast for the whole bench and at
    most 14 min for an inject run, 32 min for all of `make test`; with other runs beside it the whole
    bench took up to 75 min at fast and one fast mismatch sample ran past 31 min). Open: the bias
    line's kick at each pulse (signoff/pending `bias_kick`).
22. **Pulse centres drift late over the 100 mV whole run** (CI run of the whole bench, schematic).
    Symptom: at tt the peak pulse's centre comes 0.84 us after XA's peak at the first pair and 2.60 us at
    the eighth, the valley pulses up to 2.57 us, over the 2.5 us bar (4.66 us at slow, 7.93 us at fast).
    Cause: not found; the second review's case 2 (the slicer's AC-coupled baseline settling after the
    first pulses) and the slicer's delay at a growing amplitude both fit, and no run tells them apart yet.
    Fix: none yet; the project row `whole_centre_drift` holds every pulse of the run to 2.5 us and is
    open (signoff/pending).
23. **Extra CLKS edges at fast** (62-minute whole-bench run at fast, schematic). Symptom: 101 extra
    clock edges and a pulse pair every 3 to 4 periods. Cause: CLKS itself toggles too often (156 rising
    edges in 64 periods, 91 of 156 high phases under 3 us; the first falling edge 2.3 us after the pins'
    falling crossing instead of about T/4), not the counter, which follows CLKS's rising edges as it
    should. Fix: none yet; the slicer is tuned at tt only (signoff/pending, whole-circuit rows).
37. **94 743 time points for the 65-period whole run at tt** (whole bench, schematic, thick-oxide tree,
    first cut's slicer), against 40 000. Where they go (read from whole.dat): 41 829 steps under 0.1 ns;
    63 912 points within 2 us of the 86 CLKS edges (about 740 an edge), 13 098 within 2 us of the 24 gate
    pulse edges, 30 714 elsewhere; the 100 ns step limit alone gives about 19 800. The supply currents
    ring: the sequencer's alternates sign (beyond 5 nA) at 27 705 successive steps, the pulse generator's at
    10 049. A try: ngspice's trapezoidal damping option xmu=0.4 (8.5-period scratch copies of that run):
    the ringing goes (0 alternations against 3 755), the time points do not (17 875 against 17 272), and the
    crystal loses 15 % of its energy in 8 periods (+0.22 % without it): not usable, the energy rows read
    0.2 % an interval. So the ringing is not what costs the points; the logic edges are (about 740 points
    each). A closer look (scratch copies of the whole bench at tt, the first 100 us, every vector
    saved; schematic, core-device tree): 8 051 points, 2 830 of them steps under 5 ps, all in bursts at
    the 7 CLKS edges (200-730 steps each); with the sequencer replaced by a 5 fF load (no pulses, SU
    low) 5 314 points and 340-410 within 2 us of each edge, the shortest steps 1.8 ps. The nodes that
    alternate at successive short steps are the kit models' internal gate nodes (#gp) of idle minimum
    devices, the pulse generator's and the start-up block's most: a time constant of picoseconds,
    which the step control follows whenever an edge disturbs it. Open: the 40 000 row; neither block's
    logic edges alone explain the bursts.

44. **Hundreds of picosecond steps at every logic edge** (scratch copies of the whole bench at tt, the
    first 100 us, schematic, trtol=1). Symptom: 8 301 time points in 100 us, 3 038 of them steps under
    5 ps; 340-760 points within 20 ns of each CLKS edge, against about 1 000 for the 100 ns step limit
    over the whole 100 us. Cause: CLKS falls in about 70 ps and the flip-flops' internal nodes switch in
    tens of picoseconds (the sequencer's supply current peaks near 150 uA); besides, every kit MOS has an
    internal gate node behind the contact resistance RINT over its gate area, a time constant near 0.2 ps
    whatever its size. With reltol=1e-4, chgtol=1e-17 and abstol=1e-14 the step control follows them for
    about 0.6 ns at 1-5 ps a step. Gear gave more points (11 353), so trapezoidal ringing does not set
    them. Tries (100 us copies unless said): trtol=7 4 262 points, but the full runs stop with 'timestep
    too small' (note 21); abstol=1e-12 6 617 points, but with trtol=3 the full run at tt stopped at 22 us,
    as did chgtol=1e-15 or 1e-16 and reltol=1e-3 (each named ENB in the bias tree; the stops came while
    the slicer's direction nodes DIR and DIRB slewed through mid-rail). Fix: trtol=3 in the whole and
    inject benches. Full whole runs, trtol=1 against trtol=3: 139 629 / 103 838 points at tt, 23 345 /
    22 275 at slow, 265 575 / 202 161 at fast; the tt figures with trtol=3 are 1098.6 ppm (1098.7), 0 clock
    and pair slips (0), centre error 2.47 us (2.47) and 33.52 nW (33.46), and slow and fast keep their
    open figures (-718 ppm and 71 slips at slow; 111 slips at fast against 101, where CLKS carries extra
    edges). The enable bench keeps trtol=1: with trtol=3 its run at slow stopped at 278 us. Open: the
    40 000 points of row whole_time_points; the edges' cost goes with the logic's edges and the
    first-cut slicer, both being redrawn. A later try (scratch copies of the whole bench at tt, the
    first 100 us, trtol=3, schematic): the sequencer fed from 0.6 V instead of VDD, as the logic rail
    will feed it, gave 5 464 time points against 5 431 from VDD: slower logic edges don't save the
    points, so the logic's rail alone won't bring the run to 40 000.
45. **CI past its ceiling on two cores** (the benches as they were: whole 65 periods, inject two runs of
    9 periods each with ten mismatch samples a corner, enable four runs of 29 periods in all). The inject
    bench ran 33 times and took most of the time. Fix: inject runs one pulse pair two periods after its
    start (3.5 periods) and carries the mismatch samples; the start-state figure moved to its own bench,
    inject_states (the same pair from two and from three periods before it); the enable bench's idle run
    ends a quarter period after EN rises and the bias runs last 3.5 periods. Design review 7's droop over
    a free frame is read in the whole bench, which prints the centre error of every pulse after seven
    free periods (row whole_centre_drift). Each CI run prints the elapsed time of every ngspice run and
    signoff's CPU time.
    The enable bench then took 434 s at fast in the clean-clone CI run on two cores (run a 220 s, run b
    28 s, the IBIAS runs 95 and 90 s), over the five minutes a short bench may take. Fix: the IBIAS runs
    moved to their own bench, enable_bias (1 nA, 0 and 2 nA, 3.125 periods each, power over the second and
    third periods), so that each ratio is read against a 1 nA run of the same length; run a's EN falls at
    2.5 T instead of 3.5 T (the window before the fall held the old 1 nA reference) and run b ends at 4.75 T.

## Sequencer (rtl/nagtick_seq.sv, flow/synth.tcl)

16. **Wrong node order from placeholder cells read from the Liberty** (inputs first). Fix: placeholders
    from the kit Verilog's module headers; a test checks every instance against the kit's .subckt lines.
17. **write_spice wrote the top module flat, numbered instances and added no power pins.** Fix: the module
    is unset as top before writing; a finishing step renames instances as in the gate netlist, appends
    VDD VSS and orders the ports.
18. **dfflibmap added its own clock inverters** (eight inverters instead of five). Fix: `opt` between
    dfflibmap and abc merges them.
19. **signoff renames nested nets of a cell placed at the top level,** so .ic lines on the flip-flops'
    storage nodes missed. Fix: the sequencer is reached one level down (xdut.xseq), as in the whole circuit.
20. **Power over the plan.** The sequencer draws 9.75 nW at tt in its transistor bench (seqtr) against
    about 6 nW planned with the output loads: a toggling dfrbpq_1 takes about 53 fJ a cycle by the Liberty
    (the rising edge's energy is booked on Q), not the 36 fJ of the plan, and the latch gated at 32 kHz
    adds 1.3 nW. Open: see signoff/pending.

## Enable and bias faults (bench/enable.sp)

36. **EN low draws 54 uW and leaves CLKS high** (enable bench at tt, schematic, first cut's slicer; its
    first completed run). Symptom: with EN low the circuit takes 53.5 uW and CLKS sits at VDD; with IBIAS
    at 0 it takes 316 nW against 32 nW at 1 nA. Cause: EN low pulls both detector outputs A and B high
    through PMOS switches, while the low detector's NMOS (gate VR, at VDD) is on: a path from VDD to VSS
    through two minimum devices; and A, B high is the C-element's "VR low" state, so CLKS goes high, not
    low as the slicer's header said. Fix: the detectors' EN pull-ups are gone; with EN low, switches hold
    the slicer nodes that the stopped bias leaves floating at the rails of the "VR high" state: VR high
    (a thick-oxide PMOS, so that its off leakage into the nA ramp node is negligible with EN high), B,
    Y and DIRB low (NMOS on a local EN inverter): X high, CLKS low, DIR high. VC, the comparator's
    output, floats, but the two gates it drives sit in stacks that can't conduct. A first fix held VC
    high instead of DIRB low; after EN rose VC settled near 0.94 V (about 1.03 V without the switch),
    where the ramp-direction C-element follows Z, and with the pins at rest CLKS ran free with a period
    of about 0.32 T: 53 extra edges on the slicer bench at tt (scratch runs of its first 5 periods:
    11 CLKS edges with the VC switch, 1 without it and 1 with the DIRB switch). Enable bench at tt with
    the fix (schematic): outputs low 0.74 ns after EN falls, every output within 0.006 % of VDD of a
    rail, 9.74 nW with EN low mid-frame against 9.30 nW with EN low from the start, SU and the clock back
    after EN rises (3 CLK32K edges), IBIAS at 0 / 2 nA 0.47 / 0.94x the power at 1 nA, CLKS never
    between 10 and 90 % for more than 0.22 ns. (Runs c and d, IBIAS at 0 and 2 nA, had run past EN's
    fall in the first run: their EN is now held high throughout.)

41. **With EN low the slicer's bias lines float and keep a nanowatt flowing for milliseconds** (enable
    bench at slow, schematic). Symptom: 1.23 nW with EN low mid-frame against 0.23 nW with EN low from
    the start (434 %; 4.7 % at tt, 1.0 % at fast, where leakage hides it). Cause: EN low stops the bias
    tree's ISL sink, but the slicer's P-side line BP is only pulled up by its own diode, which carries
    no current then: BP rises from 0.85 to 0.89 V over two periods, and the PMOS mirror XMPm keeps the
    N-side diodes (BN 0.12 to 0.09 V) and the comparator's tail conducting (per-block meters in a
    scratch copy of run a: the core's share 2.2 nW a period after EN falls, 0.95 nW two periods
    later). Try: thick-oxide switches clamping BP to VDD and BN to VSS with EN low; the core's share fell
    to 0.055 nW at once, but after EN rose BP needed more than 4.5 periods to come down from VDD to 0.86 V
    (its 44 um2 of mirror gates charged by 0.25 nA) and CLK32K gave no edge within 5 periods. Not
    adopted: the row enable_off_current stays open at slow; a fix cuts the bias's current paths while
    holding BP and BN, or shrinks the lines' gate load (the 10 and 20 um starved sources of the keeper and
    S5), with the slicer's next revision.

## Blocks built but not adopted (kept on the branch blocks-in-progress)

31. **An integrating slicer missed its delay and its power** (its own bench, bench/slicer.sp on that
    branch, schematic, tt / slow / fast). Symptom: settled edge errors -1.8 and -0.56 us at tt, +1.97 and
    +3.79 us at slow, about -7 us at fast; 8.2 nW at tt against about 1.7. Cause at fast: the bias tree's
    NMOS diodes at 0.1 nA sit in triode at ff, 70 C (the pulse generator's note 29 has the same root), so
    the ramp currents are not the bias. Fix not found yet: a bias diode that stays in saturation at ff
    (a cascoded or self-cascoded unit) comes first; the first cut's slicer stays.
32. **The whole bench stopped with the start-up amplitude detector and the AMP hand-over** (whole bench at
    tt, schematic, first cut's slicer). Symptom: "timestep too small" at 185 us, on the VDDL source. Cause
    not found: the new start-up block (on VDDL through its common-mode generator, off in injection mode) and
    the sequencer with its added flip-flop were changed together. Fix: none yet; the next run changes one
    of them at a time.
33. **A tb that waited on a counter from a second always block never fired** (Icarus, the sequencer's quick
    look). Symptom: AMP never rose, SU never cleared. Cause: two `always @(posedge clks)` blocks, one
    counting and one testing the count, run in either order. Fix: an `initial` block with `wait` on the
    count.
38. **A second integrating slicer missed every figure** (its own bench, bench/slicer.sp, schematic; not
    adopted). Structure: XA and XB coupled (150 fF each) into an NMOS pair with a 0.25 nA tail, one side
    pulling VR down through a cascode and the other mirrored to push it up (equal currents by construction,
    the pins' common mode rejected); a comparator against VRF, a tanh follower of VR's mean; a centring loop;
    a coupling element of 30 series minimum devices biased by a replica; a start timer after EN. Figures at
    tt: 38 of about 48 edges lost, edge errors -4.27 / +3.96 us, CLKS edge 8.0 ns, 15.2 nW, coupling
    corner 10.2 Hz, gate offset 47.6 mV; at fast no CLKS edge at all (28 nW, corner 1 370 Hz); slow did not
    run (its first operating point, EN low, stopped with "timestep too small" on the bias tree's EN
    inverter node). VR crossed VRF within about 0.6 us of XA's extrema, so the integration holds; what
    failed is the comparator, which has 0.29 nA to swing with and doesn't finish its swing in most half
    periods, and the centring loop, which rings (VR's mid-level wanders about 0.07 V for 300-400 us after
    each pair). Found on the way: a bias line with a 0.25 nA pull-up kicked +-0.1 V by the coupled gates
    (buffer it); about 250 fF of gates on a nA line settles in more than 300 us after EN; long core NMOS
    (L >= 0.5 um) conduct about 0.14 nA/um at VGS = 0 at tt, so a mirror whose input goes to zero still
    sinks tens of pA (L 0.13 um where a current must go to zero); a W 0.15 um, L 10 um NMOS gives 82 pA
    at 36 mV where W/L scaling says 4 pA (size small tails from a DC run); the pair's drains 0.85 V apart
    unbalance the ramp currents by DIBL (cascode both sides).
39. **A sequencer that held FIRE_V high through the peak cut the peak pulse to 0.04 us** (a scratch copy of
    the pg bench with FIRE_V high a whole period; 0.87 us otherwise). Cause: the pulse generator's two
    channels share one sink, and the valley channel holds it while FIRE_V is high. Fix: the reworked
    sequencer (not adopted, signoff/pending `seq_floor`) counts on rising CLKS edges, so FIRE_V falls before
    FIRE_P rises. On the way: seqtr stopped at slow and fast ('timestep too small' on bit 0's complement)
    until it took the whole bench's options (chgtol, itl4, abstol); an .ic on SU must name the parent's
    net (v(xdut.SU)), as SU is a port; yosys named bit 2's flop after the CLK4K port it drives (renamed in
    flow/synth.tcl on that branch).
40. **The start-up detector's first figures** (startup_amp bench, schematic, an earlier revision; the
    adopted one is in the start-up section above). The Pierce settled at 0.66 VDDL at fast: one diode pair from D to GP conducted
    at the swing's peaks and loaded GP; two pairs in series let it grow to 0.97 VDDL and more. The
    detector's output never rose at fast: its long NMOS mirror diode sat at 22 mV (below 4 UT) at ff,
    70 C; minimum-length mirror devices mend it. A false AMP as SU rose at fast: the long set device leaked
    while the bias started; a minimum-length set device and a capacitor to VDD on AMPB mend it. The
    threshold taps followed XA by +-13 mV through the input gates' capacitance; 150 fF on each tap holds
    them. At slow the divider's elements carried only fA and the operating point failed (W 4 um, L 0.5 um).
    With ideal sources on the pins the threshold is 0.78 / 0.77 VDDL at tt / fast; with the crystal at fast
    0.856, as the pins' mean levels sit 17 mV apart in the differential. Still open: at tt the run stops at
    the SU edge, at slow its operating point fails, and the common mode is 3.3-6.2 mV off VDDL/2.
42. **The first cut's slicer lost its clock on the thick-oxide bias tree** (whole bench at tt, schematic;
    a scratch copy with the slicer's nodes saved, 28 periods). Symptom: after the first peak pulse every
    rising CLKS edge came 6.5 us before the lobe's peak; the pins' centre grew from 57 to 76 mV over two
    pairs, the negative lobe shrank to 6.8 us, shorter than the falling edge's 7.2 us delay, and the third
    valley pulse fired at the pins' rising crossing. Cause: VC's low level is 0.22-0.30 V (the tail node
    plus M2's drop), and the minimum core NMOS XDn1 of the ramp-direction C-element conducts the keeper's
    0.55 nA at VGS 0.20 V, so the C-element read a low VC as high and followed not-CLKS alone: the ramp
    turned at the falling CLKS edge from about 1.0 V, not VDD. On the core-device tree the same copy shows
    about 2 us of margin (falling edges 6.6-6.9 us after the crossing in lobes of 9.8, 9.0, 8.6 us); the
    thick-oxide tree's ISL, about 5 % lower, used it up. Ruled out: the IBIAS line's kick (0.426 to 0.430 V
    during a pulse), ISL's compliance (0.79-0.82 V) and IB_SU (SU low through the run).
    Fix, on a branch, not adopted: XDn1 a thick-oxide NMOS (0.55 nA at VGS 0.43 V), faster ramps (MNs 4 um, MPs 12 um). Whole bench at tt on the
    thick-oxide tree with it: 0 clock slips, 0 pair slips, energy rise at least 1094 ppm, largest centre
    error 2.39 us, core 17.6 nW (about 25 nW on the core-device tree). Slicer bench at fast: 24 lost and
    25 extra edges, 139 nW, cause not found, and the enable bench at fast there has CLKS edges of 25.7 ns and 2.2x the
    power with IBIAS at 0 (schematic): the core-device tree and the unmended slicer stay until fast holds.
43. **Wider mirror loads slowed the comparator** (scratch slicer bench at tt). 4 um loads put the DIR trip
    2 us later after a falling crossing and took the power to 21.9 nW; a 1.25x ML2 (to hold VC high with
    the pins at rest) slowed the falling edges by about 0.5 us in the whole bench, and a variant with MNs
    3 um, MPs 10 um and that ML2 lost the clock after the second pair (55 slips). Neither kept.
