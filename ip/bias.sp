* nagtick_bias: series-parallel current-mirror tree from the 1 nA IBIAS pin (Arnaud, Fiorelli,
* Galup-Montoro, "Nanowatt, sub-nS OTAs, with sub-10-mV input offset, using series-parallel current
* mirrors", JSSC 2006). One unit NMOS (W 1 um, L 2 um) is the cell of every ratio: n units in series
* give 1/n of the input, n in parallel n times it, so all outputs match by construction.
*
* The unit is the kit's thick-oxide NMOS (sg13_hv_nmos), not the core device. A diode's VDS is its VGS, and
* an output copies the diode only if both are saturated (VDS above about 4 UT, 0.1 V). At 1 nA the core
* NMOS unit (W 1 um, L 2 um) sits at VGS 69 / 147 / 11 mV at tt / slow / fast: at ff, 70 C its diode is in
* triode and five units at VDS 0.15 V carry 3.7x the input (1.14x at tt); W 0.15 um, L 20 um still gives
* 1.5x at fast (VGS 37 mV). The thick-oxide unit sits at VGS 0.43 / 0.51 / 0.32 V and five units at
* VDS 0.15 V carry 0.977 / 0.970 / 0.984x the input (scratch operating points of the unit at the three
* corners, schematic). Its cost: the IBIAS pin at 0.43 V draws 0.43 nW at tt instead of 0.07 nW, and each
* output needs about 0.1 V of compliance (0.94x at 0.08 V, 0.98x at 0.14 V).
*
* Ports
*   IBIAS  1 nA sunk into the diode unit (0.43 V at typical, 0.32-0.51 V over the corners: the pin costs
*          V*I of about 0.43 nW at typical)
*   ISL    slicer reference: 2/7 nA sunk from the slicer's P-side diode stack (2 stacks of 7 in series)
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
* EN low: gate line to VSS. Thick-oxide too (W 0.3 um, L 0.45 um, the kit's shortest): a core NMOS here
* (W 0.3 um, L 0.13 um) leaked 0.2 nA of the 1 nA at ff, 70 C, with the line at 0.31 V, and every output
* read 0.82x its ratio (scratch operating point of the tree at fast)
XMEN IBIAS ENB VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
* input diode: one unit; IBIAS feeds its drain, its gate and drain are the line IBIAS
XMB0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ISL: two stacks of seven units in series, in parallel = 2/7 of IBIAS (0.286 nA), the slicer's whole
* reference. The slicer is tuned at tt to the 0.287 nA that the core-device tree gave there (four units in
* series at its 1.14x); with this tree four units gave 0.239 nA and the whole bench at tt lost its clock
* after the second frame, with the slicer's ramp capacitor scaled by 0.83 too (whole bench, schematic)
XMS1 ISL IBIAS s1 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 s1 IBIAS s2 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3 s2 IBIAS s3 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS4 s3 IBIAS s4 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS5 s4 IBIAS s5 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS6 s5 IBIAS s6 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS7 s6 IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT1 ISL IBIAS t1 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT2 t1 IBIAS t2 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT3 t2 IBIAS t3 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT4 t3 IBIAS t4 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT5 t4 IBIAS t5 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT6 t5 IBIAS t6 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMT7 t6 IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* IB_PG: five units in parallel = 5 nA, sets Tpulse with the PG's ramp capacitance
XMG1 IB_PG IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG2 IB_PG IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG3 IB_PG IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG4 IB_PG IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMG5 IB_PG IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* IB_SU: four units in parallel = 4 nA for the start-up amplifier
XMU1 IB_SU IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU2 IB_SU IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU3 IB_SU IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMU4 IB_SU IBIAS VSS VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* --- estimated wire loads (schematic only; removed once the core is drawn) ---
CW1 IBIAS VSS 2f
CW2 ISL VSS 1f
CW3 IB_PG VSS 1f
CW4 IB_SU VSS 1f
.ends nagtick_bias
