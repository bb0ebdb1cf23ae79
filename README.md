# nagtick

nagtick is a 32.768 kHz crystal-oscillator hard IP in IHP SG13G2: the always-on wake-up timer of an
ultra-low-power sensor-node SoC. It keeps a low-jitter clock going with sub-harmonic pulse injection: two
short pulses every eight crystal periods, one at a valley of XA and then one at a peak, from a 0.15 V driver
supply, with the crystal running free between them. A Pierce amplifier starts the crystal and is switched
off at hand-over. Its target is a sustained clock below 10 nW; this first cut is built for function, and
its power is not there yet (see the table).

## Block diagram

```
            VDDL (0.15 V)                                     VDD (1.2 V)
               |                                                  |
   XA o----+---+--[ driver: 4 NMOS switches ]--+---o XB    IBIAS o--[ bias: series-parallel mirrors ]--> ISL (slicer)
           |   |   GV: XA->VSS, XB->VDDL       |                   [ EN-gated                     ]--> IB_PG (pulse generator)
           |   |   GP: XA->VDDL, XB->VSS       |                                                   --> IB_SU (start-up)
           |   +------------ GV, GP -----------+
           +--[ startup: Pierce amplifier, switched off by SU ]--+
           |                                                      |
           +--Cc--[ slicer: AC-coupled pair on XA, XB -> ramp at I_SL -> split-threshold detectors ]--> CLKS
           +--Cc--+                                                                                    |
                        [ pg: two I/C one-shots ] <-- FIRE_V, FIRE_P --[ seq: ripple /8, valley then peak, hand-over ]
                                                                          |        |      |
                                                                       CLK32K   CLK4K    SU
```

| block | file | cell |
|---|---|---|
| bias tree (series-parallel mirrors from the 1 nA IBIAS) | ip/bias.sp | nagtick_core |
| T/4-delay slicer | ip/slicer.sp | nagtick_core (ip/core.sp) |
| Pierce start-up amplifier | ip/startup.sp | nagtick_startup |
| pulse generator | ip/pg.sp | nagtick_pg |
| all-NMOS driver | ip/driver.sp | nagtick_driver |
| injection sequencer (SystemVerilog, synthesised to sg13g2_stdcell) | rtl/nagtick_seq.sv | nagtick_seq |
| top level | ip/nagtick.sp | nagtick |

Ports: XA, XB (crystal pins), CLK32K, CLK4K (rail-to-rail outputs, 20 fF each), EN (low: everything off,
sequencer reset; EN must be low while VDD ramps, and toggling EN restarts a lost clock), IBIAS (1 nA sunk),
VDD (1.08-1.32 V), VDDL (0.135-0.165 V, the driver's pull-up drains only), VSS.

## Results

Schematic figures (no block is drawn yet) from `signoff run signoff/nagtick.toml` as `make test` runs it
(the benches named in the first column), at the typical corner (tt, 1.2 V, 27 C, VDDL 0.15 V) and, where
the row holds every corner, at slow (ss, 1.08 V, 0 C, VDDL 0.135 V) and fast (ff, 1.32 V, 70 C, VDDL
0.165 V); the limits are the specification's. The first cut is tuned at typical: the whole circuit does
its job there, and the slow and fast corners are open (signoff/pending).

| row (bench) | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| motional energy rise, smallest of 8 intervals from 100 mV (`whole`) | >= 0 ppm | 1087 | -718 | 3438 | met at tt; open at slow and fast |
| clock slips, CLK32K and CLK4K against crystal periods (`whole`) | 0 edges | 0 | 71 | 101 | met at tt; open at slow (clock stops) and fast (extra CLKS edges) |
| intervals without one valley then one peak pulse (`whole`) | 0 | 0 | 7 | 8 | met at tt; open at slow and fast |
| steady-state power, start-up amplifier off (`whole`) | <= 10 nW (tt only) | 33.46 | | | open |
| start-up amplifier, Re Z at the pins, IB_SU an ideal 4 nA sink (`startup`) | <= -180 kohm | -299 | -330 | -370 | met at every corner |
| start-up amplifier off, leakage into each pin (`startup_off`, project row) | <= 5 pA | 0.12 | 0.03 | 0.26 | met at every corner |
| injection centre to extremum, worse pulse (`inject`) | <= 2.5 us (extracted) | 0.86 | 3.5 | no value | open: no layout yet; slow and fast not tuned |
| pulse centre error, largest of the run from 100 mV (`whole`, project row) | <= 2.5 us | 2.60 | 4.66 | 7.93 | open at every corner: at tt the peak pulses come later each frame (0.84 us at the first pair, 2.60 us at the eighth) |
| slicer edge jitter, .noise estimate (`jitter`) | <= 250 ns (extracted) | 103 | 98 | 2667 | open: no layout yet; fast misses |
| gate pulse width (`inject`, project row) | 0.8-1.2 us | 1.06 | 1.17 | no value | met at tt and slow |
| start amplitude read back (`whole`, project row) | 98-102 mV | 100.01 | 99.70 | 99.93 | met |
| slowest CLKS 10-90 % edge (`whole`, project row) | <= 2.5 ns | 0.19 | 0.26 | 0.17 | met |
| crystal alone, decay error against 2 pi/Q (`xtal`, project row) | within 1 % | -0.006 % | | | met |

The power figure and the split below are from a `signoff sim` run of the whole bench at tt on this circuit
(schematic, with the slicer's EN-low switches, the three-flip-flop sequencer and the start-up detector); the other figures of the table come from an earlier CI run of
the first cut, before the pulse generator and the driver were redrawn, and each CI run's
build/signoff/nagtick/spec/table.md has the current ones. Power at typical beside the error budget's split
(`make budget`, which reads the kit's typical Liberty for the sequencer): the budget expects 13.2 nW (IBIAS
pin 0.5, analog blocks 2.5 as planned, driver 0.07, sequencer 9.0 from the Liberty, output loads 1.06,
start-up off 0.05). The whole bench measures 33.46 nW:
VDD 33.06 nW, VDDL 0.326 nW, IBIAS pin 0.069 nW; of VDD, the core (bias tree and slicer) takes 24.90 nW, the
sequencer 7.72 nW with its output loads, the pulse generator 0.391 nW and the start-up block (off)
0.047 nW. The core's share is the first cut's comparator
and ramp-direction stage (docs/design-notes.md,
notes 7 and 36); signoff/pending says what was tried against it.

Single-block benches (schematic, `signoff sim signoff/nagtick.toml BENCH --corner C`; the enable and
enable_bias lines from such runs of this circuit, EN low from 2.5 T to 4.5 T):

| bench | figure | tt | slow | fast |
|---|---|---|---|---|
| `pg` | gate pulse width Tpulse (0.8-1.2 us) | 0.87-0.91 us | 1.13-1.17 us | 0.29 us (open: the bias tree at ff, 70 C) |
| `pg` | highest gate voltage (<= 1.65 V) | 1.35 V | 1.25 V | 1.45 V |
| `pg` | driver off, leakage into the worse pin with the pins swinging (<= 20 pA) | 0.32 pA | 0.30 pA | 12.3 pA |
| `pg` | pulse generator's power over a frame with its pair | 0.396 nW | 0.260 nW | 3.74 nW |
| `slicer` | edge errors against XA's peaks / valleys, settled amplitude | -1.62 / -1.18 us | | |
| `slicer` | lost and extra edges, settled / from the 100 mV start | 0 / 0 lost, 1 / 1 extra (the single CLKS edge after EN rises with the pins at rest) | | |
| `slicer` | core power (bias tree and slicer) | 16.1 nW | | |
| `startup_amp` | start-up detector's threshold, over VDDL (0.7-0.8895) | 0.799 | 0.757 | 0.807 |
| `startup_amp` | the Pierce's settled amplitude over that threshold (>= 1.1) | 2.40 | 3.48 (extrapolated) | 1.80 |
| `startup_amp` | pins' common mode against VDDL/2 (+-3 mV) | -0.91 mV | -2.13 mV | +2.47 mV |
| `pins` | mean current into the worse pin over four free periods (<= 20 pA) | 0.95 pA | 0.15 pA | 1666 pA (open) |
| `enable` | EN low mid-frame: last output above VDD/2 after EN's fall | 0.67 ns | 1.07 ns | 0.46 ns |
| `enable` | EN low: power mid-frame against EN low from the start (within 10 %) | 11.99 / 11.05 nW | 1.53 / 0.27 nW (open) | 294.7 / 291.3 nW |
| `enable` | EN high again: SU high, CLK32K edges from 2 T to 5 T (3) | 1, 3 | 1, 4 (open) | 1, 7 (open) |
| `enable_bias` | IBIAS at 0 / 2 nA: power against 1 nA (<= 1 / <= 2) | 0.434 / 0.930 | 0.065 / 1.093 | 1.147 (open) / 0.932 |

## Set-up and use

On a fresh machine of this project's kind (the EDA tools, the IHP SG13G2 kit under $PDK_ROOT and the
`signoff` command are part of it):

    make sim     # builds the sequencer's netlist and runs the whole circuit at typical, printing its figures
    make test    # what CI runs (.ci/run): builds from source, runs the tests, runs `signoff run` on every
                 # configuration in signoff/ and prints signoff/pending

`make test` prints signoff's CPU time and the elapsed time of every ngspice run, by bench and corner. A
clean-clone `bash .ci/run` of commit 7c68140 on two cores (taskset, schematic throughout) took 69 min 26 s,
131 min of CPU for signoff, 7 854 s of ngspice runs: the whole bench 3 255 s of it (1 179 / 155 / 1 922 s at
tt / slow / fast), the inject bench's 33 runs 2 028 s, inject_states 512 s, enable 558 s, enable_bias 488 s,
pins 403 s, seqtr 304 s, startup_amp 259 s, the rest under 30 s. The whole bench sets the run time: its 65 periods at trtol=3 take about 104 000 time points at typical and
202 000 at fast (scratch runs of the whole bench, schematic; 15 and 25 min alone on one core) against the
40 000 of the run-time rule (docs/design-notes.md, notes 21, 37, 44 and 45). The mismatch samples run on
the inject bench, which holds one pulse pair two periods after its start.

Other targets: `make budget` (the error budget: energy, timing, noise and power per block),
`make tables` (gm/ID tables and docs/gmid.png), `make seq` (the sequencer's gate and SPICE netlists).

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`). Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason. signoff/pending is the one list of what is not built or not met yet.

## Documents

- docs/design-notes.md: each design failure met, with its cause and fix.
- doc/design_review.rst: the findings of the design reviews of the plan, each with the test or run that shows it.
- docs/gmid.png: gm/ID against current density for sg13_lv_nmos and sg13_lv_pmos (tt, 27 C, ngspice).
