* nagtick: 32.768 kHz sub-harmonic pulse-injection crystal oscillator, the top level.
* The leaves (nagtick_core, nagtick_startup, nagtick_pg, nagtick_driver, nagtick_seq) are supplied by the
* configuration (signoff/nagtick.toml [library]); this file only wires them.
*
* Ports (architecture.md): XA XB crystal pins; CLK32K CLK4K rail-to-rail outputs; EN (low: all off, sequencer
* reset); IBIAS (1 nA sunk); VDD (1.08-1.32 V); VDDL (0.135-0.165 V, the driver's pull-up drains only); VSS.
.subckt nagtick XA XB CLK32K CLK4K EN IBIAS VDD VDDL VSS
Xcore XA XB CLKS IB_PG IB_SU IBIAS EN VDD VSS nagtick_core
Xsu XA XB SU IB_SU AMP VDD VDDL VSS nagtick_startup
Xpg FIRE_V FIRE_P GV GP IB_PG VDD VSS nagtick_pg
Xdrv XA XB GV GP VDDL VSS nagtick_driver
Xseq CLKS EN AMP FIRE_V FIRE_P SU CLK32K CLK4K VDD VSS nagtick_seq
.ends nagtick
