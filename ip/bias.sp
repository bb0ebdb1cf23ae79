* nagtick_bias: series-parallel current-mirror tree from the 1 nA IBIAS pin (Arnaud, Fiorelli,
* Galup-Montoro, "Nanowatt, sub-nS OTAs, with sub-10-mV input offset, using series-parallel current
* mirrors", JSSC 2006). One unit NMOS (W 1 um, L 2 um) is the cell of every ratio: n units in series
* give 1/n of the input, n in parallel n times it, so all outputs match by construction.
*
* Ports
*   IBIAS  1 nA sunk into the diode unit (about 0.1 V at typical: the pin costs V*I of about 0.1 nW)
*   ISL    slicer reference: 0.25 nA sunk from the slicer's P-side diode stack (4 units in series)
*   IB_PG  pulse-generator ramp sink: 5 nA (5 units in parallel); conducts only while the PG connects a
*          ramp node to it, so it costs nothing between pulses
*   IB_SU  start-up bias sink: 4 nA (4 units in parallel); conducts only while the start-up block's
*          diode is switched in (SU high)
*   EN     VDD logic; low pulls the mirror gate line to VSS: every output stops, IBIAS is shunted
*
.subckt nagtick_bias IBIAS ISL IB_PG IB_SU EN VDD VSS
* EN inverter: minimum devices, its leakage is pA
XMI1 ENB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMI2 ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* EN low: gate line to VSS (W 0.3 um, L 0.13 um: on resistance << the line's nA impedance)
XMEN IBIAS ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* input diode: one unit; IBIAS feeds its drain, its gate and drain are the line IBIAS
XMB0 IBIAS IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ISL: four units in series = 1/4 of IBIAS (0.25 nA), the slicer's whole reference
XMS1 ISL IBIAS s1 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 s1 IBIAS s2 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 s2 IBIAS s3 VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 s3 IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* IB_PG: five units in parallel = 5 nA, sets Tpulse with the PG's ramp capacitance
XMG1 IB_PG IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2 IB_PG IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3 IB_PG IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG4 IB_PG IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG5 IB_PG IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* IB_SU: four units in parallel = 4 nA for the start-up amplifier
XMU1 IB_SU IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 IB_SU IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3 IB_SU IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4 IB_SU IBIAS VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- estimated wire loads (schematic only; removed once the core is drawn) ---
CW1 IBIAS VSS 2f
CW2 ISL VSS 1f
CW3 IB_PG VSS 1f
CW4 IB_SU VSS 1f
.ends nagtick_bias
