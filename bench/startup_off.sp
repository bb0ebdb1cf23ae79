nagtick_startup bench, start-up off: pin leakage, supply power and pin loading with SU low
* Figures (one line each, "name = number"):
*   leak_xa_pa, leak_xb_pa   |DC current| into each pin, pins held at VDDL/2
*   off_power_pw  VDD*I(VDD) + VDDL*I(VDDL)
*   gxa_off_ns, cxa_off_ff   conductance and capacitance of XA to ground at 32.768 kHz (XB held)
*   gxb_off_ns, cxb_off_ff   the same for XB (XA held): what the block adds to the crystal's load
*                 in injection mode (a conductance G to ground adds about G/(w*2 pF)^2/4 to its 36 kohm)
*   amp_off_v     AMP with SU low (the detector's defined low output; the 1 pS solve)
* The models, corner, temperature, .param vdd and vddl and the cell come from signoff.

Xoff xa xb su ibsu amp vdd vddl 0 nagtick_startup
Vdd vdd 0 dc {vdd}
Vddl vddl 0 dc {vddl}
* SU low through 10 kohm
Rsu su 0 10k
* IB_SU: the core sinks 4 nA through an NMOS mirror output (long devices); with nothing to draw from when
* the block is off, it falls to VSS
Iref 0 nref 4n
XKR nref nref 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XKS ibsu nref 0 0 sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* the pins held at the common mode by ideal sources (the driver's average in injection)
Vxa xa 0 dc {vddl/2} ac 1
Vxb xb 0 dc {vddl/2} ac 0

* Convergence aid. The off block's inner nodes are held by fA of leakage only (GP through the pseudo-
* resistor, the node under CO by a reverse junction): without an aid the operating point fails in corners
* and mismatch samples. Every node gets gsh to ground (gshunt), and abstol is 1 fA (the default 1 pA would
* accept any voltage on such nodes). The aid's own currents are linear in gsh (its nodes are driven), so
* the DC figures are solved afresh at 2 pS and at 1 pS and extrapolated to zero: 2*F(1 pS) - F(2 pS).
* (At tt the aid adds ~26 pW at 1 pS to a true ~20 pW.) The AC figures are read at 1 pS: 0.001 nS.
.param gsh=2e-12
.option gshunt={gsh} abstol=1e-15

.control
* no transient fallback for an operating point that fails: such a run must stop with an error
optran 1 1 1 0 0 0
save v(vdd) v(vddl) i(vdd) i(vddl) i(vxa) i(vxb) v(amp)
op
let ia2 = i(vxa)
let ib2 = i(vxb)
let p2 = -(v(vdd)*i(vdd) + v(vddl)*i(vddl))
set p2name = $curplot
* a fresh solve (reset) at half the aid
alterparam gsh=1e-12
reset
op
let ia1 = i(vxa)
let ib1 = i(vxb)
let p1 = -(v(vdd)*i(vdd) + v(vddl)*i(vddl))
let leak_xa_pa = 1e12*abs(2*ia1 - {$p2name}.ia2)
let leak_xb_pa = 1e12*abs(2*ib1 - {$p2name}.ib2)
let off_power_pw = 1e12*(2*p1 - {$p2name}.p2)
echo "leak_xa_pa = $&leak_xa_pa"
echo "leak_xb_pa = $&leak_xb_pa"
echo "off_power_pw = $&off_power_pw"
let amp_off_v = v(amp)
echo "amp_off_v = $&amp_off_v"
* admittance of XA to ground with XB held, then of XB with XA held
ac lin 1 32768 32768
let ya = -i(vxa)
let gxa_off_ns = 1e9*real(ya)
let cxa_off_ff = 1e15*imag(ya)/(2*pi*32768)
echo "gxa_off_ns = $&gxa_off_ns"
echo "cxa_off_ff = $&cxa_off_ff"
alter vxa ac = 0
alter vxb ac = 1
ac lin 1 32768 32768
let yb = -i(vxb)
let gxb_off_ns = 1e9*real(yb)
let cxb_off_ff = 1e15*imag(yb)/(2*pi*32768)
echo "gxb_off_ns = $&gxb_off_ns"
echo "cxb_off_ff = $&cxb_off_ff"
.endc
.end
