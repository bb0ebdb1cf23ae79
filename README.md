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

## Results at typical

Schematic figures (no block is drawn yet), typical corner (tt, 1.2 V, 27 C, VDDL 0.15 V), from
`signoff run signoff/nagtick.toml` (the benches named in the first column); the limits are the
specification's. RESULTS_TABLE

## Set-up and use

On a fresh machine of this project's kind (the EDA tools, the IHP SG13G2 kit under $PDK_ROOT and the
`signoff` command are part of it):

    make sim     # builds the sequencer's netlist and runs the whole circuit at typical, printing its figures
    make test    # what CI runs (.ci/run): builds from source, runs the tests, runs `signoff run` on every
                 # configuration in signoff/ and prints signoff/pending

Other targets: `make budget` (the error budget: energy, timing, noise and power per block),
`make tables` (gm/ID tables and docs/gmid.png), `make seq` (the sequencer's gate and SPICE netlists).

The project needs `signoff`, the sign-off tool of this workplace (`signoff help`). Only a run whose last
line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in
signoff/pending, with its reason. signoff/pending is the one list of what is not built or not met yet.

## Documents

- docs/design-notes.md: each design failure met, with its cause and fix.
- docs/review.md: the findings of the design reviews of the plan, each with the test or run that shows it.
- docs/gmid.png: gm/ID against current density for sg13_lv_nmos and sg13_lv_pmos (tt, 27 C, ngspice).
