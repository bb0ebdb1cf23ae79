nagtick_startup bench, start-up on: pin impedance, operating point, start-up from a supply ramp
* Figures (one line each, "name = number"):
*   rneg_kohm     Re Z at 32.768 kHz between XA and XB, C0 and pads on, motional branch removed
*   xim_kohm      Im Z at the same point
*   vcm_mv        DC common mode of the pins in start-up (target VDDL/2 +- 25 mV)
*   isu_na        VDD current in start-up
*   ivddl_na      VDDL current in start-up
*   settle_ms     supplies ramped in 10 us with SU high: last time a pin is more than 5 mV
*                 away from its operating point (run of 20 ms, 1 us samples; 20 means not settled)
*   bias_settle_ms  same ramp: last time the VDD current is more than 10 % off its operating point
*                 (both print 'transient_stopped_early', not a number, if the run ends before 20 ms)
* The settled amplitude, the hand-over threshold (AMP) and the common mode with the crystal are in bench
* startup_amp. IB_SU is an ideal 4 nA sink (the core's bias tree sinks 4 nA; its thick-oxide tree reads
* 3.88-3.98 nA over the corners). The models, corner, temperature, .param vdd and vddl and the cell come from
* signoff.

Xsu xa xb su ibsu amp vdd vddl 0 nagtick_startup
Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
Vddl vddl 0 dc {vddl} pwl(0 0 10u {vddl})
* SU driven high through 10 kohm, following the VDD ramp
Vsu sus 0 dc {vdd} pwl(0 0 10u {vdd})
Rsu sus su 10k
* IB_SU: the core sinks 4 nA (rising with the supplies in the ramp), output resistance 10 Gohm
Isu ibsu 0 dc 4n pwl(0 0 10u 4n)
Rib ibsu 0 10g
* crystal fixture without the motional branch: C0 across, pads to ground
C0 xa xb 1p
Cpa xa 0 2p
Cpb xb 0 2p
* test current: 1 A AC into XA and out of XB, no DC
Iinj xb xa dc 0 ac 1

* Gear, reltol 1e-4 and trtol 1 for the supply ramp: without them the ramp stops on 'timestep too small' at
* the SU inverter (ff 0 C, 11 of 60 mismatch samples). No motional branch here: nothing for Gear to damp
.option method=gear reltol=1e-4 trtol=1
* the amplitude detector's latch holds either state at DC: start it reset (AMP low)
.nodeset v(xsu.ampb)={vdd}

.control
* no transient fallback for an operating point that fails: such a run must stop with an error
optran 1 1 1 0 0 0
save v(xa) v(xb) i(vdd) i(vddl)
op
let xa_op = v(xa)
let xb_op = v(xb)
let idd_op = -i(vdd)
set xa_op = $&xa_op
set xb_op = $&xb_op
set idd_op = $&idd_op
let vcm_mv = 1e3*(v(xa)+v(xb))/2
let isu_na = -1e9*i(vdd)
let ivddl_na = -1e9*i(vddl)
echo "vcm_mv = $&vcm_mv"
echo "isu_na = $&isu_na"
echo "ivddl_na = $&ivddl_na"
ac lin 1 32768 32768
let z = v(xa) - v(xb)
let rneg_kohm = real(z)/1e3
let xim_kohm = imag(z)/1e3
echo "rneg_kohm = $&rneg_kohm"
echo "xim_kohm = $&xim_kohm"
tran 1u 20m 0 10u
let tend = time[length(time)-1]
if tend lt 19.999m
* a run that stopped early has no settling time: print a line no reader takes for a number
  echo "settle_ms = transient_stopped_early"
  echo "bias_settle_ms = transient_stopped_early"
else
* uniform 1 us samples, so the times below do not depend on the solver's steps
  linearize
  let bad = (abs(v(xa) - $xa_op) gt 5m) + (abs(v(xb) - $xb_op) gt 5m)
  let bad = bad gt 0
  let settle_ms = 1e3*vecmax(time*bad)
  let ibad = abs(-i(vdd) - $idd_op) gt 0.1*$idd_op
  let bias_settle_ms = 1e3*vecmax(time*ibad)
  echo "settle_ms = $&settle_ms"
  echo "bias_settle_ms = $&bias_settle_ms"
end
.endc
.end
