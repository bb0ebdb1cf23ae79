* nagtick_pg: pulse generator, one ~1 us one-shot per rising FIRE edge, for the valley (FIRE_V -> GV)
* and the peak (FIRE_P -> GP) pulse. Each channel: while FIRE is low a PMOS precharges the ramp node D
* to VDD; FIRE high connects D to the bias tree's IB_PG sink (5 nA, the same series-parallel reference as
* the slicer's I_SL), so D falls at I/C. Two inverters detect D's fall; the second one's output F closes
* the NAND that makes the pulse, and the first one's output E pulls D to VSS (positive feedback), so the
* detector's input sweeps its window in nanoseconds, not microseconds. The output is
* G = FIRE AND F: it rises with FIRE (a logic edge) and falls Tpulse = C_D (VDD - Vtrip) / I_PG later.
* No bias flows between pulses: IB_PG conducts only while a FIRE input is high and D is above VSS.
*
* The gate drive is VDD (1.08 V at least), which leaves the driver's pull-up NMOS 0.9 V of overdrive
* above VDDL: no bootstrap is built (see signoff/pending).
*
* Ports: FIRE_V FIRE_P (from the sequencer), GV GP (to the driver's gates), IB_PG (sink from the bias
* tree), VDD VSS.
.subckt nagtick_pg FIRE_V FIRE_P GV GP IB_PG VDD VSS
Xv FIRE_V GV IB_PG VDD VSS nagtick_pg_shot
Xp FIRE_P GP IB_PG VDD VSS nagtick_pg_shot
.ends nagtick_pg

.subckt nagtick_pg_shot FIRE G IB VDD VSS
* precharge D to VDD while FIRE is low (minimum PMOS: D is a few fF)
XMpre D FIRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* connect D to the IB_PG sink while FIRE is high
XMsw D FIRE IB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ramp capacitor: MIM 3.5 um x 3.5 um (18 fF; with the detector gate and wiring about 22 fF: Tpulse near
* 1 us at 5 nA). A MOS gate here leaked 1.3 nA through its oxide with D precharged to VDD.
XMC D VSS cap_cmim w=3.5u l=3.5u
* first detector inverter: L 2 um limits its crowbar to about 0.27 uA while D is slow; L 8 um drew less
* crowbar but its 1.2 um2 gate, held at VDD between pulses, leaked 1.2 nA through the oxide
XI1p E D VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI1n E D VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* positive feedback: once E rises, D is pulled to VSS (the sink and this path both discharge it); the
* series device opens the path when FIRE falls, or the precharge PMOS would fight it (a first cut without
* it latched at mid-rail and drew 92 uA)
XMfb D E FB VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfb2 FB FIRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* second inverter: E -> F
XI2p F E VDD VDD sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2n F E VSS VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* NAND(FIRE, F) -> H, then the output inverter H -> G (drives the driver's two gates, about 2 fF)
XN1p H FIRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2p H F VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1n H FIRE N1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XN2n N1 F VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XOp G H VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XOn G H VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* --- estimated wire loads (schematic only) ---
CW1 D VSS 0.5f
CW2 G VSS 2f
CW3 IB VSS 1f
.ends nagtick_pg_shot
