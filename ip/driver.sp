* nagtick_driver: all-NMOS differential driver. GV (valley pulse) pulls XA to VSS and XB to VDDL; GP
* (peak pulse) pulls XA to VDDL and XB to VSS. Each switch is two NMOS in series (W 0.5 um, L 0.13 um):
* on, about 2 x 5 kohm at 0.9 V of overdrive, so Ron * 3 pF is about 30 ns << Tpulse (1 us); off, the
* stack cuts the subthreshold leakage into each pin (the limit is 20 pA a pin at fast, 70 C).
* Ports: XA XB (crystal pins), GV GP (gate pulses, 0 or VDD), VDDL (0.15 V driver supply), VSS.
.subckt nagtick_driver XA XB GV GP VDDL VSS
* XA pull-down (GV)
XMDA1 XA GV DA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDA2 DA GV VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* XB pull-up to VDDL (GV)
XMUB1 VDDL GV UB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUB2 UB GV XB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* XA pull-up to VDDL (GP)
XMUA1 VDDL GP UA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUA2 UA GP XA VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* XB pull-down (GP)
XMDB1 XB GP DB VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDB2 DB GP VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* --- estimated wire loads (schematic only) ---
CW1 XA VSS 1f
CW2 XB VSS 1f
CW3 GV VSS 1f
CW4 GP VSS 1f
.ends nagtick_driver
