// nagtick_seq: injection sequencer of the nagtick crystal oscillator.
//
// Counts the slicer clock CLKS (rises at XA's peaks, falls at XA's valleys) in a 3-bit ripple frame
// that advances on falling CLKS edges and, in injection mode, asks the pulse generator for two pulses a
// frame: FIRE_V at the valley (the falling CLKS edge that enters frame state 7) and FIRE_P at the next
// peak (the rising CLKS edge half a period later, still in state 7). The pulse generator makes a
// one-shot from each rising FIRE edge, so each FIRE output has exactly one rising edge a frame and no
// glitch.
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
//   - the frame advances on falling CLKS edges, so the valley and the peak of a pulse pair fall in
//     one frame state: FIRE_V is the state-7 decode and FIRE_P that decode gated by CLKS, with no
//     latch clocked at 32 kHz;
//   - three flip-flops (count bits q0, q1, q2, sg13g2_dfrbpq_1, inferred and mapped by dfflibmap);
//     the start-up flag is held by two set-reset latches of five gates (AMP's gate included), which
//     switch once after EN: without AMP's gate 0.42 nW in a per-cell metered scratch copy of seqtr
//     (tt, schematic), against 0.66 nW for the dfrbpq_1 flag and its output inverter that it
//     replaced;
//   - per cell in that scratch copy (tt, schematic, before AMP's gate): q0_reg 2.06 nW, q1_reg 1.29,
//     q2_reg 1.07 (with CLK4K's 20 fF), u_clk32k 1.11 (20 fF), u_clkb 0.79 (0.26 of it crowbar on the
//     2 ns CLKS edges), n0..n2 inverters 0.66, u_firev 0.16, u_firep 0.24, flag 0.42: 7.80 nW;
//   - CLKS sees two cells: the inverter that clocks bit 0 and drives the CLK32K inverter, and the
//     FIRE_P gate.
module nagtick_seq (
    input  logic CLKS,    // slicer clock, rail-to-rail, edges <= 2.5 ns
    input  logic EN,      // low: reset, start-up mode, outputs low
    input  logic AMP,     // start-up amplitude above the hand-over threshold (low while SU is low)
    output logic FIRE_V,  // valley request: high through frame state 7 in injection mode
    output logic FIRE_P,  // peak request: high while CLKS is high in frame state 7 (injection mode)
    output logic SU,      // start-up mode: high from EN low until the frame wrap after AMP
    output logic CLK32K,  // CLKS buffered (20 fF load)
    output logic CLK4K    // frame bit 2: CLKS / 8, 50 % duty (20 fF load)
);

  logic clkb;        // CLKS inverted: bit 0's clock and the CLK32K driver's input
  logic q0, q1, q2;  // frame count, bit 0 toggles on falling CLKS edges
  logic n0, n1, n2;  // complements: toggle data of each bit and ripple clock of the next bit
  logic amp_set_n;   // low while AMP is high in counts 4-7 (q2 high)
  logic seen;        // AMP has been high in counts 4-7 since EN
  logic seen_b;      // its set-reset partner
  logic sun;         // injection mode (not SU)

  assign n0 = ~q0;
  assign n1 = ~q1;
  assign n2 = ~q2;

  // ---- Clock path: the only cells that switch at 32 kHz, hand-instantiated ----
  sg13g2_inv_1 u_clkb   (.Y(clkb),   .A(CLKS));  // bit 0's clock (falling CLKS edges)
  sg13g2_inv_1 u_clk32k (.Y(CLK32K), .A(clkb));  // one stage from clkb into the 20 fF load

  // Ripple divide-by-8, up-counting. A bit toggles when the previous bit falls (its complement rises).
  always_ff @(posedge clkb or negedge EN)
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
  // FIRE_V = q0 & q1 & q2 & ~SU (frame state 7 in injection mode), from the complements that exist
  // anyway. The count moves only on falling CLKS edges and its ripple transients (7-6-4-0, 3-2-0-4,
  // 1-0-2, 5-4-6) never pass through 7, so FIRE_V rises once, just after the falling edge that enters
  // state 7, and falls after the next falling edge. SU falls on a wrap, after n2 has risen, so it
  // can't open a state 7 that is under way.
  // The fastest input sits next to the output in the PMOS stack, the static SU at VDD, so the stack's
  // inner nodes move at the slow bits' rate.
  sg13g2_nor4_1 u_firev (.Y(FIRE_V), .A(SU), .B(n2), .C(n1), .D(n0));

  // FIRE_P = FIRE_V & CLKS: FIRE_V moves only while CLKS is low, so FIRE_P rises once, on the rising
  // CLKS edge half a period after FIRE_V rose (never without it), and falls with CLKS.
  sg13g2_and2_1 u_firep (.X(FIRE_P), .A(FIRE_V), .B(CLKS));

endmodule
