* jitter: slicer edge jitter, an estimate from .noise (ngspice deck)
*
* ngspice has no periodic noise analysis and its devices are silent in transient, so the slicer's edge
* jitter is estimated as the specification defines it: the noise at the comparator node VC (the first
* high-gain node, where the crossing is decided) referred to the input, integrated from 1 Hz to 1 MHz,
* divided by XA's slope at its crossing. The core (bias tree and slicer) sits at its operating point with
* both pins at the common mode VDDL/2 and their 2 pF pads; the input source Vin moves XA up and XB down
* (a differential signal, as the crystal gives), so the input-referred figure is per volt on XA and the
* slope is XA's: w * A / 2 with A the settled differential amplitude of the corner's VDDL
* (0.8895 VDDL, model/budget.py). Printed: vn_in_mv (rms), slope_mv_us, edge_jitter_ns.
.param vcm={vddl/2}
.param amp={0.8895*vddl}
.param slope={2*3.141592653589793*32768*amp/2}

Xc XA XB CLKS IBPG IBSU IBIAS EN VDD 0 nagtick_core
Vdd VDD 0 {vdd}
Ib 0 ibs 1n
Rib ibs IBIAS 10g
Ven ens 0 {vdd}
Ren ens EN 10k
* differential input around the common mode, through 1 kohm each, with the pads
Vcm cm 0 {vcm}
Vin xas cm dc 0 ac 1
Exb xbs cm cm xas 1
Ra xas XA 1k
Rb xbs XB 1k
Cpa XA 0 2p
Cpb XB 0 2p
Cl CLKS 0 5f
* the slope as a node voltage (V/s), read back in the control block at the corner's VDDL
Vsl slp 0 {slope}
Rsl slp 0 1g

.control
op
let sl = v(slp)
set slv = "$&sl"
noise v(xc.xsl.vc) Vin dec 20 1 1e6
setplot noise2
let vn = inoise_total
let sl = $slv
let jit = vn / sl
let vn_mv = vn * 1e3
let sl_mv_us = sl * 1e-3
let jit_ns = jit * 1e9
* a missing output node gives zero noise in ngspice, not an error: then no figure is printed, and the row fails
if vn > 0
  echo "vn_in_mv = $&vn_mv"
  echo "slope_mv_us = $&sl_mv_us"
  echo "edge_jitter_ns = $&jit_ns"
else
  echo "jitter: no noise at the output node"
end
.endc
.end
