// nagtick_seq: injection sequencer of the nagtick crystal oscillator.
//
// Counts the slicer clock CLKS (rises at XA's peaks, falls at XA's valleys) in a 3-bit ripple frame
// and, in injection mode, asks the pulse generator for two pulses a frame: FIRE_V at the valley (the
// falling CLKS edge of frame state 7) and FIRE_P at the next peak (the rising CLKS edge that wraps the
// frame to 0). The pulse generator makes a one-shot from each rising FIRE edge, so each FIRE output has
// exactly one rising edge a frame and no glitch.
//
// EN low is the reset (asynchronous): SU high (start-up mode), FIRE_V, FIRE_P, CLK32K, CLK4K low,
// count cleared. EN must be low while VDD ramps.
//
// Power rules the structure (the standard cells cost more than all analog blocks together):
//   - ripple divide-by-8: only bit 0 is clocked at 32 kHz, each next bit by the previous bit's
//     complement, so bit 1 sees 16 kHz and bit 2 8 kHz;
//   - 4 flip-flops (count bits q0, q1, q2 and the start-up flag sun) and one latch, nothing else
//     stores state;
//   - the smallest, lowest-leakage kit cells: sg13g2_dfrbpq_1 (inferred, mapped by dfflibmap),
//     hand-instantiated sg13g2_dllrq_1 latch, nor4_1, nor2b_1, and2_1 and inv_1 buffers.
//
// Hand-over rule (not built in this cut): SU may clear only once the crystal amplitude is large
// enough for injection, about 125 mV differential at VDDL 0.15 V; the count that guarantees it comes
// from the model's start-up record. Four flip-flops can't hold such a hand-over count, so this cut
// clears SU on the first 7-to-0 wrap of the frame after EN rises.
module nagtick_seq (
    input  logic CLKS,    // slicer clock, rail-to-rail, edges <= 2.5 ns
    input  logic EN,      // low: reset, start-up mode, outputs low
    output logic FIRE_V,  // valley request: high while CLKS is low in frame state 7 (injection mode)
    output logic FIRE_P,  // peak request: high while CLKS is high in frame state 0 after a FIRE_V
    output logic SU,      // start-up mode: high from EN low until the first frame wrap
    output logic CLK32K,  // CLKS buffered, low while EN is low (20 fF load)
    output logic CLK4K    // frame bit 2: CLKS / 8, 50 % duty (20 fF load)
);

  logic q0, q1, q2;  // frame count, bit 0 toggles on rising CLKS
  logic n0, n1, n2;  // complements: toggle data of each bit and ripple clock of the next bit
  logic sun;         // injection mode (not SU); reset clears it, so EN low means start-up mode
  logic arm;         // frame state 7 in injection mode
  logic lat;         // arm, held while CLKS is high

  assign n0 = ~q0;
  assign n1 = ~q1;
  assign n2 = ~q2;

  // Ripple divide-by-8, up-counting. A bit toggles when the previous bit falls (its complement rises).
  always_ff @(posedge CLKS or negedge EN)
    if (!EN) q0 <= 1'b0;
    else     q0 <= n0;

  always_ff @(posedge n0 or negedge EN)
    if (!EN) q1 <= 1'b0;
    else     q1 <= n1;

  always_ff @(posedge n1 or negedge EN)
    if (!EN) q2 <= 1'b0;
    else     q2 <= n2;

  // Start-up flag: set (sun low) by EN low, cleared on the first wrap (bit 2 falls: n2 rises).
  // D is EN, which is high whenever the flop is out of reset: no tie cell (tiehi leaks 58 pW).
  always_ff @(posedge n2 or negedge EN)
    if (!EN) sun <= 1'b0;
    else     sun <= EN;

  // ---- Glitch-critical decode and the output buffers: hand-instantiated kit cells ----

  // arm = q0 & q1 & q2 & ~SU, from the complements that exist anyway (no extra inverter).
  // It rises only on the 6-to-7 step (CLKS high) and falls on the 7-to-0 ripple (CLKS high): the
  // ripple's transient counts (7-6-4-0, 3-2-0-4, 1-0-2, 5-4-6) never pass through 7. On the wrap that
  // clears SU, n0 rises first, so arm stays low.
  sg13g2_nor4_1 u_arm (.Y(arm), .A(n0), .B(n1), .C(n2), .D(SU));

  // Valley request: arm & ~CLKS. arm only moves while CLKS is high, so FIRE_V rises once, on the
  // falling CLKS edge of state 7, and falls on the next rising edge.
  sg13g2_nor2b_1 u_firev (.Y(FIRE_V), .A(CLKS), .B_N(arm));

  // The latch is transparent only while CLKS is low, when the count has long settled; it closes on
  // the rising CLKS edge, before the ripple moves arm (hold: flop clock-to-Q plus nor4). It holds
  // "state 7 in injection mode" through the high half period of state 0, so FIRE_P = lat & CLKS has
  // one clean rising edge at the peak and no ripple spikes (decoding "count 0 and CLKS high" would
  // spike while 0-1, 1-2 and 3-4 ripple through 000). It captures arm only when SU is already low,
  // so no lone peak pulse fires before the first valley pulse. Reset with EN.
  sg13g2_dllrq_1 u_lat (.Q(lat), .D(arm), .GATE_N(CLKS), .RESET_B(EN));
  sg13g2_and2_1 u_firep (.X(FIRE_P), .A(lat), .B(CLKS));

  // Output buffers, the smallest cells that give clean edges into 20 fF.
  sg13g2_and2_1 u_clk32k (.X(CLK32K), .A(CLKS), .B(EN));  // gated: low while EN is low
  sg13g2_inv_1  u_clk4k  (.Y(CLK4K), .A(n2));             // = q2, keeps the load off the flop
  sg13g2_inv_1  u_su     (.Y(SU), .A(sun));

endmodule
