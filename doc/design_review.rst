=====================
nagtick: review table
=====================

The project's table of the findings of the design review of the plan (shared as "nagtick: design review of
the plan") and of a second review of the plan and the specification. Each line names the test or run that
shows the finding, and its status: **shown** (the test or run exists and passes, with its figure),
**measured** (the run exists and prints its figure; the row is open), or **not yet** (with the reason).
Figures are schematic (no layout is drawn yet) and come from the runs named; "CI" means ``signoff run
signoff/nagtick.toml`` as ``make test`` calls it.

First review
------------

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - test or run
     - status
   * - 1
     - Hand-over step blinds the slicer
     - The start-up block holds the pins' common mode near VDDL/2 (``startup`` bench: ``vcm_mv`` 72.6 / 65.9 / 82.5 mV at tt / slow / fast); the transistor ``handover`` bench (Pierce running, SU falls, three frames)
     - partly: the common mode is shown; the ``handover`` bench is not built (signoff/pending)
   * - 2
     - Slow edges into 1.2 V stdcells
     - ``whole`` prints ``clks_edge_ns`` (row ``whole_clks_edge``, every corner) and ``vdd_charge_pc``; the slicer holds CLKS low with EN low
     - measured in CI; the EN-low and no-bias runs are the enable bench (bench/enable.sp, rows ``enable_*`` at every corner): with EN low every output is low within 1.2 ns and at a rail, and IBIAS at 0 / 2 nA leaves CLKS at rails, at tt, slow and fast; the EN-low power at slow and the no-bias power at fast are open (signoff/pending)
   * - 3
     - Slicer delay follows amplitude over nUT
     - Comparator (AC-coupled pair on XA and XB) switching a ramp at the bias-defined I_SL; the crossing runs of ``inject`` (hot with low VDDL, cold with high VDDL)
     - not yet: the crossing runs are not recorded (signoff/pending)
   * - 4
     - Logic power under-budgeted
     - ``model/budget.py`` reads the Liberty; ``whole`` prints ``power_vdd_nw``; ``seqtr`` prints the sequencer's power
     - measured: the sequencer takes 9.75 nW in ``seqtr`` at tt, budget.py's Liberty figure 9.0 nW; the power row is open
   * - 5
     - Decap fill leaks tens of nW unseen
     - the flow script's leakage sum over every instance
     - not yet: the flow is not built (signoff/pending)
   * - 6
     - The valley pulse shifts XA's centre
     - ``whole`` prints the centre error of every pulse from the 100 mV start; ``inject`` prints valley and peak apart
     - measured in CI; the slicer's ramp direction holds until its edge comes (docs/design-notes.md, notes 5 and 6)
   * - 7
     - Pin leakage droops the common mode
     - ``whole`` prints the centre error of every pulse, each after seven free periods (row ``whole_centre_drift``); ``inject`` runs its pair two periods after its start, for run time (docs/design-notes.md, note 45); ``startup_off`` prints the start-up amplifier's leakage into each pin (rows ``startup_off_leak_xa``, ``_xb``, 5 pA at every corner)
     - partly: the start-up share is in CI (0.12 / 0.03 / 0.26 pA at tt / slow / fast); the driver's share at fast is not measured (signoff/pending)
   * - 8
     - Benches start from states the circuit never reaches
     - ``whole`` reads the start amplitude back (row ``whole_start_amplitude``, 100 +- 2 mV); ``inject_states`` from two start states (row ``inject_start_states``, 0.1 us)
     - in CI
   * - 9
     - A lost clock is permanent
     - the reset test in Icarus; a model record of a VDDL dip recovered by EN
     - not yet: the reset test and the model are not built (signoff/pending); EN low while VDD ramps is stated in the README
   * - 10
     - Pulse-width spread overspends the timing budget
     - ``inject`` prints ``tpulse_us`` (row ``inject_tpulse``, 0.8-1.2 us, every corner)
     - in CI
   * - 11
     - Numerical damping
     - ``xtal`` bench: free decay against 2 pi/Q (row ``xtal_decay``, within 1 %)
     - in CI
   * - 12
     - Power accounting
     - ``whole`` prints ``power_vdd_nw``, ``power_vddl_nw``, ``power_ibias_nw`` and their sum; ``make budget`` prints the plan's split
     - measured in CI


Second review
-------------

.. list-table::
   :header-rows: 1

   * - #
     - case
     - status
   * - 1
     - Four flip-flops can't hold a hand-over count; SU clears about 8 clocks after the slicer's first edges, at far too small an amplitude
     - still open and listed: the sequencer clears SU on the first frame wrap; the rule (hand-over only above about 125 mV at VDDL 0.15 V, from an amplitude detector or a counter powered only while SU is high) is in the RTL's header; the start-up record that would fail an early hand-over is not built
   * - 2
     - After a 100 mV start the slicer's AC-coupled baseline drifts until the peak pulse is late or lost
     - held; partly fixed: the slicer takes both pins (the common mode is rejected), and its ramp direction turns only after the edge it heads for (docs/design-notes.md, notes 5 and 6), so the 64-period whole run at tt keeps every pulse pair; but its pulse centres drift late as the case says: the peak pulse from 0.84 us at the first pair to 2.60 us at the eighth, the valley pulses up to 2.57 us (CI run of the whole bench, schematic), over the 2.5 us of the injection-centre row (project row ``whole_centre_drift``, open and listed); the corner run from the least hand-over amplitude with the coupling preset to its frame average is not built (signoff/pending ``baseline_run``), and slow and fast are open
   * - 3
     - FIRE_P decoded from a ripple count and the CLKS level spikes on wrong clock edges
     - fixed: FIRE_P is a latch (transparent while CLKS is low, holding "state 7 and injection mode") AND CLKS; ``seqtr`` prints the highest FIRE level outside its pulses (about 2 mV at every corner)


Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - test or run
     - status
   * - 13
     - Crowbar from slow nodes: power 3.9x the limit
     - ``whole`` prints each block's VDD share through a metered copy of the top's wiring (bench/nagtick_metered.sp; a test checks it against ip/nagtick.sp); row ``power`` at tt
     - measured, open: see the README's power table for the last run's split; the slicer in the specification's structure is the open part (signoff/pending ``slicer_structure``)
   * - 14
     - The logic sits at its floor
     - ``seqtr`` prints the sequencer's power at tt with the output loads (7.2 nW target); the whole run's sequencer share
     - measured, open: see signoff/pending ``seq_floor``
   * - 15
     - Slow: the clock stops after the first pair
     - ``whole`` at slow (rows ``whole_*`` at every corner); ``inject`` at slow
     - open: the slicer is not yet centred over the corners (signoff/pending)
   * - 16
     - Fast: extra clock edges
     - ``whole`` at fast
     - open (signoff/pending)
   * - 17
     - Pulse centres drift from the 100 mV start
     - ``whole`` prints every pulse's centre (project row ``whole_centre_drift``)
     - measured, open (signoff/pending)
   * - 18
     - Trapezoidal ringing and run time
     - ``whole`` prints its time points (project row ``whole_time_points``, 40 000); docs/design-notes.md, notes 37 and 44 (where the points go: picosecond steps at each logic edge; trtol=3 adopted, looser tolerances stop the runs); each CI run prints the elapsed time of every ngspice run (note 45); a fourth try, the sequencer fed from 0.6 V, gave 5 464 points in the first 100 us against 5 431 (note 44); the clean-clone CI run of 7c68140 on two cores took 69 min 26 s
     - measured, open (signoff/pending)
   * - 19
     - Mismatch samples without an operating point
     - ``inject`` with ten samples a corner (row ``injection_centre_mismatch``)
     - not yet: the samples run with the extracted core, which is not drawn (signoff/pending)
   * - 20
     - The bootstrapped PG is not built
     - ``pg`` prints Tpulse, the highest gate voltage (row ``pg_gate_voltage``, 1.65 V) and the pins' leakage with the driver off at fast (row ``pg_pin_leakage``, 20 pA)
     - measured; the bootstrap stays listed with its measured reason (signoff/pending ``pg_bootstrap``)


Review of the plan for the second and third pieces of work
----------------------------------------------------------

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - test or run
     - status
   * - 21
     - No fixed coupling resistor serves both fast and slow
     - the slicer's own bench (``slicer``) prints the coupling corner and the coupled gates' offset; ``jitter`` at every corner
     - open: the replica-set coupling comes with the slicer in the specification's structure (signoff/pending ``slicer_structure``)
   * - 22
     - A hand-over counter breaks the power row
     - the sequencer clears SU on the start-up block's amplitude detector (port AMP); ``seqtr`` drives AMP
     - in the design: the start-up block's detector drives AMP into the sequencer, which clears SU at a frame wrap after AMP (``seqtr`` at tt, slow, fast; the whole bench at tt keeps its clock with it); the transistor hand-over bench is not built (signoff/pending ``handover``)
   * - 23
     - No start-up amplitude window
     - ``startup`` prints the settled amplitude against the detector's threshold at every corner
     - met on ``startup_amp`` (rows ``startup_threshold``, ``startup_settled_margin``): threshold 0.799 / 0.757 / 0.807 VDDL, settled amplitude 2.40 / 3.48 (extrapolated) / 1.80x it at tt / slow / fast (schematic)
   * - 24
     - The start-up common mode moves the pulses after hand-over
     - ``startup`` prints the pins' common mode against VDDL/2 at every corner
     - met on ``startup_amp`` (row ``startup_common_mode``): -0.91 / -2.13 / +2.47 mV at tt / slow / fast (schematic)
   * - 25
     - A delay of 0.5 VDD C/I overruns its budget at the crossings
     - the crossings runs (``make crossings``)
     - not yet built (signoff/pending ``crossings``)


Review of the first cut's slicer, tree and logic rail
-----------------------------------------------------

Work on findings 27-30 and 32-36 sits on the branches slicer-tree (bias tree, slicer) and logic-rail
(rail, shifters, the sequencer on VDDI), not on main; the status below is main's.

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - test or run
     - status
   * - 26
     - A bench without a row rots
     - rows for ``seqtr`` (FIRE edges, order, hand-over, start state), ``gmid`` (slope factor) and ``slicer`` (lost and extra edges, edge errors, core power)
     - ``seqtr`` and ``gmid`` met at every corner (signoff sim runs, schematic); the ``slicer`` bench stops on this circuit (its sequencer instance lacks AMP), so its rows are listed (signoff/pending); mended on the branch slicer-tree
   * - 27
     - The slicer fails at slow and fast
     - ``slicer`` rows at every corner
     - open (signoff/pending); a DC-coupled slicer on the branch slicer-tree
   * - 28
     - The bias tree leaves saturation at fast
     - a ``bias`` bench with a row per output
     - open on main (rows ``pg_tpulse_min``, ``enable_no_bias``); the thick-oxide tree and its bench on the branch slicer-tree
   * - 29
     - Symmetric integration cost two slicers
     - ``slicer`` rows; ``make crossings``
     - dropped from the plan; ``make crossings`` not built (signoff/pending ``crossings``)
   * - 30
     - At 1.2 V the logic leaves about 1 nW for every analog block
     - ``seqtr`` on VDDI; the whole bench's power row; a power-up run
     - open (signoff/pending ``power``, ``seq_floor``); the rail, the shifters and seqtr on VDDI on the branch logic-rail
   * - 31
     - The files read as reports
     - read at review
     - not yet rewritten
   * - 32
     - The PMOS comparator can't drive a VDD gate
     - ``slicer`` rows; the core's power split
     - open; a second stage on the branch slicer-tree
   * - 33
     - A starved stage has no trip point at VR's mid-level
     - ``slicer`` edge errors; ``make crossings``
     - open; a ramp read against a divider of VDD on the branch slicer-tree
   * - 34
     - The mismatch line is four times smaller than the ramp current's mismatch
     - ``slicer`` with ten samples a corner; ``inject``'s mismatch row
     - open (signoff/pending ``injection_centre_mismatch``)
   * - 35
     - The power table leaves the core no margin
     - the whole bench's per-block split; the power row
     - open (signoff/pending ``power``)
   * - 36
     - VDDI is bounded only at slow
     - a rail bench at every corner with the logic's load
     - open on main; the rail bench on the branch logic-rail
