// isavo_ctrl_tb -- self-checking bench of the sequencer around the real-number model (ctrl_bench)
//
// isavo_ctrl with its default counts drives isavo_model (model/isavo_model.sv) as the macro
// wires them. CLK edges at 50 ns + k 100 ns; EN, RST_N and CODE move 2 ns after an edge. Every
// failed check adds one to `failures`, printed at the end as "failures = N" with the first
// messages. Checked at every falling CLK edge (mid-cycle, all flops settled):
//   order     buf_en only with bias_en, out_en only with buf_en, ready only with out_en;
//   lines     therm/bin equal CODE's decode one edge after an edge where the synchronised EN
//             was high, else 0 (a reference synchroniser of the pins), and 0 whenever bias_en is 0;
//   counts    buf_en, out_en and ready rise C_BUF, C_OUT, C_READY edges after bias_en; bias_en
//             rises on the third edge after EN (EN 2 ns after an edge); READY within 5 us of EN and at least C_READY edges after pok rose;
//   pin low   |VOUT| < 10 mV once out_en has been low for 1 us;
//   READY     at each READY rise, VOUT within 1 LSB of its final value (VOUT 5 us later, code,
//             EN and READY unchanged) and that final within 2 LSB of the ideal transfer
//             2 (VREFL + (VREFH - VREFL) CODE/1024); every READY rise is judged.
// The scenarios: reset with EN low and CODE moving; wake-up at 1023; codes; power-down after
// activity; EN dropped before and after out_en; an EN glitch and a real EN drop, then a full
// wake-up; codes changing during wake-up; RST_N before READY and after it; then the supplies:
// VDDL lost while awake and back with EN still high, and VDDA arriving after VDDL with EN high.
// The sequencer's line pok comes from the model's supply monitor (pok_l): low, it clears the
// sequencer as RST_N does; it must stay low for at least two edges after VDDL is back, no output
// may be high while it is low, and READY never comes while VDDA is out of range.
`timescale 1ns/1ps
module isavo_ctrl_tb;
  // The plan's counts (architecture, Blocks and ports), in edges of the 100 ns CLK.
  localparam int C_BUF = 8, C_OUT = 18, C_READY = 44;
  localparam real VREFH = 0.8, VREFL = 0.1;
  localparam real LSB = 2.0 * (VREFH - VREFL) / 1024.0;   // 1.367 mV at the pin
  localparam real T_CLK = 100.0;                         // ns

  logic        clk = 1'b0, rst_n = 1'b0, en = 1'b0;
  logic [9:0]  code = '0;
  logic [14:0] therm;
  logic [5:0]  bin;
  logic        bias_en, buf_en, out_en, ready, pok;
  real         vout;
  real         vdda = 3.3, vddl = 1.8;   // the supplies, moved by the last two scenarios

  isavo_ctrl dut (.clk, .rst_n, .pok, .en, .code, .therm, .bin, .bias_en, .buf_en, .out_en, .ready);
  isavo_model model (.VDDA(vdda), .VDDL(vddl), .VSS(0.0), .VREFH(VREFH), .VREFL(VREFL), .VOUT(vout),
                     .therm_l(therm), .bin_l(bin), .bias_en_l(bias_en), .buf_en_l(buf_en),
                     .out_en_l(out_en), .pok_l(pok));

  initial begin #50; forever #(T_CLK / 2) clk = ~clk; end   // rising edges at 50 + k 100 ns

  // ---- failures
  int failures = 0, ready_rises = 0, ready_judged = 0;
  function automatic void check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("ctrl_bench: FAIL at %0.0f ns: %s", $realtime, what);
    end
  endfunction

  function automatic logic [14:0] therm_of(input logic [9:0] c);
    for (int i = 0; i < 15; i++) therm_of[i] = (c[9:6] > 4'(i));
  endfunction
  function automatic real ideal(input logic [9:0] c);
    return 2.0 * (VREFL + (VREFH - VREFL) * c / 1024.0);
  endfunction
  function automatic real absr(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // ---- edge count: index of the last rising CLK edge
  int ne = 0;
  always @(posedge clk) ne++;

  // ---- reference of the synchronised EN from the pins (plan: RST_N and pok released through two
  // flops, EN through two flops cleared by it); the code lines it implies, one edge later
  logic r_rst1, r_rst2, r_en1, r_en2;
  logic [14:0] exp_therm;
  logic [5:0]  exp_bin;
  wire  r_clr_n = rst_n & pok;
  always @(posedge clk or negedge r_clr_n)
    if (!r_clr_n) {r_rst2, r_rst1} <= 2'b00; else {r_rst2, r_rst1} <= {r_rst1, 1'b1};
  always @(posedge clk or negedge r_rst2)
    if (!r_rst2) {r_en2, r_en1} <= 2'b00; else {r_en2, r_en1} <= {r_en1, en};
  always @(posedge clk or negedge r_rst2)
    if (!r_rst2) begin exp_therm <= '0; exp_bin <= '0; end
    else begin exp_therm <= r_en2 ? therm_of(code) : '0; exp_bin <= r_en2 ? code[5:0] : '0; end

  // ---- mid-cycle monitor
  logic p_bias = 0, p_buf = 0, p_out = 0, p_ready = 0;
  int   e_bias = -1000, e_en = -1000;   // edge of the last bias_en rise; edge after which EN rose
  int   e_pok_rise = -1000;             // edge before which pok last rose (review of the plan, Q3)
  real  t_en = -1.0, t_out_low = 0.0;   // EN's last rise; since when out_en is low (ns)
  bit   woke_ok = 0;                    // bias_en rose in this wake-up with the right counts so far
  always @(negedge clk) begin
    check(!buf_en || bias_en, "buf_en high with bias_en low");
    check(!out_en || buf_en,  "out_en high with buf_en low (switch closed on an unready buffer)");
    check(!ready  || out_en,  "ready high with out_en low");
    check(therm == exp_therm && bin == exp_bin,
          $sformatf("code lines therm %h bin %h, expected %h %h", therm, bin, exp_therm, exp_bin));
    check(bias_en || (therm == '0 && bin == '0), "code lines not 0 with bias_en low");
    if (bias_en && !p_bias) begin
      e_bias = ne;
      if (e_en >= 0)
        check(ne - e_en == 3, $sformatf("bias_en rose %0d edges after EN, expected 3", ne - e_en));
      e_en = -1000;
    end
    if (buf_en && !p_buf)
      check(ne - e_bias == C_BUF, $sformatf("buf_en rose %0d edges after bias_en, expected %0d", ne - e_bias, C_BUF));
    if (out_en && !p_out)
      check(ne - e_bias == C_OUT, $sformatf("out_en rose %0d edges after bias_en, expected %0d", ne - e_bias, C_OUT));
    if (ready && !p_ready) begin
      check(ne - e_bias == C_READY, $sformatf("ready rose %0d edges after bias_en, expected %0d", ne - e_bias, C_READY));
      check(ne - e_pok_rise >= C_READY, $sformatf("ready rose %0d edges after pok rose, expected %0d or more", ne - e_pok_rise, C_READY));
      if (t_en >= 0.0)
        check($realtime - t_en <= 5000.0, $sformatf("READY %0.0f ns after EN, over 5 us", $realtime - t_en));
    end
    if (!out_en && p_out) t_out_low = $realtime;
    if (!out_en && $realtime - t_out_low >= 1000.0)
      check(absr(vout) < 10e-3, $sformatf("pin not held low: VOUT %0.4f V, out_en low for %0.0f ns",
                                           vout, $realtime - t_out_low));
    {p_bias, p_buf, p_out, p_ready} = {bias_en, buf_en, out_en, ready};
  end

  // ---- the supply line: every output 0 while pok is low (checked 1 ns after it falls and at
  // every falling edge); no READY while VDDA is under its range (3.0 V); pok low for at least two
  // rising edges after VDDL came back over 1.62 V
  int  pok_edges_low = 0;           // rising edges seen with pok low since VDDL came back
  bit  vddl_back = 0;
  always @(negedge pok) begin #1 all_low("1 ns after pok fell"); end
  always @(negedge clk) if (!pok) all_low("pok low");
  always @(negedge clk) check(!ready || vdda >= 3.0, $sformatf("READY high with VDDA at %0.2f V", vdda));
  always @(posedge clk) if (vddl_back && !pok) pok_edges_low++;
  always @(posedge pok) e_pok_rise = ne;
  always @(posedge pok) if (vddl_back) begin
    check(pok_edges_low >= 2, $sformatf("pok rose %0d rising edges after VDDL came back, expected 2 or more",
                                        pok_edges_low));
    vddl_back = 0;
  end

  // ---- READY rise: VOUT within 1 LSB of its final value, the final on the ideal line
  always @(posedge ready) begin
    real v_ready, v_final;
    logic [9:0] c;
    bit held;
    ready_rises++;
    v_ready = vout; c = code; held = 1;
    for (int k = 0; k < 50 && held; k++) begin   // 50 x 100 ns = 5 us
      #(T_CLK);
      held = ready && en && rst_n && code == c;
    end
    if (held) begin
      v_final = vout;
      ready_judged++;
      check(absr(v_ready - v_final) <= LSB,
            $sformatf("READY rose with VOUT %0.5f V, %0.2f LSB from its final %0.5f V (code %0d)",
                      v_ready, (v_ready - v_final) / LSB, v_final, c));
      check(absr(v_final - ideal(c)) <= 2.0 * LSB,
            $sformatf("VOUT final %0.5f V at code %0d, %0.2f LSB off the ideal %0.5f V",
                      v_final, c, (v_final - ideal(c)) / LSB, ideal(c)));
    end
  end

  // ---- stimulus helpers: every move 2 ns after a rising edge
  task automatic after_edge(input int n = 1);
    repeat (n) @(posedge clk);
    #2;
  endtask
  task automatic set_en(input bit v);
    en = v;
    if (v) begin e_en = ne; t_en = $realtime; end
  endtask
  // wait for READY, at most n edges; false if it never came
  task automatic wait_ready(input int n, output bit came);
    came = 0;
    for (int k = 0; k < n && !came; k++) begin @(posedge clk); #1 came = ready; end
    #1;
  endtask
  // hold a code for n edges with READY high, then VOUT on the ideal line within 2 LSB
  task automatic hold_code(input logic [9:0] c, input int n);
    code = c;
    after_edge(n);
    check(ready, $sformatf("READY low while holding code %0d", c));
    check(absr(vout - ideal(c)) <= 2.0 * LSB,
          $sformatf("VOUT %0.5f V after %0d edges at code %0d, %0.2f LSB off the ideal %0.5f V",
                    vout, n, c, (vout - ideal(c)) / LSB, ideal(c)));
  endtask
  // pok rises between edges or on one (the model moves it on its 10 ns grid): the reset release
  // takes two edges and EN's synchroniser three, so bias_en rises on the fifth or sixth edge
  task automatic wake_after_pok(input string when);
    bit came;
    int e_pok;
    @(posedge pok); e_pok = ne; t_en = $realtime; e_en = -1000;
    wait_ready(60, came); check(came, $sformatf("no READY after %s", when));
    check(e_bias - e_pok == 5 || e_bias - e_pok == 6,
          $sformatf("bias_en rose %0d edges after pok (%s), expected 5 or 6", e_bias - e_pok, when));
  endtask
  task automatic all_low(input string when);
    check({bias_en, buf_en, out_en, ready} == 4'b0000 && therm == '0 && bin == '0,
          $sformatf("%s: outputs bias %b buf %b out %b ready %b therm %h bin %h, expected all 0",
                    when, bias_en, buf_en, out_en, ready, therm, bin));
  endtask

  initial begin
    bit came;
    int e0;
    // ---- Reset with EN low; CODE moves during it: every output stays 0.
    #2;
    code = 10'd1023; #300; code = 10'd341; #300;
    all_low("reset");
    after_edge(9);
    rst_n = 1'b1;                       // 952 ns
    after_edge(5); code = 10'd700; after_edge(25);
    all_low("power-down after reset, EN low");

    // ---- Wake-up at code 1023 (the longest slew), held; then codes on the line.
    code = 10'd1023; set_en(1);
    wait_ready(50, came); check(came, "no READY in 50 edges after EN (wake-up at 1023)");
    after_edge(55);                     // the READY check's 5 us, and more
    hold_code(10'd0, 40); hold_code(10'd1, 30); hold_code(10'd512, 30); hold_code(10'd63, 30);
    hold_code(10'd64, 30); hold_code(10'd682, 30); hold_code(10'd341, 30); hold_code(10'd1023, 40);

    // ---- Power-down after activity, pin low: out_en, ready and the lines drop on one edge
    // (the third after EN), buf_en and bias_en on the next (break before make).
    code = 10'd512; after_edge(40);
    set_en(0); e0 = ne;
    after_edge(2); check(out_en && ready && bias_en, "power-down began before the third edge after EN fell");
    after_edge(1);
    check(!out_en && !ready && therm == '0 && bin == '0 && buf_en && bias_en,
          "third edge after EN fell: expected out_en, ready and the lines 0, buffer and bias still on");
    after_edge(1); all_low("fourth edge after EN fell");
    after_edge(100);                    // 10 us of power-down, the pin monitored low

    // ---- EN dropped before out_en: everything drops on one edge, no READY.
    code = 10'd300; set_en(1);
    after_edge(15);                     // bias_en at edge 3, buf_en at 13
    check(bias_en && buf_en && !out_en, "15 edges after EN: expected bias and buffer on, switch open");
    set_en(0);
    after_edge(2); check(bias_en && buf_en, "wake-up ended before the third edge after EN fell");
    after_edge(1); all_low("third edge after EN fell before out_en");
    after_edge(20);

    // ---- EN dropped after out_en, before READY: out_en first, buffer and bias one edge later.
    code = 10'd800; set_en(1);
    after_edge(28);                     // out_en at edge 23, READY due at 43
    check(out_en && !ready, "28 edges after EN: expected the switch closed, no READY");
    set_en(0);
    after_edge(3); check(!out_en && !ready && buf_en && bias_en, "out_en not first to drop (EN fell before READY)");
    after_edge(1); all_low("fourth edge after EN fell before READY");
    after_edge(30);

    // ---- An EN glitch between edges (seen by no edge), then a real drop of three edges, then
    // EN high: the sequence starts again from its first count.
    code = 10'd150; set_en(1);
    after_edge(5); #30 en = 1'b0; #40 en = 1'b1;      // 32-72 ns after the edge: no edge sees it
    after_edge(5); check(bias_en && !buf_en, "after a glitch on EN: expected the bias on, buffer not yet");
    en = 1'b0; after_edge(3); set_en(1);              // low over three edges
    after_edge(1); all_low("EN low over three edges during wake-up");
    wait_ready(50, came); check(came, "no READY after EN rose again");
    after_edge(55);

    // ---- Codes changing during wake-up: 700 at EN, 300 with the switch open, 600 before READY.
    set_en(0); after_edge(30);
    code = 10'd700; set_en(1);
    after_edge(12); code = 10'd300;     // buffer enabled, switch open
    after_edge(16); code = 10'd600;     // switch closed at edge 23, READY due at 43
    wait_ready(30, came); check(came, "no READY with codes changing during wake-up");
    after_edge(55);

    // ---- RST_N during wake-up, after out_en: every output 0 at once (asynchronous), pin low;
    // with EN still high, a full wake-up after the release (bias_en on the fifth edge).
    set_en(0); after_edge(30);
    code = 10'd900; set_en(1);
    after_edge(30);
    check(out_en && !ready, "30 edges after EN: expected the switch closed, no READY");
    rst_n = 1'b0; #1 all_low("1 ns after RST_N fell during wake-up");
    after_edge(20); all_low("RST_N low for 2 us");
    rst_n = 1'b1; e_en = ne + 2; t_en = $realtime;    // two edges of reset release, then EN's three
    wait_ready(60, came); check(came, "no READY after RST_N released with EN high");
    after_edge(55);

    // ---- RST_N with READY high: every output 0 at once; then power-down.
    rst_n = 1'b0; #1 all_low("1 ns after RST_N fell with READY high");
    after_edge(20);
    set_en(0); rst_n = 1'b1; after_edge(30);
    all_low("power-down after reset released with EN low");

    // ---- VDDL lost while awake (READY high at code 777): pok falls and clears the sequencer at
    // once; VDDL back with EN still high: pok stays low two edges or more, then a full wake-up in
    // its order (bias_en on the fifth edge after pok rises: two of reset release, three of EN).
    code = 10'd777; set_en(1);
    wait_ready(50, came); check(came, "no READY before the VDDL loss");
    after_edge(55);
    for (int k = 1; k <= 18; k++) begin vddl = 1.8 - 0.1 * k; #50; end   // 1.8 V to 0 in 0.9 us
    check(!pok, "pok still high with VDDL at 0");
    after_edge(40);                     // 4 us without VDDL; the pin monitored low
    all_low("VDDL at 0 for 4 us");
    for (int k = 1; k <= 18; k++) begin vddl = 0.1 * k; #50; end          // back in 0.9 us
    vddl_back = 1; pok_edges_low = 0;
    wake_after_pok("VDDL came back with EN high");
    after_edge(55);

    // ---- VDDA lost with EN low, EN raised while it is out, VDDA back 10 us later: nothing wakes
    // and READY stays low until VDDA is in range; then the wake-up runs in its order.
    set_en(0); after_edge(30);
    vdda = 0.0; after_edge(5);
    check(!pok, "pok high with VDDA at 0");
    code = 10'd1023; set_en(1);
    after_edge(100);                    // 10 us of EN high with VDDA at 0
    all_low("EN high for 10 us with VDDA at 0");
    for (int k = 1; k <= 33; k++) begin vdda = 0.1 * k; #30; end          // 0 to 3.3 V in 1 us
    wake_after_pok("VDDA arrived with EN high");
    after_edge(55);

    // READY rises: the wake-ups at 1023, after the EN drop, with codes changing, after RST_N,
    // before the VDDL loss, after VDDL came back, after VDDA arrived.
    check(ready_rises == 7 && ready_judged == ready_rises,
          $sformatf("%0d READY rises judged of %0d, expected 7", ready_judged, ready_rises));
    $display("ready_rises = %0d", ready_rises);
    $display("failures = %0d", failures);
    $display("ctrl_bench: end at %0.0f ns", $realtime);
    $finish;
  end
endmodule
