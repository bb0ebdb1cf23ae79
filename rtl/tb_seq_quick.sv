// Quick look at nagtick_seq in Icarus (not the project's self-checking bench):
//   iverilog -g2012 -o build/seq/tb_seq_quick rtl/tb_seq_quick.sv rtl/nagtick_seq.sv \
//     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v \
//     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog/sg13g2_udp.v && vvp build/seq/tb_seq_quick
// Runs 4 frames after EN rises and prints the rising FIRE edges by CLKS period; ends with
// "quick_errors = N".
`timescale 1ns / 10ps
module tb_seq_quick;
  localparam real T = 30517.578;  // 32.768 kHz
  logic clks = 1'b0, en;  // EN starts unknown and falls: the reset is an event, as at power-up
  logic fire_v, fire_p, su, clk32k, clk4k;
  int errors = 0, rises = 0, nv = 0, np = 0;
  int last_v = -100;

  nagtick_seq dut (.CLKS(clks), .EN(en), .FIRE_V(fire_v), .FIRE_P(fire_p), .SU(su),
                   .CLK32K(clk32k), .CLK4K(clk4k));

  always @(posedge clks) rises++;
  always @(posedge fire_v) begin
    nv++;
    last_v = rises;
    $display("FIRE_V rises after CLKS rise %0d (falling edge), SU=%b", rises, su);
    if (clks !== 1'b0) begin
      $display("error: FIRE_V rose with CLKS high");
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
    repeat (40) begin
      clks = 1'b1;
      #(T / 2);
      clks = 1'b0;
      #(T / 2);
    end
    // After EN: the count advances on falling edges; the first frame wraps on the falling edge after
    // rise 8 and clears SU there; FIRE_V follows rises 15, 23, 31, 39 (falling edges), FIRE_P rises
    // 16, 24, 32, 40.
    if (nv != 4 || np != 4) begin
      $display("error: %0d FIRE_V and %0d FIRE_P rising edges, expected 4 each", nv, np);
      errors++;
    end
    if (su !== 1'b0) begin
      $display("error: SU is %b at the end", su);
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
