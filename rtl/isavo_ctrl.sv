// isavo_ctrl -- ISAVO control logic (1.8 V domain, sky130_fd_sc_hd)
// Outputs: each the Q of a flop on the same CLK edge (no decode skew at the ladder).
// Wake-up, in CLK edges from bias_en: buf_en at C_BUF, out_en at C_OUT, ready at C_READY.
// Power-down: out_en, ready and the code lines on the first edge; buf_en and bias_en one later.
// RST_N and POK: either low asserts reset asynchronously; release through a two-flop synchroniser.

module isavo_ctrl #(
  parameter int unsigned C_BUF   = 8,   // counts of 100 ns: bias start-up (0.26 us at worst, startup bench)
  parameter int unsigned C_OUT   = 18,  // buffer biased and settled with the switch open (1 us)
  parameter int unsigned C_READY = 44   // VOUT within 1 LSB and the switch's gates at their rails,
                                        // READY within 5 us of EN with the synchroniser
) (
  input  logic        clk,
  input  logic        rst_n,     // asynchronous assert, synchronous release
  input  logic        pok,       // from the analog core: VDDA good and VDDL present; low clears as rst_n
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

  // ---- Reset synchroniser: cleared at once by rst_n or pok, released two edges after both are high.
  // pok low means VDDA out of range or VDDL just returned (the flops lost their state with it).
  logic rst_in_n, rst_meta, rst_sync_n;
  assign rst_in_n = rst_n & pok;
  always_ff @(posedge clk or negedge rst_in_n) begin
    if (!rst_in_n) {rst_sync_n, rst_meta} <= 2'b00;
    else        {rst_sync_n, rst_meta} <= {rst_meta, 1'b1};
  end

  // ---- EN synchroniser: two flops, cleared by reset so power-down is the reset state.
  // EN just after an edge reaches bias_en on the third edge (about 0.3 us at 10 MHz).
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
      // Code lines follow CODE on every edge while awake (also during wake-up, with the
      // switch open); 0 in power-down, so every leg sits on VREFL.
      therm   <= en_s ? therm_d   : '0;
      bin     <= en_s ? code[5:0] : '0;
      // Awake: each enable rises at its count. Asleep: out_en and ready drop now; the buffer
      // and the bias stay on for one more edge only if the output switch was closed (break
      // before make), so an EN fall before out_en drops everything on one edge.
      out_en  <= en_s && (count >= CW'(C_OUT));
      ready   <= en_s && (count >= CW'(C_READY));
      buf_en  <= en_s ? (count >= CW'(C_BUF)) : out_en;
      bias_en <= en_s || out_en;
    end
  end

endmodule
