// Quick look at nagtick_seq in Icarus (not the project's self-checking bench):
//   iverilog -g2012 -o build/seq/tb_seq_quick rtl/tb_seq_quick.sv rtl/nagtick_seq.sv \
//     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
//     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v && vvp build/seq/tb_seq_quick
// Runs 57 CLKS periods after EN rises. AMP stays low for the first two frames (SU must hold through
// their wraps), then ripples from period 18 on (high from T/8 to 3T/8 after each rising edge while SU
// is high, as the start-up block's detector near its threshold; low once SU falls). Prints the rising
// FIRE edges by CLKS period and SU's fall; ends with "quick_errors = N".
`timescale 1ns / 10ps
module tb_seq_quick;
  localparam real T = 30517.578;  // 32.768 kHz
  logic clks = 1'b0, en, amp = 1'b0;  // EN starts unknown and falls: the reset is an event
  logic fire_v, fire_p, su, clk32k, clk4k;
  int errors = 0, rises = 0, nv = 0, np = 0;
  int last_v = -100, su_fall = -1;

  nagtick_seq dut (.CLKS(clks), .EN(en), .AMP(amp), .FIRE_V(fire_v), .FIRE_P(fire_p), .SU(su),
                   .CLK32K(clk32k), .CLK4K(clk4k));

  always @(posedge clks) rises++;
  always @(negedge su) begin
    su_fall = rises;
    $display("SU falls after CLKS rise %0d, CLKS=%b", rises, clks);
    if (clks !== 1'b1) begin
      $display("error: SU fell with CLKS low (not just after the wrap's rising edge)");
      errors++;
    end
  end
  always @(posedge fire_v) begin
    nv++;
    last_v = rises;
    $display("FIRE_V rises after CLKS rise %0d (falling edge), SU=%b", rises, su);
    if (clks !== 1'b0) begin
      $display("error: FIRE_V rose with CLKS high");
      errors++;
    end
    if (su !== 1'b0) begin
      $display("error: FIRE_V rose in start-up mode");
      errors++;
    end
  end
  always @(posedge fire_p) begin
    np++;
    $display("FIRE_P rises at CLKS rise %0d", rises);
    if (rises != last_v + 1 || clks !== 1'b1) begin
      $display("error: FIRE_P not on the rising CLKS edge after FIRE_V");
      errors++;
    end
  end

  initial begin
    #10 en = 1'b0;
    #1000;
    if ({su, fire_v, fire_p, clk32k, clk4k} !== 5'b10000) begin
      $display("reset state wrong: SU %b FIRE_V %b FIRE_P %b CLK32K %b CLK4K %b", su, fire_v, fire_p,
               clk32k, clk4k);
      errors++;
    end
    #4000 en = 1'b1;
    #(T / 2);
    for (int i = 1; i <= 57; i++) begin
      clks = 1'b1;
      if (i >= 18) begin
        #(T / 8) amp = su;
        #(T / 4) amp = 1'b0;
        #(T / 8);
      end else begin
        #(T / 2);
      end
      clks = 1'b0;
      #(T / 2);
    end
    // The count advances on rising edges. Frames wrap on rises 8, 16, 24: AMP is first high in
    // counts 4-7 of the third frame (rises 20-23), so SU falls on rise 24; FIRE_V follows rises 24,
    // 32, 40, 48, 56 (falling edges), FIRE_P rises 25, 33, 41, 49, 57.
    if (su_fall != 24) begin
      $display("error: SU fell after rise %0d, expected 24", su_fall);
      errors++;
    end
    if (nv != 5 || np != 5) begin
      $display("error: %0d FIRE_V and %0d FIRE_P rising edges, expected 5 each", nv, np);
      errors++;
    end
    if (su !== 1'b0) begin
      $display("error: SU is %b at the end (AMP low since the hand-over)", su);
      errors++;
    end
    if ((^{fire_v, fire_p, su, clk32k, clk4k}) === 1'bx) begin  // Icarus 13: $isunknown({..}) misreads
      $display("error: unknown output at the end: %b %b %b %b %b", fire_v, fire_p, su, clk32k, clk4k);
      errors++;
    end
    $display("quick_errors = %0d", errors);
    $finish;
  end
endmodule
