* nagtick bench crystal: 32.768 kHz, Rs 36 kohm, Q 70 000, C0 1 pF, 2 pF pad from each pin to ground.
* Ideal elements: this is the bench's crystal, not part of the IP. Values from model/budget.py.
* Motional current: i(Ls) flows from m1 to m2 (XA side to XB side); v(Cs) = v(m2) - v(XB).
.subckt xtal XA XB
Rs  XA m1  36k                 $ motional resistance
Ls  m1 m2  12239.69899         $ Ls = Q Rs / ws = 70000 * 36k / (2 pi 32768) H
Cs  m2 XB  1.927390242e-15     $ Cs = 1 / (ws^2 Ls) F
C0  XA XB  1p                  $ shunt capacitance across the crystal
Cpa XA 0   2p                  $ pad capacitance, pin XA to ground
Cpb XB 0   2p                  $ pad capacitance, pin XB to ground
* Every deck that holds the standard cells runs with .option rshunt=1e13 (a floor conductance from every
* node to ground, which the cells' stacked nodes need). On m1 and m2, which swing about +-100 V, those
* 1e13 ohm would take 0.5 nW, 17 times the crystal's own loss; these two resistors cancel them exactly.
* A deck that includes this fixture must therefore set rshunt=1e13 (bench/xtal_decay.sp shows the decay).
Rnm1 m1 0  -1e13               $ cancels rshunt on m1
Rnm2 m2 0  -1e13               $ cancels rshunt on m2
.ends xtal
