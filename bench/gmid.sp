nagtick gm/ID tables: sg13_lv_nmos and sg13_lv_pmos, W 1 um, L 0.13 0.5 1 2 5 um, VGS -0.3..1.2 V at VDS 0.6 and 0.075 V
* Design aid (tables for sizing), not a sign-off figure. Each set holds one L at VDS = 0.6 V and 0.075 V, each
* with two more devices 5 mV below and above, so that bench/gmid_plot.py takes gds from the drain current's
* central difference and gm from the VGS sweep's. Source and bulk at 0; the PMOS see the mirror of the NMOS
* voltages (gate and drains negative). Junctions of a single finger: as = ad = W * 0.34 um, ps = pd = 2 (W + 0.34 um).
* Records gmid_<n|p>_<L>.txt in the run folder: VGS (v(g)) and the drain currents (positive into the drain).
.subckt setn g sl sm sh fl fm fh l=1u
Xsl dsl g 0 0 sg13_lv_nmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vsl sl dsl 0                 $ ammeter
Xsm dsm g 0 0 sg13_lv_nmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vsm sm dsm 0                 $ ammeter
Xsh dsh g 0 0 sg13_lv_nmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vsh sh dsh 0                 $ ammeter
Xfl dfl g 0 0 sg13_lv_nmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vfl fl dfl 0                 $ ammeter
Xfm dfm g 0 0 sg13_lv_nmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vfm fm dfm 0                 $ ammeter
Xfh dfh g 0 0 sg13_lv_nmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vfh fh dfh 0                 $ ammeter
.ends setn
.subckt setp g sl sm sh fl fm fh l=1u
Xsl dsl g 0 0 sg13_lv_pmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vsl sl dsl 0                 $ ammeter
Xsm dsm g 0 0 sg13_lv_pmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vsm sm dsm 0                 $ ammeter
Xsh dsh g 0 0 sg13_lv_pmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vsh sh dsh 0                 $ ammeter
Xfl dfl g 0 0 sg13_lv_pmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vfl fl dfl 0                 $ ammeter
Xfm dfm g 0 0 sg13_lv_pmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vfm fm dfm 0                 $ ammeter
Xfh dfh g 0 0 sg13_lv_pmos w=1u l={l} ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Vfh fh dfh 0                 $ ammeter
.ends setp
Vg g 0 0
Egp gp 0 g 0 -1                  $ PMOS gate: -VGS
Vnsl nsl 0 0.595
Vnsm nsm 0 0.6
Vnsh nsh 0 0.605
Vnfl nfl 0 0.070
Vnfm nfm 0 0.075
Vnfh nfh 0 0.080
Vpsl psl 0 -0.595
Vpsm psm 0 -0.6
Vpsh psh 0 -0.605
Vpfl pfl 0 -0.070
Vpfm pfm 0 -0.075
Vpfh pfh 0 -0.080
Xn0p13 g nsl nsm nsh nfl nfm nfh setn l=0.13u
Xn0p5 g nsl nsm nsh nfl nfm nfh setn l=0.5u
Xn1 g nsl nsm nsh nfl nfm nfh setn l=1u
Xn2 g nsl nsm nsh nfl nfm nfh setn l=2u
Xn5 g nsl nsm nsh nfl nfm nfh setn l=5u
Xp0p13 gp psl psm psh pfl pfm pfh setp l=0.13u
Xp0p5 gp psl psm psh pfl pfm pfh setp l=0.5u
Xp1 gp psl psm psh pfl pfm pfh setp l=1u
Xp2 gp psl psm psh pfl pfm pfh setp l=2u
Xp5 gp psl psm psh pfl pfm pfh setp l=5u
.control
dc Vg -0.3 1.2 0.005
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata gmid_n_0p13.txt v(g) v.xn0p13.vsl#branch v.xn0p13.vsm#branch v.xn0p13.vsh#branch v.xn0p13.vfl#branch v.xn0p13.vfm#branch v.xn0p13.vfh#branch
wrdata gmid_n_0p5.txt v(g) v.xn0p5.vsl#branch v.xn0p5.vsm#branch v.xn0p5.vsh#branch v.xn0p5.vfl#branch v.xn0p5.vfm#branch v.xn0p5.vfh#branch
wrdata gmid_n_1.txt v(g) v.xn1.vsl#branch v.xn1.vsm#branch v.xn1.vsh#branch v.xn1.vfl#branch v.xn1.vfm#branch v.xn1.vfh#branch
wrdata gmid_n_2.txt v(g) v.xn2.vsl#branch v.xn2.vsm#branch v.xn2.vsh#branch v.xn2.vfl#branch v.xn2.vfm#branch v.xn2.vfh#branch
wrdata gmid_n_5.txt v(g) v.xn5.vsl#branch v.xn5.vsm#branch v.xn5.vsh#branch v.xn5.vfl#branch v.xn5.vfm#branch v.xn5.vfh#branch
wrdata gmid_p_0p13.txt v(g) v.xp0p13.vsl#branch v.xp0p13.vsm#branch v.xp0p13.vsh#branch v.xp0p13.vfl#branch v.xp0p13.vfm#branch v.xp0p13.vfh#branch
wrdata gmid_p_0p5.txt v(g) v.xp0p5.vsl#branch v.xp0p5.vsm#branch v.xp0p5.vsh#branch v.xp0p5.vfl#branch v.xp0p5.vfm#branch v.xp0p5.vfh#branch
wrdata gmid_p_1.txt v(g) v.xp1.vsl#branch v.xp1.vsm#branch v.xp1.vsh#branch v.xp1.vfl#branch v.xp1.vfm#branch v.xp1.vfh#branch
wrdata gmid_p_2.txt v(g) v.xp2.vsl#branch v.xp2.vsm#branch v.xp2.vsh#branch v.xp2.vfl#branch v.xp2.vfm#branch v.xp2.vfh#branch
wrdata gmid_p_5.txt v(g) v.xp5.vsl#branch v.xp5.vsm#branch v.xp5.vsh#branch v.xp5.vfl#branch v.xp5.vfm#branch v.xp5.vfh#branch
.endc
.end
