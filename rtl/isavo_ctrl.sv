// isavo_ctrl -- ISAVO control logic (1.8 V domain, sky130_fd_sc_hd).
//
// Code register and thermometer decoder for the ladder, and the wake-up sequencer for the bias,
// the buffer and the output switch. Ports (plan, Blocks and ports):
//   clk rst_n en code[9:0] -> therm[14:0] bin[5:0] bias_en buf_en out_en ready
//
// Every output is the Q of a flop clocked by the same CLK edge, so the 24 level shifters and the
// ladder switches see all lines change together (no decode skew at the ladder, no glitch on an
// enable). The decoder sits in front of the flops: the output flops are the code register.
//
// Timeline, with n = CLK edges since the first edge that sees the synchronised EN high:
//   n = 0        bias_en rises, code lines start to follow CODE
//   n = C_BUF    buf_en rises   (bias settled)
//   n = C_OUT    out_en rises   (buffer settled on the code with the switch open)
//   n = C_READY  ready rises    (VOUT within 1 LSB; C_READY is set from the worst corner)
// EN rising just after a CLK edge reaches bias_en in 3 edges (two synchroniser flops, then the
// output flop): about 0.3 us at 10 MHz, so ready follows EN by (3 + C_READY) clocks.
//
// Power-down (EN low):
//   - out_en and ready drop at the first edge that sees the synchronised EN low; the code lines
//     drop to 0 on that edge too (every leg on VREFL: no reference current).
//   - buf_en and bias_en drop one edge later when the output switch was closed, so the switch
//     opens and the pull-down holds VOUT before the buffer collapses (break before make).
//   - Before out_en has risen nothing is connected to the pin, so an EN fall during wake-up
//     returns everything to power-down on that first edge.
// RST_N low clears every flop at once, whatever the clock does (asynchronous assert); its
// release passes through a two-flop reset synchroniser so that no flop leaves reset on a
// different edge from the others.
//
// During wake-up the code lines follow CODE on every edge (registered, with the decoder), from
// n = 0: the ladder and the buffer settle on the present code while the output switch is still
// open, and a code that changes during wake-up is simply the new code, with no special state.
// READY times the wake-up only; a code step after READY settles within the settling row (2 us).

module isavo_ctrl #(
  parameter int unsigned C_BUF   = 10,  // counts of 100 ns: bias start-up (<= 1 us budget)
  parameter int unsigned C_OUT   = 20,  // buffer biased and settled with the switch open
  parameter int unsigned C_READY = 40   // VOUT from 0 V to within 1 LSB after out_en
) (
  input  logic        clk,
  input  logic        rst_n,     // asynchronous assert, synchronous release
  input  logic        en,        // asynchronous; 1 = active, 0 = power-down
  input  logic [9:0]  code,      // sampled on clk; binary, straight
  output logic [14:0] therm,     // therm[i] = code[9:6] > i, MSB legs to VREFH
  output logic [5:0]  bin,       // code[5:0], R-2R legs to VREFH
  output logic        bias_en,
  output logic        buf_en,
  output logic        out_en,
  output logic        ready
);

  // The counter only has to reach C_READY; it holds there while awake.
  localparam int unsigned CW = $clog2(C_READY + 1);

  // The order bias -> buffer -> switch -> ready is what protects the pin; refuse any other.
  if (!(C_BUF > 0 && C_BUF < C_OUT && C_OUT < C_READY)) begin : g_count_order
    $error("isavo_ctrl: the counts must rise, 0 < C_BUF < C_OUT < C_READY");
  end

  // ---- Reset synchroniser: cleared at once by rst_n, released two edges after rst_n rises.
  logic rst_meta, rst_sync_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) {rst_sync_n, rst_meta} <= 2'b00;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};
  end

  // ---- EN synchroniser: two flops, cleared by reset so power-down is the reset state.
  logic en_meta, en_s;
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) {en_s, en_meta} <= 2'b00;
    else             {en_s, en_meta} <= {en_meta, en};
  end

  // ---- Wake-up counter: edges since wake-up began; 0 in power-down, holds at C_READY.
  logic [CW-1:0] count;
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n)                count <= '0;
    else if (!en_s)                 count <= '0;
    else if (count != CW'(C_READY)) count <= count + 1'b1;
  end

  // ---- 4-to-15 thermometer decoder in front of the code register.
  logic [14:0] therm_d;
  for (genvar i = 0; i < 15; i++) begin : g_therm
    assign therm_d[i] = (code[9:6] > 4'(i));
  end

  // ---- Output flops: code register and enables, all on one edge.
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      therm   <= '0;
      bin     <= '0;
      bias_en <= 1'b0;
      buf_en  <= 1'b0;
      out_en  <= 1'b0;
      ready   <= 1'b0;
    end else begin
      // Code lines live only while awake; 0 in power-down.
      therm   <= en_s ? therm_d   : '0;
      bin     <= en_s ? code[5:0] : '0;
      // Awake: each enable rises at its count. Asleep: out_en and ready drop now; the buffer
      // and the bias stay on for one more edge only if the output switch was closed.
      out_en  <= en_s && (count >= CW'(C_OUT));
      ready   <= en_s && (count >= CW'(C_READY));
      buf_en  <= en_s ? (count >= CW'(C_BUF)) : out_en;
      bias_en <= en_s || out_en;
    end
  end

endmodule
