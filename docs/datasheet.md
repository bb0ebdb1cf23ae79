# nagtick datasheet (first cut, schematic)

32.768 kHz crystal-oscillator hard IP, IHP SG13G2, sub-harmonic pulse injection: two pulses every eight
crystal periods (valley, then peak) from a 0.15 V driver supply; a Pierce amplifier starts the crystal.
Every figure here is **schematic** (no block is drawn or extracted yet) and comes from the `make test` run
of `signoff run signoff/nagtick.toml` at the commit that wrote this page, unless a line names another run.
Figures marked "open" miss the specification or are not measured yet; signoff/pending gives the reasons.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| XA, XB | analog io | 0 to VDDL; common mode VDDL/2 | crystal (32.768 kHz, Rs 36 kohm, Q 70 000, C0 1 pF); 2 pF pad each |
| CLK32K | output | 0 / VDD | crystal clock, rising near XA's peaks, 20 fF load |
| CLK4K | output | 0 / VDD | CLK32K / 8, 50 % duty, 20 fF load |
| EN | input | VDD logic | low: all blocks off, sequencer reset into start-up mode, outputs low |
| IBIAS | input | 1 nA sunk | reference current, about 0.07 V at the pin at typical |
| VDD | supply | 1.08-1.32 V | core, logic, outputs |
| VDDL | supply | 0.135-0.165 V | driver pull-ups only; sets the crystal amplitude (about 0.89 VDDL settled) |
| VSS | ground | | |

Interface requirements: EN must be low while VDD ramps (the sequencer's flip-flops power up in any state);
a lost clock (VDDL collapsed, a shock) is not restarted by the IP: the SoC restarts it by taking EN low and
high again.

## Operating conditions

Corners of the specification: tt (1.2 V, 27 C, VDDL 0.15 V), slow (ss, 1.08 V, 0 C, VDDL 0.135 V, resistors
and capacitors at their worst case), fast (ff, 1.32 V, 70 C, VDDL 0.165 V, best case).

## Characteristics

| parameter | condition | tt | slow | fast | limit | status |
|---|---|---|---|---|---|---|
| energy rise per 8-period interval, smallest of 8 | whole circuit, 100 mV start | 1087 ppm | -718 ppm | 3438 ppm | > 0 | open at slow, fast |
| clock slips over 64 periods | whole circuit | 0 | 71 | 101 | 0 | open at slow, fast |
| intervals without one valley then one peak pulse | whole circuit | 0 | 7 | 8 | 0 | open at slow, fast |
| power into VDD, VDDL, IBIAS | whole circuit, start-up off | 39.7 nW | | | 10 nW | open |
| start-up negative resistance Re Z | XA-XB, C0 and pads; IB_SU an ideal 4 nA sink (startup bench) | -299 kohm | -330 kohm | -370 kohm | <= -180 kohm | met |
| pins' common mode in start-up | start-up bench | 72.6 mV | 65.9 mV | 82.5 mV | VDDL/2 +- 25 mV | met |
| start-up amplifier current | SU high; IB_SU an ideal 4 nA sink (startup bench). The core's IB_SU sink runs above 4 nA (signoff/pending, ib_su), so in the top level the block draws more; that current is not measured | 21.8 nA | 21.5 nA | 26.0 nA | | |
| start-up amplifier off: leakage into each pin | pins at VDDL/2 | 0.12 pA | 0.03 pA | 0.26 pA | 5 pA (plan) | met |
| start-up amplifier off: supply power | | 20 pW | 1.7 pW | 652 pW | 0.05 nW at tt (plan) | met at tt |
| injection centre to extremum, worse pulse | inject, settled amplitude | 0.86 us | 3.5 us | no value | 2.5 us (extracted) | open |
| pulse centre error, largest | whole circuit, 100 mV start, 8 pairs | 2.60 us | 4.66 us | 7.93 us | 2.5 us (project row) | open |
| gate pulse width | inject | 1.06 us | 1.17 us | no value | 0.8-1.2 us | met at tt, slow |
| slicer edge jitter (estimate from .noise) | input-referred, 1 Hz-1 MHz | 103 ns | 98 ns | 2667 ns | 250 ns (extracted) | open |
| CLKS 10-90 % edge, slowest | whole circuit | 0.19 ns | 0.26 ns | 0.17 ns | 2.5 ns | met |

At fast (70 C) the standard cells leak: the sequencer's own bench (`seqtr`) drew 147 nW there, and the
whole bench 457 nW (with extra CLKS edges).

The jitter is an estimate: ngspice has no periodic noise analysis and its devices are silent in
transient, so it is the comparator node's noise from .noise, referred to the input and divided by XA's
slope at its crossing.

## Plots

- docs/whole_tt.png: the whole circuit at typical from the 100 mV start (made by `make plots` from the
  `make test` run's whole bench: bench/plot_whole.py).
- docs/gmid.png: gm/ID tables of sg13_lv_nmos and sg13_lv_pmos (made by `make tables`).

## Not characterised yet

Model records (start-up time from rest, Allan deviation), the sequencer's RTL bench, reset test and flow,
the drawn core and its extracted rows, mismatch, the EN-low and no-bias runs, the pin leakage at fast, the
hand-over transient: all listed in signoff/pending.
