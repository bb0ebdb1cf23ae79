* nagtick_slicer: T/4-delay slicer. XA and XB are AC-coupled (MIM) into an NMOS pair (M1, M2) with a PMOS
* mirror load, biased through pseudo-resistors: a comparator whose output VC goes high when XA rises
* above XB (both pins: twice the signal, and the pins' common mode rejected). VC switches the push-pull
* ramp devices MN and MP through DIR, a C-element of VC and not-CLKS, so that a crossing that comes back
* before the edge it started can't reverse the ramp (a short lobe after a valley pulse from a small
* amplitude makes the edge late, not lost). Each ramp device sits on a source device (MNs, MPs) that
* mirrors the bias diodes, so the ramp current is bias-defined, and behind a cascode (MCN, MCP) that keeps
* the ramp node VR at high impedance. XA's rising crossing sends VR down from the top rail; about T/4 later
* it passes the low detector's threshold and CLKS rises (near XA's peak); XA's falling crossing sends VR
* up through the high detector's threshold and CLKS falls (near XA's valley). The two detectors (split
* thresholds, about 0.15 V and VDD - 0.2 V) feed a C-element with a starved keeper, which regenerates;
* three inverters give CLKS. With EN low the bias stops, and switches hold every node that the bias
* tree no longer holds at a rail: VR high, B and Y low, VC high, so that X is high and CLKS low, and no
* gate sits mid-rail (no crowbar: the circuit's idle current is leakage).
*
* Ports
*   XA, XB  crystal pins (AC-coupled only: no DC path into the pins)
*   CLKS    rail-to-rail clock to the sequencer
*   ISL     0.25 nA sunk by the bias tree from the P-side diode stack: the slicer's only reference
*   EN      VDD logic, low = off
*
* Sizing notes (figures from single-block and whole-circuit runs at tt; see docs/design-notes.md):
*   - nA subthreshold: W 1 um, L 1 um conducts 0.25 nA at VGS 0.034 V (NMOS) and VSG 0.15 V (PMOS).
*   - Pseudo-resistors W 1 um, L 0.13 um (about 4e9 ohm at 27 C): a 0.6 ms coupling time constant with
*     the 150 fF MIM, low enough that the pair's gate leakage shifts the bias by microvolts (a 5e11 ohm
*     first cut left a 15 mV offset between the two gates).
*   - Ramp sources: MNs 3 um (3x the diode), MPs 8 um; equal widths gave 9.2 us to the rising CLKS edge
*     against 7.5 us to the falling one (the NMOS source is stronger at these currents).
*   - VR's MIM (1.9 um x 1.9 um, 5.4 fF, about 8 fF with the drains and detector gates) sets the delay:
*     the inject bench reads the pulse centres 0.86 us early at tt with it (2.3 us early with 1.3 um).
*   - The ramp-direction inverter (DIRB -> DIR) is unstarved: it draws about 14 nW of crowbar while VC
*     slews; a starved one lost the clock in the whole bench's third frame (docs/design-notes.md, note 7).
.subckt nagtick_slicer XA XB CLKS ISL EN VDD VSS
* P-side diode stack, fed by ISL: BP is the PMOS current-source line, ISL itself the P cascode line
XMPd BP BP VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPd2 ISL ISL BP VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* local PMOS mirror (1:1) feeding the N-side diode stack: BN is the NMOS source line, BN2 the N cascode line
XMPm BN2 BP VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNd2 BN2 BN2 BN VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMNd BN BN VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* AC coupling: 10 um x 10 um MIM (150 fF) from each pin into the gate of its pair device
XC1 XA G1 cap_cmim w=10u l=10u
XC2 XB G2 cap_cmim w=10u l=10u
* pseudo-resistors from the N cascode line BN2 (about 0.22 V) to each gate
XR1a BN2 BN2 R1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR1b G1 G1 R1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2a BN2 BN2 R2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2b G2 G2 R2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* tail: 2x the BN diode, 0.5 nA
XMT TAIL BN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pair
XM1 D1 G1 TAIL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM2 VC G2 TAIL VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* mirror load: M1's current is pushed into VC
XML1 D1 D1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XML2 VC D1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* ramp direction DIR: a C-element of VC and Z (= not CLKS). DIR goes high (ramp down, towards the
* CLKS rising edge) when VC is high and CLKS low, low (ramp up) when VC is low and CLKS high, and holds
* otherwise: a crossing that comes back before the edge (a short lobe, as after a valley pulse from a
* small amplitude) can't reverse the ramp, so the edge is late but never lost.
XDp1 DP1 VC VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDp2 DIRB Z DP1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDn2 DIRB Z DN1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDn1 DN1 VC VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDip DIR DIRB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDin DIR DIRB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* DIR's keeper, starved at 0.5 nA (2x the diodes) so that VC's slow edge meets little resistance
XDkp DIRB DIR DK1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDkpl DK1 BP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDkn DIRB DIR DK2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDknl DK2 BN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* ramp stage: DIR switches MN and MP fully; each sits on a source device that mirrors the bias diodes, so
* the ramp current is bias-defined in both directions
XMNs NS BN VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN VRN DIR NS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCN VR BN2 VRN VSS sg13_lv_nmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPs PS BP VDD VDD sg13_lv_pmos w=8u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMP VRP DIR PS VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XMCP VR ISL VRP VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* VR's capacitor: MIM 1.9 um x 1.9 um (5.4 fF; about 8 fF with the drains and detector gates). A MOS gate
* here leaks through its oxide whenever VR sits near VDD.
XMC VR VSS cap_cmim w=1.9u l=1.9u
* low detector: minimum NMOS input against a PMOS source limited to 0.5 nA (2x BP), with a series PMOS
* input so that no current flows once VR is near VDD. A is high only while VR is below about 0.15 V.
XDNl A1 BP VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDNp A VR A1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDNn A VR VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* high detector: the mirror image; B is high only while VR is below about VDD - 0.2 V
XDPp B VR VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDPn B VR B1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XDPl B1 BN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* C-element on A and B: X falls when both are high (VR low), rises when both are low (VR high)
XCp1 X1 A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCp2 X B X1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCn2 X B X2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCn1 X2 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* keeper from Y back to X, starved at about 2.5 nA (10x the diodes): the C-element's stack overcomes
* it, and once Y moves it pushes X the same way (regeneration)
XKp X Y K1 VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKpl K1 BP VDD VDD sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XKn X Y K2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XKnl K2 BN VSS VSS sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* S5: X -> Y, starved at about 5 nA (20x the diodes) while X is still slow
XS5p Y X S5P VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS5pl S5P BP VDD VDD sg13_lv_pmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XS5n Y X S5N VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS5nl S5N BN VSS VSS sg13_lv_nmos w=20u l=1u ng=1 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* S6: Y -> Z, minimum inverter (a long-channel one here slowed the regeneration and cost more)
XS6p Z Y VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XS6n Z Y VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* S8: W -> CLKS, sized for edges under 2.5 ns into the sequencer's clock and gate inputs
XS8p CLKS Z VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.27p ad=0.27p ps=2.28u pd=2.28u
XS8n CLKS Z VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* EN low, the off state. A local EN inverter (minimum devices: pA of leakage, no current while EN sits at
* a rail) gives ENB for the NMOS switches.
XEi1 ENB EN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XEi2 ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* VR to VDD: both detectors' inputs high, so A is low through XDNn and the PMOS input XDPp is off.
* L 1 um: off (VGS 0) with EN high, it leaks fA into the ramp node against its nA ramp currents.
XEr VR EN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=2.3u pd=2.3u
* B to VSS: its current source XDPl is off with the bias; with A and B low the C-element holds X high
XEb B ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* Y to VSS: S5 is starved from the bias and can't hold it; Y low gives Z high and CLKS low
XEy Y ENB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* VC to VDD: the pair's tail is off; with Z high the ramp-direction C-element then drives DIRB low and
* DIR high, both at rails (MN on, its source device off). L 1 um, as XEr: VC is the pair's nA output.
XEc VC EN VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=2.3u pd=2.3u
* --- estimated wire loads (schematic only; removed once the core is drawn) ---
CW1 VR VSS 0.5f
CW2 G1 VSS 0.3f
CW3 G2 VSS 0.3f
CW4 X VSS 0.3f
CW5 CLKS VSS 1f
CW6 BP VSS 1f
CW7 BN VSS 1f
.ends nagtick_slicer
