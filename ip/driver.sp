* nagtick_driver: all-NMOS differential driver. GV (valley pulse) pulls XA to VSS and XB to VDDL; GP
* (peak pulse) pulls XA to VDDL and XB to VSS. Every switch is a stack of minimum NMOS (W 0.15 um,
* L 0.13 um: the shortest channel has the highest threshold in this kit and leaks least; L 0.2 um leaked
* 3.5 times more at fast).
*
* Sized by off-leakage, not by on-resistance. On, each minimum device is about 3 kohm (tt) to 4 kohm
* (slow) with its gate at VDD, so a stack of five is 15-20 kohm and Ron * 3 pF is 45-60 ns << Tpulse
* (0.8 us at least). Off, at fast (70 C) with the pins swinging 0..VDDL, a single minimum device leaks
* 135 pA at VDS = 165 mV and a stack of N about 135/N pA. The pull-down (gate at VSS, source at VSS)
* leaks whenever its pin is above VSS; the pull-up's source is its pin, so its gate sits below its source
* by the pin voltage and it leaks about a third as much. Pull-downs of five and pull-ups of three
* (one-frame averages, pins swinging at the settled amplitude at fast, a scratch run of the stacks alone):
* 20 pA out of the pin through the pull-down, 9 pA in through the pull-up. bench/pg.sp at fast, driver
* off over a free frame: 12.3 pA net out of XA and 5.4 pA out of XB (the first cut's stacks of two
* W 0.5 um devices: 41 and 26 pA); the pins settle within 5 % of VDDL in 35-44 ns of a gate edge.
* No bootstrap (ip/pg.sp): the switches are at the minimum width already, and a lifted gate changes
* neither their off-leakage nor their width.
*
* Ports: XA XB (crystal pins), GV GP (gate pulses, 0 or VDD), VDDL (0.15 V driver supply), VSS.
.subckt nagtick_driver XA XB GV GP VDDL VSS
* XA pull-down (GV)
XDA XA GV VSS VSS nagtick_driver_sw5
* XB pull-up to VDDL (GV)
XUB VDDL GV XB VSS nagtick_driver_sw3
* XA pull-up to VDDL (GP)
XUA VDDL GP XA VSS nagtick_driver_sw3
* XB pull-down (GP)
XDB XB GP VSS VSS nagtick_driver_sw5
* --- estimated wire loads (schematic only) ---
CW1 XA VSS 1f
CW2 XB VSS 1f
CW3 GV VSS 1f
CW4 GP VSS 1f
.ends nagtick_driver

* a switch of five minimum NMOS in series (pull-down: A the pin, B VSS)
.subckt nagtick_driver_sw5 A G B VSS
XM1 A G n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2 n1 G n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM3 n2 G n3 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM4 n3 G n4 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM5 n4 G B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends nagtick_driver_sw5

* a switch of three minimum NMOS in series (pull-up: A VDDL, B the pin)
.subckt nagtick_driver_sw3 A G B VSS
XM1 A G n1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM2 n1 G n2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XM3 n2 G B VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
.ends nagtick_driver_sw3
