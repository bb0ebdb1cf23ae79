* seq_tr: transistor-level sanity run of the synthesised sequencer nagtick_seq (sg13g2_stdcell cells)
*
* Run 1: EN low for 5 us, then high; CLKS (32.768 kHz, 2 ns edges, through 10 kohm) runs 28 periods.
*   The count advances on rising CLKS edges; frames wrap on the rising edges 7.5 T, 15.5 T, 23.5 T.
*   AMP (the start-up block's amplitude detector) is low through the first frame, so SU holds
*   through the wrap at 7.5 T; then it ripples as near its threshold (high from (k + 0.3) T to
*   (k + 0.6) T for k = 10..15, low from 15.6 T on, as once SU is low). Its pulses in counts 4-7
*   (11.5 T to 15.5 T) set the hand-over, so SU falls on the wrap at 15.5 T. Each frame from then on
*   fires FIRE_V at the falling edge of state 0 (16 T, 24 T) and FIRE_P at the rising edge that makes
*   state 1 (16.5 T, 24.5 T). The run lasts 28.25 T. Expected: fire_v_edges = 2, fire_p_edges = 2,
*   clk4k_edges = 4 (3.5 T, 11.5 T, 19.5 T, 27.5 T), su_final = 0, order_ok = 1, su_fall_us near
*   473.0 (15.5 T), handover_ok = 1: SU above VDD/2 from 6 us until it falls, below it after, its
*   fall within 100 ns of 15.5 T, and no FIRE edge before it.
*   power_nw is the average VDD power over 8 whole periods (19.75 T to 27.75 T, a frame with its
*   pulse pair, window ends away from edges), output loads included. fire_v_idle_max and
*   fire_p_idle_max are the highest FIRE levels outside their pulses (runts under VDD/2), in V; a
*   FIRE_V pulse lasts half a period, a FIRE_P pulse a period (frame state 1).
*   Run 1 starts from the .ic state below with EN low: the reset is shown from a running state.
* Run 2: the .ic state (injection mode, count 7, CLKS low) and EN high from t = 0, no EN edge, AMP
*   low; 3 periods. The rising CLKS edge at T/2 wraps the count to 0, so FIRE_V rises at T and FIRE_P
*   at 1.5 T: ic_fire_v_us near 30.5, ic_fire_p_us near 45.8, one edge each, SU low throughout,
*   ic_ok = 1.
*
* Setting the sequencer's state in a whole-circuit deck: .ic on v(xdut.xseq.<instance>.<node>) and
* v(xdut.xseq.<net>), as below (bench/seq_state.inc does it for the whole-circuit decks). The storage
* nodes, from the kit's cell netlists and rtl/nagtick_seq.sv:
*   flip-flops xq0_reg, xq1_reg, xq2_reg (count bits q0..q2), all sg13g2_dfrbpq_1:
*                         slave  net5 = Q, net2 = not Q (net1 = not Q drives the output stage);
*                         master net4, net6 = not net4: net4 = Q while the flop's clock is high,
*                         net4 = D while it is low (master transparent).
*   Clocks and data: xq0_reg CLK = CLK32K (CLKS buffered), D = not q0; xq1_reg CLK = not q0,
*   D = not q1; xq2_reg CLK = not q1, D = not q2.
*   start-up flag (nets of nagtick_seq): seen and seen_b (a NAND set-reset pair, set by AMP in counts
*   4-7), sun and SU (held by the o21ai u_sun and the nand2 u_su); injection mode: seen = 1,
*   seen_b = 0, sun = 1, SU = 0.
* Injection mode, count k = 4 q2 + 2 q1 + q0 (1 = {vdd}, 0 = 0); per flop "net5 net4":
*   k CLKS  q0_reg  q1_reg  q2_reg
*   0  0    0 1     0 0     0 0
*   1  0    1 0     0 1     0 0
*   2  0    0 1     1 1     0 1
*   3  0    1 0     1 0     0 1
*   4  0    0 1     0 0     1 1
*   5  0    1 0     0 1     1 1
*   6  0    0 1     1 1     1 0
*   7  0    1 0     1 0     1 0
*   With CLKS high, q0_reg's master holds q0 instead (its clock is high); the other columns are the
*   same. The decks' start state (bench/seq_state.inc) is count 7, CLKS low, for a pair one period on.
*   Set net2 = not net5, net6 = not net4, seen_b = not seen and SU = not sun too: every node of each
*   loop is held, so the operating point can't settle in the other state. The lines below are count
*   7, CLKS low.

.param tclk = {1/32768}
.param en0 = 0
* Simulator options, found by trial:
* - trtol=1 (default 7): with trapezoidal integration and trtol=7 the step control lets a 0.4 ns step
*   straddle the flip-flops' internal clock inverters on a 2 ns CLKS edge; the slave then loses its
*   state and bit 0 toggles on falling edges too. trtol=1 keeps the count right (Gear too, but Gear
*   damps the crystal in the whole circuit).
* - rshunt=1e13 reltol=1e-4: without them this deck stopped with "timestep too small" at a CLKS or EN
*   edge, with trap or Gear alike (the node that ngspice names is only the first node of the matrix).
*   rshunt adds 0.14 pW a node at VDD, under 0.02 nW in all; reltol=1e-4 moved power_nw by 0.6 %.
* - chgtol=1e-17 itl4=50 abstol=1e-14 (the whole bench's set, docs/design-notes.md notes 11 and 13):
*   with the sequencer that counts on falling edges, the deck stopped with "timestep too small" on bit
*   0's complement n0 at slow (2 T) and at fast (8 T) without them; chgtol=1e-17 alone or
*   itl4=50 abstol=1e-14 alone ran past 10 minutes at slow (scratch runs, not understood); with all
*   three, that cut and the present one (counting on rising edges) ran at every corner.
.option trtol=1 rshunt=1e13 reltol=1e-4 chgtol=1e-17 itl4=50 abstol=1e-14

* The sequencer sits one level down, as in the whole circuit (xdut.xseq), so the .ic lines below are
* the whole-circuit deck's own; signoff renames a nested net of a cell instantiated at the top level
* (v(xseq.xq0_reg.net5) becomes v(xseq.xq0_reg_net5), a node that the hierarchical netlist lacks).
.subckt seq_dut CLKS EN AMP FIRE_V FIRE_P SU CLK32K CLK4K VDD
Xseq CLKS EN AMP FIRE_V FIRE_P SU CLK32K CLK4K VDD 0 nagtick_seq
.ends seq_dut
Xdut CLKS EN AMP FIRE_V FIRE_P SU CLK32K CLK4K VDD seq_dut

Vdd VDD 0 {vdd}
* CLKS: rises at T/2, 3T/2, ... (XA's peaks), falls at T, 2T, ... (valleys)
Vclk clks_src 0 PULSE(0 {vdd} {tclk/2} 2n 2n {tclk/2-2n} {tclk})
Rclk clks_src CLKS 10k
* EN: low (en0 = 0) for 5 us, then high; en0 = 1 holds it high from t = 0 (run 2)
Ven en_src 0 PULSE({en0*vdd} {vdd} 5u 10n 10n 1 2)
Ren en_src EN 10k
* AMP: low, then rippling in frame 2 (run 1 only; low throughout run 2)
Vamp AMP 0 PWL(0 0 {10.3*tclk} 0 {10.3*tclk+2n} {vdd*(1-en0)} {10.6*tclk} {vdd*(1-en0)} {10.6*tclk+2n} 0 {11.3*tclk} 0 {11.3*tclk+2n} {vdd*(1-en0)} {11.6*tclk} {vdd*(1-en0)} {11.6*tclk+2n} 0 {12.3*tclk} 0 {12.3*tclk+2n} {vdd*(1-en0)} {12.6*tclk} {vdd*(1-en0)} {12.6*tclk+2n} 0 {13.3*tclk} 0 {13.3*tclk+2n} {vdd*(1-en0)} {13.6*tclk} {vdd*(1-en0)} {13.6*tclk+2n} 0 {14.3*tclk} 0 {14.3*tclk+2n} {vdd*(1-en0)} {14.6*tclk} {vdd*(1-en0)} {14.6*tclk+2n} 0 {15.3*tclk} 0 {15.3*tclk+2n} {vdd*(1-en0)} {15.6*tclk} {vdd*(1-en0)} {15.6*tclk+2n} 0)
* loads: the next stages (CLK32K and CLK4K leave the IP; FIRE and SU go to the PG and start-up amp)
Cclk32k CLK32K 0 20f
Cclk4k CLK4K 0 20f
Cfv FIRE_V 0 5f
Cfp FIRE_P 0 5f
Csu SU 0 5f

* count 7, injection mode, CLKS low
.ic v(xdut.xseq.xq0_reg.net5)={vdd}  v(xdut.xseq.xq0_reg.net2)=0     v(xdut.xseq.xq0_reg.net4)=0     v(xdut.xseq.xq0_reg.net6)={vdd}
.ic v(xdut.xseq.xq1_reg.net5)={vdd}  v(xdut.xseq.xq1_reg.net2)=0     v(xdut.xseq.xq1_reg.net4)=0     v(xdut.xseq.xq1_reg.net6)={vdd}
.ic v(xdut.xseq.xq2_reg.net5)={vdd}  v(xdut.xseq.xq2_reg.net2)=0     v(xdut.xseq.xq2_reg.net4)=0     v(xdut.xseq.xq2_reg.net6)={vdd}
* SU is a port of the wrapper here, so a top-level node
.ic v(xdut.xseq.seen)={vdd} v(xdut.xseq.seen_b)=0 v(xdut.xseq.sun)={vdd} v(SU)=0

.control
* T = 1/32768 s; edges are crossings of VDD/2 (a glitch that crosses it counts as an edge)
let tclk = 30.517578125e-6
let tol = 100e-9
let edge_max = 64
* how long each output may stay high after its rising edge
let plen_FIRE_V = tclk / 2
let plen_FIRE_P = tclk
let plen_CLK4K = 4 * tclk
save VDD CLKS EN FIRE_V FIRE_P SU CLK4K i(Vdd)
foreach run 1 2
  if $run = 2
    alterparam en0 = 1
    reset
    tran 10n 91.552734375u 0 100n
  else
    tran 10n 862.12158203125u 0 100n
  end
  let tt = time
  let npts = length(tt)
  let vdd_v = v(VDD)
  let thr = 0.5 * vdd_v[0]
  let missing = 0
  foreach sig FIRE_V FIRE_P CLK4K
    * a missing node leaves va short (ngspice prints the error): its count is -1, the checks 0
    let va = vector(1)
    let va = v($sig)
    let te = vector(edge_max) * 0
    let cnt = 0
    if length(va) <> npts
      let cnt = -1
      let missing = 1
    end
    let k = 1
    if cnt < 0
      let k = npts
    end
    while k < npts
      if va[k] > thr
        if va[k - 1] <= thr
          if cnt < edge_max
            let te[cnt] = tt[k - 1] + (thr - va[k - 1]) * (tt[k] - tt[k - 1]) / (va[k] - va[k - 1])
          end
          let cnt = cnt + 1
        end
      end
      let k = k + 1
    end
    let n_$sig = cnt
    let t_$sig = te
    * highest level outside the pulses that the edges open (from 10 ns before a rise to 100 ns after
    * the time that a pulse may last: FIRE_V half a period, FIRE_P a period, CLK4K four periods): a
    * runt that stays under VDD/2 shows here
    let plen = plen_$sig
    let idle = tt ge 0
    let k = 0
    while k < cnt
      if k < edge_max
        let idle = idle * ((tt lt te[k] - 10n) + (tt gt te[k] + plen + 100n))
      end
      let k = k + 1
    end
    let idle_$sig = vecmax(va * idle)
  end
  * each FIRE_V rise followed by one FIRE_P rise half a period later, before the next FIRE_V
  let ok = 1
  if n_FIRE_V < 1
    let ok = 0
  end
  if n_FIRE_V <> n_FIRE_P
    let ok = 0
  end
  if n_FIRE_V > edge_max
    let ok = 0
  end
  if missing > 0
    let ok = 0
  end
  if ok > 0
    let k = 0
    while k < n_FIRE_V
      let d = t_FIRE_P[k] - t_FIRE_V[k]
      if d < tclk / 2 - tol
        let ok = 0
      end
      if d > tclk / 2 + tol
        let ok = 0
      end
      if k + 1 < n_FIRE_V
        if t_FIRE_P[k] >= t_FIRE_V[k + 1]
          let ok = 0
        end
      end
      let k = k + 1
    end
  end
  let vsu = vector(1)
  let vsu = v(SU)
  if $run = 1
    * hand-over: SU's first falling crossing of VDD/2; SU high from 6 us until it, low after it; the
    * crossing within 100 ns of the wrap at 15.5 T; no FIRE edge before it
    let t_su = -1
    let k = 1
    if length(vsu) <> npts
      let k = npts
    end
    while k < npts
      if t_su < 0
        if vsu[k] < thr
          if vsu[k - 1] >= thr
            let t_su = tt[k - 1] + (thr - vsu[k - 1]) * (tt[k] - tt[k - 1]) / (vsu[k] - vsu[k - 1])
          end
        end
      end
      let k = k + 1
    end
    let handover_ok = 1
    let su_fall_us = t_su * 1e6
    if t_su < 0
      let handover_ok = 0
    else
      let before = (tt ge 6u) * (tt lt t_su - 10n)
      let su_min_before = vecmin(vsu * before + 2 * thr * (1 - before))
      let su_max_after = vecmax(vsu * (tt gt t_su + 10n))
      if su_min_before <= thr
        let handover_ok = 0
      end
      if su_max_after >= thr
        let handover_ok = 0
      end
      if abs(t_su - 15.5 * tclk) > tol
        let handover_ok = 0
      end
      if n_FIRE_V > 0
        if t_FIRE_V[0] <= t_su
          let handover_ok = 0
        end
      end
      if n_FIRE_P > 0
        if t_FIRE_P[0] <= t_su
          let handover_ok = 0
        end
      end
    end
    if missing > 0
      let handover_ok = 0
    end
    * average VDD power over 19.75 T .. 27.75 T: trapezoidal sum over the steps inside the window
    let pvdd = -v(VDD) * i(Vdd)
    let t_from = 19.75 * tclk
    let t_to = 27.75 * tclk
    let n1 = npts - 1
    let dt = tt[1, n1] - tt[0, n1 - 1]
    let pmid = 0.5 * (pvdd[1, n1] + pvdd[0, n1 - 1])
    let tmid = 0.5 * (tt[1, n1] + tt[0, n1 - 1])
    let inwin = (tmid ge t_from) * (tmid le t_to)
    let power_nw = mean(pmid * dt * inwin) * length(pmid) / (t_to - t_from) * 1e9
    let su_final = vsu[npts - 1]
    echo "fire_v_edges = $&n_FIRE_V"
    echo "fire_p_edges = $&n_FIRE_P"
    echo "clk4k_edges = $&n_CLK4K"
    echo "su_final = $&su_final"
    echo "power_nw = $&power_nw"
    echo "fire_v_idle_max = $&idle_FIRE_V"
    echo "fire_p_idle_max = $&idle_FIRE_P"
    echo "order_ok = $&ok"
    echo "su_fall_us = $&su_fall_us"
    echo "handover_ok = $&handover_ok"
  else
    let su_max = vecmax(vsu)
    let ic_fire_v_us = t_FIRE_V[0] * 1e6
    let ic_fire_p_us = t_FIRE_P[0] * 1e6
    let ic_ok = ok
    if n_FIRE_V <> 1
      let ic_ok = 0
    end
    if t_FIRE_V[0] > 2 * tclk
      let ic_ok = 0
    end
    if su_max > thr
      let ic_ok = 0
    end
    echo "ic_fire_v_edges = $&n_FIRE_V"
    echo "ic_fire_p_edges = $&n_FIRE_P"
    echo "ic_fire_v_us = $&ic_fire_v_us"
    echo "ic_fire_p_us = $&ic_fire_p_us"
    echo "ic_su_max = $&su_max"
    echo "ic_ok = $&ic_ok"
  end
end
.endc
.end
