// nagtick_seq: injection sequencer of the nagtick crystal oscillator.
//
// Counts the slicer clock CLKS (rises at XA's peaks, falls at XA's valleys) in a 3-bit ripple frame
// that advances on rising CLKS edges and, in injection mode, asks the pulse generator for two pulses a
// frame: FIRE_V at the valley (the falling CLKS edge in frame state 0, just after the wrap) and FIRE_P
// at the next peak (the rising CLKS edge that makes state 1). The pulse generator makes a one-shot
// from each rising FIRE edge, so each FIRE output has exactly one rising edge a frame and no glitch;
// FIRE_V falls before FIRE_P rises.
//
// Hand-over: SU (start-up mode) clears only on a frame wrap (the 7-to-0 step) after the start-up
// block's amplitude detector AMP has been high during counts 4-7 of a frame, and stays clear after AMP
// falls (the detector is off while SU is low). Without AMP the sequencer stays in start-up mode and
// fires nothing. No hand-over counter (design review 22): the flag is two set-reset latches.
//
// EN low is the reset (asynchronous): SU high (start-up mode), FIRE_V, FIRE_P, CLK4K low, count
// cleared. CLK32K is CLKS buffered and not gated: the slicer holds CLKS low while EN is low, so
// CLK32K is low then too. EN must be low while VDD ramps.
//
// Power rules the structure (the standard cells cost more than all analog blocks together):
//   - ripple divide-by-8: only bit 0 is clocked at 32 kHz, each next bit by the previous bit's
//     complement, so bit 1 sees 16 kHz and bit 2 8 kHz;
//   - FIRE_V is state 0 gated by the low CLKS level and FIRE_P the state-1 decode: the ripple's
//     transients come while CLKS is high, and state 1 is never one, so no latch is clocked at 32 kHz;
//   - three flip-flops (count bits q0, q1, q2, sg13g2_dfrbpq_1, inferred and mapped by dfflibmap);
//     the start-up flag is held by two set-reset latches of five gates (AMP's gate included), which
//     switch once after EN: without AMP's gate 0.42 nW in a per-cell metered scratch copy of seqtr
//     (tt, schematic), against 0.66 nW for the dfrbpq_1 flag and its output inverter that it
//     replaced;
//   - per cell in a scratch copy of this sequencer in seqtr (tt, schematic, before AMP's gate):
//     q0_reg 2.11 nW, q1_reg 1.38, q2_reg 1.10 (with CLK4K's 20 fF), u_clk32k 1.80 (20 fF and bit 0's
//     clock), n0..n2 inverters 0.62, decode 0.48, flag 0.45: 7.93 nW. A cut that counted on falling
//     edges (FIRE_V the state-7 decode, high a whole period) read 7.80 nW but held FIRE_V high through
//     the peak pulse, which the pulse generator does not take (below);
//   - CLKS sees two cells: the CLK32K buffer, whose output clocks bit 0, and the FIRE_V gate; the
//     FIRE_P decode sees no 32 kHz signal.
module nagtick_seq (
    input  logic CLKS,    // slicer clock, rail-to-rail, edges <= 2.5 ns
    input  logic EN,      // low: reset, start-up mode, outputs low
    input  logic AMP,     // start-up amplitude above the hand-over threshold (low while SU is low)
    output logic FIRE_V,  // valley request: high while CLKS is low in frame state 0 (injection mode)
    output logic FIRE_P,  // peak request: high through frame state 1 (injection mode)
    output logic SU,      // start-up mode: high from EN low until the frame wrap after AMP
    output logic CLK32K,  // CLKS buffered (20 fF load)
    output logic CLK4K    // frame bit 2: CLKS / 8, 50 % duty (20 fF load)
);

  logic nsu_hi;      // q2 | SU: high except in counts 0-3 of injection mode
  logic q0, q1, q2;  // frame count, bit 0 toggles on rising CLKS edges
  logic n0, n1, n2;  // complements: toggle data of each bit and ripple clock of the next bit
  logic amp_set_n;   // low while AMP is high in counts 4-7 (q2 high)
  logic seen;        // AMP has been high in counts 4-7 since EN
  logic seen_b;      // its set-reset partner
  logic sun;         // injection mode (not SU)

  assign n0 = ~q0;
  assign n1 = ~q1;
  assign n2 = ~q2;

  // ---- Clock path: the only cells that switch at 32 kHz, hand-instantiated ----
  // CLK32K is CLKS through one buffer cell; its output also clocks bit 0 (sharp edges into the flop's
  // clock inverter: 0.3 nW less than clocking it from CLKS's 2 ns edges, seqtr scratch copy, tt).
  sg13g2_buf_1 u_clk32k (.X(CLK32K), .A(CLKS));

  // Ripple divide-by-8, up-counting on rising CLKS edges. A bit toggles when the previous bit falls
  // (its complement rises).
  always_ff @(posedge CLK32K or negedge EN)
    if (!EN) q0 <= 1'b0;
    else     q0 <= n0;

  always_ff @(posedge n0 or negedge EN)
    if (!EN) q1 <= 1'b0;
    else     q1 <= n1;

  always_ff @(posedge n1 or negedge EN)
    if (!EN) q2 <= 1'b0;
    else     q2 <= n2;

  assign CLK4K = q2;  // the flop's own output stage drives the 20 fF load (an inverter's size)

  // ---- Start-up flag: two set-reset latches, reset by EN low, hand-instantiated ----
  // seen (NAND pair) is set while AMP and q2 are both high (counts 4-7: AMP may ripple at 32 kHz, any
  // high moment sets it). sun is held by the o21ai and SU's nand2: sun = ~((q2 | seen_b) & SU),
  // SU = ~(EN & sun). Once seen is set (seen_b low), q2 falling on the 7-to-0 wrap raises sun and SU
  // falls; sun then holds itself through SU low, whatever AMP does. seen can only be set while q2 is
  // high, so sun can't rise mid-frame. With EN low, SU and seen_b rise at once, so sun falls, and
  // seen falls once q2 is reset low. The o21ai replaces a nand2 pair (same function, one cell fewer,
  // 0.05 nW less in the metered scratch copy of seqtr, tt, schematic).
  sg13g2_nand2_1 u_amp    (.Y(amp_set_n), .A(AMP), .B(q2));
  sg13g2_nand2_1 u_seen   (.Y(seen),   .A(amp_set_n), .B(seen_b));
  sg13g2_nand2_1 u_seen_b (.Y(seen_b), .A(EN), .B(seen));
  sg13g2_o21ai_1 u_sun    (.Y(sun),    .A1(q2), .A2(seen_b), .B1(SU));
  sg13g2_nand2_1 u_su     (.Y(SU),      .A(EN), .B(sun));

  // ---- Pulse requests: glitch-critical decode, hand-instantiated ----
  // The count moves only just after rising CLKS edges (bit 0 is clocked by CLK32K, CLKS buffered) and
  // its ripple transients (7-6-4-0, 3-2-0-4, 1-0-2, 5-4-6) pass through 0 but never through 1.
  // FIRE_V = ~CLKS & (count 0) & ~SU: the transients through 0 come while CLKS is high, which holds
  // FIRE_V low, so FIRE_V rises once, on the falling CLKS edge of state 0, and falls on the next
  // rising edge, before the count moves on. nsu_hi = q2 | SU (high except in counts 0-3 of
  // injection mode).
  sg13g2_nand2_1 u_nsu   (.Y(nsu_hi), .A(n2), .B(sun));
  sg13g2_nor4_1  u_firev (.Y(FIRE_V), .A(nsu_hi), .B(q1), .C(q0), .D(CLKS));

  // FIRE_P = (count 1) & ~SU: it rises once, when bit 0 rises on the rising CLKS edge after FIRE_V
  // (count 1 is never a ripple transient), and falls on the next rising edge. FIRE_V has fallen by
  // then: the pulse generator's two channels share their sink, and a FIRE_V still high through the
  // peak pulse cut it to 0.04 us (pg bench, scratch copy with FIRE_V high for a whole period, tt,
  // schematic). SU falls only on the 7-to-0 wrap, so the first FIRE_P follows a FIRE_V.
  sg13g2_nor4_1  u_firep (.Y(FIRE_P), .A(SU), .B(q2), .C(q1), .D(n0));

endmodule
