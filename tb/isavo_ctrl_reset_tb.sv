// isavo_ctrl_reset_tb -- reset test of isavo_ctrl in Icarus (ctrl_reset)
//
// Four-state: every data input (EN, CODE) is unknown while RST_N is applied, at power-up and
// again mid-run with the sequencer awake. Every output bit (therm[14:0], bin[5:0], bias_en,
// buf_en, out_en, ready: 25 bits) is checked for X or Z 1 ns after RST_N falls, at every CLK
// edge while it is low, and at every CLK edge after its release with known inputs, through a
// full wake-up, code changes and power-down. unknown_outputs counts the output bits found
// unknown, summed over those samples; samples counts the samples taken.
`timescale 1ns/1ps
module isavo_ctrl_reset_tb;
  localparam real T_CLK = 100.0;                 // 10 MHz

  logic        clk = 1'b0, rst_n = 1'bx, en = 1'bx;
  logic [9:0]  code = 'x;
  logic [14:0] therm;
  logic [5:0]  bin;
  logic        bias_en, buf_en, out_en, ready;

  isavo_ctrl dut (.clk, .rst_n, .pok(1'b1), .en, .code, .therm, .bin, .bias_en, .buf_en, .out_en, .ready);

  initial begin #50; forever #(T_CLK / 2) clk = ~clk; end   // rising edges at 50 + k 100 ns

  int unknown = 0, samples = 0;
  // one sample: every output bit, X or Z counted (a reduction XOR is X if any bit is X or Z)
  task automatic sample(input string when);
    logic [24:0] o;
    int n;
    o = {therm, bin, bias_en, buf_en, out_en, ready};
    n = 0;
    for (int i = 0; i < 25; i++) if (o[i] !== 1'b0 && o[i] !== 1'b1) n++;
    samples++;
    if (n > 0) begin
      if (unknown < 200) $display("ctrl_reset: %0d unknown output bits at %0.0f ns (%s): %b",
                                  n, $realtime, when, o);
      unknown += n;
    end
  endtask

  // sample 1 ns after each rising edge, for n edges
  task automatic edges(input int n, input string when);
    repeat (n) begin @(posedge clk); #1 sample(when); end
  endtask

  initial begin
    // ---- Power-up: RST_N applied with EN and CODE unknown; CODE moves through unknown values.
    #3 rst_n = 1'b0;
    #1 sample("1 ns after RST_N fell, inputs unknown");
    edges(3, "RST_N low, inputs unknown");
    code = 10'b10x1x0x1x0; en = 1'bx;
    edges(3, "RST_N low, inputs unknown");
    // ---- Known inputs, then release (2 ns after an edge), EN low: power-down.
    @(posedge clk); #2 en = 1'b0; code = 10'd0;
    @(posedge clk); #2 rst_n = 1'b1;
    edges(10, "after release, EN low");
    // ---- A full wake-up at code 1023, code changes, power-down.
    en = 1'b1; code = 10'd1023;
    edges(50, "wake-up at 1023");
    code = 10'd341; edges(3, "code 341");
    code = 10'd682; edges(3, "code 682");
    en = 1'b0; edges(10, "power-down");
    // ---- Awake again, then RST_N with EN and CODE unknown while it is low.
    en = 1'b1; code = 10'd512;
    edges(45, "wake-up at 512");
    rst_n = 1'b0; en = 1'bx; code = 'x;
    #1 sample("1 ns after RST_N fell mid-run, inputs unknown");
    edges(5, "RST_N low mid-run, inputs unknown");
    // ---- Known inputs, release with EN high: a wake-up straight out of reset.
    #1 en = 1'b1; code = 10'd100;
    @(posedge clk); #2 rst_n = 1'b1;
    edges(50, "after release, EN high");
    en = 1'b0; edges(10, "power-down");

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("ctrl_reset: end at %0.0f ns", $realtime);
    $finish;
  end
endmodule
