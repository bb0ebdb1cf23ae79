* pins: the IP's leakage into each crystal pin with the pins swinging (ngspice deck)
*
* The whole circuit on the bench crystal (bench/xtal.sp, pads and C0 in the fixture) from the corner's
* settled amplitude at a rising zero crossing, the sequencer in injection mode at count 0 (its pair due
* at 7.75 T), the start-up amplifier off. 0 V meters between the crystal and each pin carry the IP's whole
* current into the pin: the slicer's input, the driver (off), the start-up block (off). Their mean over
* the free periods T .. 5 T is the leakage (the pins' capacitive current averages out over whole periods).
.include bench/xtal.sp
.include bench/xtal_start.inc
.include ip/nagtick.sp
.param vcm={vddl/2}
.param tclk={1/32768}

Xdut PA PB CLK32K CLK4K EN IBIAS VDD VDDL 0 nagtick
Vmxa XA PA 0
Vmxb XB PB 0
Xxtal XA XB xtal

Vdd VDD 0 {vdd}
Vddl VDDL 0 {vddl}
Ib 0 ibs 1n
Rib ibs IBIAS 10g
Ven ens 0 {vdd}
Ren ens EN 10k
Cen EN 0 50f
Cl32 CLK32K 0 20f
Cl4 CLK4K 0 20f

.ic v(XA)={vcm} v(XB)={vcm} v(xxtal.m2)={vcm+xtal_i0_settled*36k}
.include bench/slicer_state.inc
.param sq0=0 sq1=0 sq2=0
.include bench/seq_state.inc

* the enable bench's options (bench/enable.sp)
.options method=trap trtol=1 chgtol=1e-17 rshunt=1e13 reltol=1e-4 itl4=50 abstol=1e-14

.control
save XA XB i(Vmxa) i(Vmxb) xdut.gv xdut.gp xdut.su
tran 5n 155u 0 100n
meas tran ixa avg i(Vmxa) from=30.517578125u to=152.587890625u
meas tran ixb avg i(Vmxb) from=30.517578125u to=152.587890625u
meas tran gmax max v(xdut.gv) from=30.517578125u to=152.587890625u
meas tran pmax max v(xdut.gp) from=30.517578125u to=152.587890625u
meas tran sumax max v(xdut.su) from=30.517578125u to=152.587890625u
let leak_xa_pa = 1e12*abs(ixa)
let leak_xb_pa = 1e12*abs(ixb)
let leak_pin_pa = max(leak_xa_pa, leak_xb_pa)
let gate_max_v = max(gmax, pmax)
let su_max_v = sumax
let time_points = length(time)
echo "leak_xa_pa = $&leak_xa_pa"
echo "leak_xb_pa = $&leak_xb_pa"
echo "leak_pin_pa = $&leak_pin_pa"
echo "gate_max_v = $&gate_max_v"
echo "su_max_v = $&su_max_v"
echo "time_points = $&time_points"
.endc
.end
