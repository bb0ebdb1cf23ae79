* nagtick_startup: Pierce start-up amplifier of nagtick (IHP SG13G2, sg13_lv devices, cap_cmim)
*
* Ports: XA, XB crystal pins; SU start-up enable (VDD logic, high = on); IB_SU bias input (the core sinks
* 4 nA from it); AMP amplitude flag (VDD logic, to the sequencer); VDD 1.08-1.32 V; VDDL 0.135-0.165 V; VSS.
* AMP: low while SU is low; with SU high it rises once the differential pin amplitude passes the hand-over
* threshold, about 0.8 VDDL on a rising envelope with the crystal (0.799 / 0.757 / 0.807 at tt / slow / fast,
* bench startup_amp, schematic; see the detector below), and stays high until SU falls.
*
* Choice: an amplifier fed from VDD and AC-coupled to the pins, the pins biased to VDDL/2, rather than an
* inverter fed from VDDL. Reasons:
* - gm comes from the bias current, so it holds over the corners. From VDDL an inverter runs on
*   subthreshold leakage at |VGS| = 75 mV: an lv NMOS needs 0.20 V (slow) to 0.035 V (fast) of VGS for the
*   same 10 nA, a spread of more than 100x in gm, and it can take no bias current.
* - the pins' DC is set only by weak elements to a VDDL/2 reference (VCM), never by the amplifier, so the
*   common mode stays at VDDL/2 +- 25 mV at any amplitude and hand-over leaves no step on the slicer's input.
*
* On (SU high): the PMOS MPG (gate GP, fed from XA through CI) drives D; D reaches XB through CO. GP is
* self-biased from D through an anti-parallel pseudo-resistor, the NMOS load is a cascoded mirror of the
* bias (10 nA). Each pin goes to VCM through an NMOS element (MB) whose gate follows its pin by
* k = CK/(CK+CG) = 0.58, about n/2: the element's current is then an odd function of the pin swing
* (2*IF*sinh(dv/2UT)), so it does not rectify and the pins' DC does not move with amplitude. These
* elements and D's swing limit the amplitude (see bench startup_amp for the settled amplitude at each
* corner; the pins' common mode and each pin's mean are printed there too).
* VCM ~ UT*ln(14) from a source follower on VDDL (PTAT, like VDDL/2 at the corners).
* Off (SU low): bias, amplifier, VCM generator and pin elements have no current; CO is cut from D by
* a PMOS switch; the pin elements' far side (VCM) floats at the pins' own common mode, cut from the VCM
* generator by a switch whose far side is parked at VDDL/2 by a PMOS divider. Only gate-tracking caps and
* off devices touch the pins.
*
* Unit devices: PMOS mirror unit w=0.5 l=4 (1 nA of the 4 nA input each, 2 um2 for matching); NMOS unit
* w=0.5 l=2 (long: matching; its low threshold does not matter, see the cascode note); min-L NMOS (l=0.13,
* stacks of w=0.6 for matching) where a high threshold is wanted (replica and pin elements: least leakage
* when off); minimum devices for switches.
.subckt nagtick_startup XA XB SU IB_SU AMP VDD VDDL VSS

* ---- SU complement (SUB = not SU) ----
* minimum devices: only gates load SUB; the NMOS pair is stacked to halve its leakage from VDD when SU is low
XIP SUB SU VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN1 SUB SU NINV VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIN2 NINV SU VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- bias input: IB_SU (4 nA sunk by the core) through MD, four mirror units ----
* MPI passes IB_SU only when on (pin stays at PB = 0.75-1.17 V, above the core's 0.2 V compliance)
XMPI PB SUB IB_SU VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* MPU holds PB at VDD when off: every mirror output then has VSG = 0 (minimum size: its gate leaks from VDD)
XMPU PB SU VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMD1 PB PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2 PB PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD3 PB PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD4 PB PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- NMOS load reference, 2 nA (two units) into a stacked diode pair ----
* NB sets VBN; NCB stacked on it sets the cascode gate VBC, so the load NL sees about NB's VDS (= VBN) and
* the 1:5 ratio holds where VBN is small. At fast VBN is only 27 mV: NCB (a diode) is not saturated while NC
* is, and the load carries 14 nA instead of 10 (gm and current rise with it)
XMB1 VBC PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMB2 VBC PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNCB VBC VBC VBN VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNB VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ---- amplifier ----
* MPS: supply switch, off when SU is low (w=0.3 l=1: drops <1 mV at 10 nA, leaks little with VSG = 0)
XMPS SP SUB VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* MPG: gm device, 10 nA in weak inversion (gm 293 nS at tt, gm/ID 28/V). W/L = 1/4 for headroom: VSG is
* 0.23-0.38 V, so D = GP (self-bias) sits 0.23 V or more below VDD, room for D's swing, which is the pin's
* swing times (1 + C(XB)/CO) ~ 7: at fast, W/L = 2 left 0.17 V, D clipped on VDD and start-up settled
* below 55 mV differential (now ~90 mV). 1 um2 of gate: its tunnelling (0.03-0.3 pA) is what the
* pseudo-resistor below must carry (with 8 um2, D still drifted 20 ms after power-up at slow)
XMPG D GP SP VDD sg13_lv_pmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* NMOS load: five units (10 nA), cascoded by five units on VBC: output conductance ~1 nS at D
XNC1 D VBC NL VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNC2 D VBC NL VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNC3 D VBC NL VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNC4 D VBC NL VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNC5 D VBC NL VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNL1 NL VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNL2 NL VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNL3 NL VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNL4 NL VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNL5 NL VBN VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* self-bias D -> GP: two anti-parallel diode-connected PMOS pairs in series (PRM between them), each half of
* the old single pair's L. At 32.768 kHz D moves several times GP (D is loaded by CO and the pins), so the
* element sees D's and GP's swings in opposite phase; one pair (l=1.5) saw all of it and at fast conducted
* exponentially at the swing's peaks, loading GP: the start-up amplitude then settled near 0.66 VDDL
* (crystal transient at fast, schematic). Two pairs each see half, so at large swing they carry far less,
* while the small-signal resistance is about that of the single pair (half the L, twice the count); the
* crystal then still grows at 0.97 VDDL at fast. Small L: at slow the diodes' exponential law keeps D in
* range for pA of stray current at GP (one pair of l=10 failed at 1 pA)
XPR1 D PRM PRM VDD sg13_lv_pmos w=0.15u l=0.75u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPR2 PRM D D VDD sg13_lv_pmos w=0.15u l=0.75u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPR3 PRM GP GP VDD sg13_lv_pmos w=0.15u l=0.75u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XPR4 GP PRM PRM VDD sg13_lv_pmos w=0.15u l=0.75u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* CI: XA to GP, 13x13 um (0.25 pF): ~95 % of XA reaches GP (GP has ~12 fF). Not bigger: at power-up GP
* rises with VDD and kicks XA through CI, which the pin element takes time to remove. Bottom plate on the pin
XCI GP XA cap_cmim w=13u l=13u
* SD cuts CO from D when off (D then falls to VSS and SD sees VSG < -0.8 V: XB loses no charge through CO)
XSD DC SUB D VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* CO: D to XB, 18x18 um (0.49 pF): passes ~97 % of the output current into XB (~15 fF at D) and keeps D's
* swing to ~7x XB's. A trade: at power-up D's rise to ~0.9 V kicks XB by ~0.12 V through CO, removed by the
* pin element in 2-6 ms; with 13x13 um the kick halved but D clipped on VDD at fast (see MPG)
XCO DC XB cap_cmim w=18u l=18u

* ---- pin-element replica: 4 nA (four units) into NR (VR) with NRR stacked on it (VRR) ----
* NR1-4: 4-stack of w=0.6 min-L devices, the same element as the pin elements BA/BB below (min L: highest
* threshold, VR = 0.19-0.41 V well above its off level ~0, so elements on VR leak under 1 % of their on
* current when off). NRR (W/L 11.5) sets VRR so that the 8-stack GA/GB (W/L 0.29) conducts ~1/40 of 4 nA
XMR1 VRR PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR2 VRR PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR3 VRR PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMR4 VRR PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNRR VRR VRR VR VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XNR1 VR VR NNR1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNR2 NNR1 VR NNR2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNR3 NNR2 VR NNR3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XNR4 NNR3 VR VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* ---- pin bias, XA: MB from XA to VCM, its gate GBA tracking XA ----
* BA1-4: 4-stack of w=0.6 min-L devices (the W/L of one w=0.15 device, 16x its area: sigma(VT) ~7 mV, where
* one minimum device drew 8x its nominal conductance in a mismatch sample): 5-12 nS at VCM; costs ~35 kohm
* of Re Z
XBA1 XA GBA NBA1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XBA2 NBA1 GBA NBA2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XBA3 NBA2 GBA NBA3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XBA4 NBA3 GBA VCM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
* CKA 9.5x9.5 um (135 fF) over CGA 8x8 um (96 fF) + ~3 fF of gate: k = 0.58. With k = 0.64 (CGA 7x7 um)
* the elements rectified: both pins' means sat 3-9 mV below VCM at 0.9-1.0 VDDL (crystal transient with an
* ideal VCM and no clamp, tt and fast, schematic); with k = 0.58 they sit within 1.3 mV of it, and
* k = 0.70 (6x6 um) doubled the error: the effective n of the 4-stack is about 2k = 1.16
XCKA GBA XA cap_cmim w=9.5u l=9.5u
XCGA GBA VSS cap_cmim w=8u l=8u
* GA1-8: DC path VR -> GBA, 8-stack of w=0.3 on VRR: 0.8-4 nS, below w*(CK+CG) = 43 nS at 32.768 kHz, so k
* holds at the oscillation; GBA still follows VR within ~0.3 ms
XGA1 GBA VRR NGA1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGA2 NGA1 VRR NGA2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGA3 NGA2 VRR NGA3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGA4 NGA3 VRR NGA4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGA5 NGA4 VRR NGA5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGA6 NGA5 VRR NGA6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGA7 NGA6 VRR NGA7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGA8 NGA7 VRR VR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* PDA: GBA to VSS when off (minimum: its gate at VDD leaks ~7 pA at tt when off)
XPDA GBA SUB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- pin bias, XB: the same ----
XBB1 XB GBB NBB1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XBB2 NBB1 GBB NBB2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XBB3 NBB2 GBB NBB3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XBB4 NBB3 GBB VCM VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XCKB GBB XB cap_cmim w=9.5u l=9.5u
XCGB GBB VSS cap_cmim w=8u l=8u
XGB1 GBB VRR NGB1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGB2 NGB1 VRR NGB2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGB3 NGB2 VRR NGB3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGB4 NGB3 VRR NGB4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGB5 NGB4 VRR NGB5 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGB6 NGB5 VRR NGB6 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGB7 NGB6 VRR NGB7 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XGB8 NGB7 VRR VR VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XPDB GBB SUB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- no clamp across the pins ----
* An 8-stack NMOS across XA-XB on VR (~6 nS) limited the amplitude here before. Its gate is fixed, so with
* the swings the Pierce gives (XB's 30 % larger than XA's: the amplifier drives XB) it conducted more from
* XA to XB than back and split the pins' means: XA 12 mV low, XB 5 mV high at fast (crystal transient,
* schematic), 17 mV of differential offset that moved the hand-over threshold by 0.1 VDDL. The pin elements
* (odd in each pin's own swing) and D's swing limit the amplitude now: it settles higher (bench startup_amp)

* ---- VCM generator: follower NF (14 units, drain on VDDL) over sink NK (1 unit), one gate VGV ----
* equal current in both at equal VDS (VCM ~ VDDL/2 leaves ~75 mV on each): VCM ~ UT*ln(14), PTAT; with the
* devices' VDS terms 66 / 73 / 83 mV at slow / tt / fast against VDDL/2 = 67.5 / 75 / 82.5 mV (and within
* 25 mV at the crossings of temperature and VDDL). 1 nA (one unit) sets VGV.
* Long units: 1 um2 each, so mismatch moves VCM by a few mV only
XMV VGV PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNV VGV VGV VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* FS, KS: cut the generator's leakage from VDDL when off (minimum: their gates leak from SU when on)
XFS NFD SU VDDL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XNF1 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF2 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF3 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF4 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF5 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF6 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF7 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF8 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF9 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF10 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF11 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF12 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF13 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNF14 NFD VGV VCMG VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNK VCMG VGV NKS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKS NKS SU VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* park: PMOS diodes with wells on their own sources (identical, no body effect) hold VCMG at VDDL/2 when
* off (~10 pA from VDDL at tt); weak against the generator when on
XPT VCMG VCMG VDDL VDDL sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XPB VSS VSS VCMG VCMG sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SM1-2: VCMG to VCM; stacked, so the few mV between parked VCMG and floating VCM leak little
XSM1 VCMG SU NSM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XSM2 NSM SU VCM VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* ---- amplitude detector: AMP high once v(XA)-v(XB) has passed T7-T1 = 0.75 VDDL ----
* Threshold from a matched VDDL divider, not from currents or thresholds: eight identical PMOS diodes with
* their wells on their own sources (no body effect, equal elements), taps T7 = 7/8 and T1 = 1/8 of VDDL.
* Two PMOS pairs, A (XA against T7) and B (T1 against XB), sum their currents into one NMOS mirror: the
* output NO rises when tanh((XA-T7)/2nUT) + tanh((T1-XB)/2nUT) > 0, i.e. near the point where
* XA-XB = T7-T1 whatever the pins' common mode (a common-mode step moves the two terms in opposite ways). It
* does so only near the differential peaks, for a few us a period; NO pulls the latch node AMPB down and the
* latch holds AMP high. About 0.03 VDDL of overdrive is needed to move NO enough in one peak, so AMP rises
* at about 0.78 VDDL with ideal, equal and opposite pin swings (tt, fast, schematic); with the crystal the
* pins' unequal swings and small DC split give 0.76-0.81 (bench startup_amp). SU low resets the latch (AMP
* low, no current).
* XDS: VDDL to the divider only while SU is high (minimum: its gate is at VDD when on)
XDS DT SU VDDL VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XE8 T7 T7 DT DT sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XE7 T6 T6 T7 T7 sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XE6 T5 T5 T6 T6 sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XE5 T4 T4 T5 T5 sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XE4 T3 T3 T4 T4 sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XE3 T2 T2 T3 T3 sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XE2 T1 T1 T2 T2 sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XE1 VSS VSS T1 T1 sg13_lv_pmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* divider elements w=8 l=0.13 (W/L 62): 3 pA / 90 pA / 3.3 nA from VDDL at slow / tt / fast when on. Each
* runs at 17 mV, deep in subthreshold; with w=4 l=0.5 the divider carried 0.4 pA at slow, its taps were
* held by fA and the powered operating point failed at slow (bench startup; a w=1 l=1 divider carried fA)
* CD8-CD1: a matched capacitive ladder beside the divider, 8x8 um (~0.1 pF) each, bottom plates on the lower
* node. The elements run in deep subthreshold at 17 mV each, so the divider alone settles in ~10 us at fast
* but ~1 ms at slow: after SU rose the taps sat near VSS together (T7-T1 about 0) and the comparator's output
* NO reached 0.31 V with the pins at rest (startup_amp, slow, schematic), a false AMP in waiting. The ladder
* divides VDDL's step as XDS closes (and a VDDL ramp) at once, as the divider does at DC; the taps' ~6 fF to
* VSS each moves them together (a common shift, which the comparator rejects). The ladder also holds the taps
* against the input devices' gate capacitance at 32.768 kHz (each tap sees ~0.2 pF)
XCD8 DT T7 cap_cmim w=8u l=8u
XCD7 T7 T6 cap_cmim w=8u l=8u
XCD6 T6 T5 cap_cmim w=8u l=8u
XCD5 T5 T4 cap_cmim w=8u l=8u
XCD4 T4 T3 cap_cmim w=8u l=8u
XCD3 T3 T2 cap_cmim w=8u l=8u
XCD2 T2 T1 cap_cmim w=8u l=8u
XCD1 T1 VSS cap_cmim w=8u l=8u
* tails: two mirror units (2 nA) a pair, off with PB at VDD when SU is low
XTA1 TA PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTA2 TA PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTB1 TB PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XTB2 TB PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* input pairs: w=1 l=1 (matching), wells on VDD: the body effect raises |VT| and with it the tail nodes; with
* wells on the tails, TB sat ~0.1 V above its gates (near VSS) at fast and pair B's devices left saturation
XA1 DQ XA TA VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA2 NO T7 TA VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB1 NO XB TB VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB2 DQ T1 TB VDD sg13_lv_pmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mirror: minimum-L NMOS (highest VT). With long devices (l=2, VT near 0 at ff, 70 C) the diode DQ sat at
* ~22 mV, below 4 UT, so the mirror gained 1.6 and NO never rose at fast
XND DQ DQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XNO NO DQ VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* NOP: NO to VSS when off, so that the latch is not set while the bias starts
XNOP NO SUB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
* latch: S5 (set, minimum L: a l=0.5 device leaked enough at fast to discharge AMPB while PB was still
* starting after SU rose, a false AMP) pulls AMPB down against S6+S7 (2 nA from PB); H1-H2 hold it once AMP
* is high; RS resets it when SU is low (H2 then cuts the hold path); CAB couples AMPB to VDD so that a VDD
* ramp leaves it reset. The latch holds either state at DC: benches start it with .ic or .nodeset
XS5 AMPB NO VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS6 AMPB PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS7 AMPB PB VDD VDD sg13_lv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRS AMPB SU VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XH1 AMPB AMP NH VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XCAB VDD AMPB cap_cmim w=4u l=4u
XH2 NH SU VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIA AMP AMPB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XIB AMP AMPB VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* --- estimated wire loads ---
* MIM bottom plates (Metal5 to substrate, ~0.007 fF/um2) on the pins; routes to the pins, the coupling
* nets and the nets shared by both pins' elements
CWXA XA VSS 8f
CWXB XB VSS 8f
CWGP GP VSS 3f
CWD D VSS 3f
CWDC DC VSS 2f
CWGBA GBA VSS 2f
CWGBB GBB VSS 2f
CWVCM VCM VSS 5f
CWVR VR VSS 5f
CWVRR VRR VSS 5f
CWPB PB VSS 5f
CWSUB SUB VSS 5f
CWVCMG VCMG VSS 3f
.ends nagtick_startup
