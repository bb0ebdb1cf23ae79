* nagtick_pg: pulse generator, one ~1 us one-shot per rising FIRE edge, for the valley (FIRE_V -> GV)
* and the peak (FIRE_P -> GP) pulse. G rises with FIRE (two logic delays) and falls Tpulse later.
*
* Each channel (nagtick_pg_shot):
* - While FIRE is low the ramp node D and the detector node E sit at VDD, F, VR and VC at VSS.
* - FIRE high: two minimum MIMs driven by the delayed FIRE (FD) lift the steering reference VR to
*   0.49 V and the cascode gate VC to 0.34-0.36 V (tt, slow); each lands on an NMOS gate capacitor,
*   whose inversion charge clamps it near that device's threshold at every corner and supply.
* - The IB_PG sink discharges D through Mcut, the diode-connected Ma, the switch Msw and the cascode Mc:
*   D falls at I/C_D. When D reaches VR the tail current steers from Ma to Mb (a differential pair on
*   the tail T) and discharges E. Tpulse = C_D (VDD - VR) / I_PG + the steering time.
* - E falls; the PMOS Mq charges the dynamic node F, and Mfb pulls E to VSS (regeneration). The only
*   slow stretches are E's first few hundred mV below VDD (into Mq's gate, whose drain F has no pull-
*   down then) and F's first 0.2 V (into NMOS gates still below threshold): no crowbar through a slowly
*   ramped unstarved gate.
* - G = NOR(FB, F2), F2 a buffered copy of F, so G's own edges do not couple onto the dynamic node F.
* - The cascode Mc holds the sink's drain IB_PG at 0.12-0.19 V (slow to fast) instead of letting the
*   ramp pull it up to VDD - VGS (0.75 V in the first cut): the kick on the shared IBIAS line falls from
*   35 to 8 mV at tt (bench/pg.sp, with the tree's whole line load).
* Between pulses only minimum gates sit at VDD or VSS with their channel on (about 1 pA of tunnelling
* each at tt); the devices that are off with VDD across them are PMOS of L 0.3 um or stacks of two
* minimum NMOS (a minimum device leaks 2-3.5 pA at tt and 0.3-0.4 nA at fast; L 0.3 um PMOS and NMOS
* pairs a third of it; a longer NMOS leaks more in this kit). MIM, not MOS, for the ramp capacitor.
*
* No bootstrap. Its gain would be a lower on-resistance of the driver's switches, to make them narrower;
* they are minimum width already, their stack length is set by off-leakage (which a lifted gate does not
* change: the gates sit at VSS between pulses), and the pins settle within 5 % of VDDL in 35-44 ns of a
* gate edge against Tpulse >= 0.8 us (bench/pg.sp at tt, slow, fast). Its cost: a lift of 0.3 V onto
* the 5 fF gate load takes a boost capacitor of about 2 fF charged each pulse, about 5 fC a pulse with
* its drive (estimate, not simulated), 0.05 nW against this block's 0.40 nW at tt.
*
* Ports: FIRE_V FIRE_P (from the sequencer), GV GP (to the driver's gates), IB_PG (sink from the bias
* tree), VDD VSS.
.subckt nagtick_pg FIRE_V FIRE_P GV GP IB_PG VDD VSS
Xv FIRE_V GV IB_PG VDD VSS nagtick_pg_shot
Xp FIRE_P GP IB_PG VDD VSS nagtick_pg_shot
.ends nagtick_pg

.subckt nagtick_pg_shot FIRE G IB VDD VSS
* input inverters FIRE -> FB -> FD (minimum: their gates load the standard cell and sit at VDD between
* pulses; FD drives the dividers two gate delays after FIRE, once the resets on FB are off). The NMOS
* that is off between pulses with VDD across it is a stack of two, the PMOS that is off is L 0.3 um.
XI1p FB FIRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI1n FB FIRE I1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI1n2 I1 FIRE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2p FD FB VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2n FD FB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* steering reference VR: a minimum MIM onto an NMOS gate (W 1 um, L 0.3 um), whose inversion charge
* clamps VR near 0.49 V at tt and slow. A MIM divider (0.45 VDD) gave Tpulse 0.93-0.99 us at tt and
* 1.34-1.40 us at slow (ratio 1.4: the sink gives less current at slow); the clamp, which does not
* follow VDD, brought it to 1.3 (bench/pg.sp runs of earlier cuts). Reset to VSS while FIRE is low.
XC1 FD VR cap_cmim w=1.14u l=1.14u
XC2 VSS VR VSS VSS sg13_lv_nmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr VR FB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* cascode gate VC: a minimum MIM onto a 1 um x 1 um NMOS gate, whose inversion charge clamps VC at
* 0.32-0.40 V over the corners (a MIM divider follows VDD: at 0.45 VDD IB_PG fell to 0.02 V at slow,
* the sink left saturation and Tpulse read 3.8 us)
XC3 FD VC cap_cmim w=1.14u l=1.14u
XMcap VSS VC VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMr2 VC FB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* ramp node D: precharged to VDD while FIRE is low; MIM ramp capacitor 2.3 um x 2.3 um (8.3 fF; with
* Ma's gate and the wiring about 9 fF): Tpulse 0.87-0.91 us at tt (the sink gives 6-7 nA there with
* IB_PG at 0.17 V and the line kicked) and 1.13-1.17 us at slow (5 nA, cap +10 %)
XMpre D FIRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCD D VSS cap_cmim w=2.3u l=2.3u
* steering pair on the tail T (L 0.5 um: VGS at 2.5 nA 0.1-0.15 V below the cascode's, so the cascode
* stays saturated when the tail sits at VR - VGS)
XMa DA D T VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Mcut (gate FN, low once the pulse has ended) stops D at about VR: without it D ran on to VSS through
* Ma, Mb and Mfb, and its recharge took 5 fC more a pulse
XMcut D FN DA VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMb E VR T VSS sg13_lv_nmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Msw opens the path to the sink between pulses (with Mc, a stack of two off devices)
XMsw T FD T2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* cascode: IB_PG at VC - VGS(5 nA); narrow (W 0.5 um) so that its gate couples little onto IB_PG
XMc T2 VC IB VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* E: precharged to VDD while FIRE is low, discharged by Mb once the ramp has reached VR
XMpe E FIRE VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* dynamic detector: Mq charges F once E falls below VDD - |Vtp|; F is reset while FIRE is low; Mfb
* (two in series: off between pulses with VDD across) pulls E to VSS as F rises (regeneration: E and F
* switch in nanoseconds)
XMq F E VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfr F FB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfb E F FB1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMfb2 FB1 F VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* F buffered twice (F -> FN -> F2): F's only loads are Mfb and FN's inverter, whose output does not move
* when G rises (a NOR input on F itself let G's rising edge lift F by 65 mV at fast and fire at once)
XB1p FN F VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB1n FN F B1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB1n2 B1 F VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB2p F2 FN VDD VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XB2n F2 FN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* output NOR(FB, F2): G = FIRE and not F; minimum devices (the series PMOS on FB L 0.3 um, off between
* pulses) drive the driver's gates (about 5 fF with wiring) in well under 1 ns; W 0.3 um PMOS here
* cost 7 pA more of idle current per channel
XN1p H F2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2p G FB H VDD sg13_lv_pmos w=0.15u l=0.3u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN1n G FB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XN2n G F2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* --- estimated wire loads (schematic only) ---
CW1 D VSS 0.5f
CW2 G VSS 2f
CW3 IB VSS 1f
CW4 VR VSS 0.3f
CW5 E VSS 0.3f
.ends nagtick_pg_shot
