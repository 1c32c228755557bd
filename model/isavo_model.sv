// isavo_model -- real-number model of isavo_analog (spice/isavo_analog.spice), the same ports
//
// Static transfer: the ladder is solved as its network for each code (nodal analysis of nine
// nodes: the two reference pins behind their 10 ohm, vlad and the six R-2R nodes n0..n5); every
// leg is its two units plus the on-resistance of the switch on its side; the buffer is a gain of
// 1/beta with its input offset (a function of the input, the pair's common-mode dependence) and
// the loop gain T(vo); the output switch carries no DC current.
//
//   VOUT_final = (vlad - vos(vlad)) / beta * T(vo) / (1 + T(vo))
//
// Supply monitor (isavo_mon): with VDDL under vddl_trip or VDDA under VDDL + vdda_margin every shifter is
// reset (every leg on VREFL; bias, buffer and switch off; the pin held low); pok_l, the line into
// the sequencer, rises t_pok after both supplies are back, so that the sequencer starts again from
// its reset and wakes in its order.
//
// Dynamics on a fixed 10 ns step: code changes settle as one pole, tau_settle; after out_en rises
// with the buffer ready, the soft-closing switch conducts after t_dead and VOUT then settles with
// tau_settle, t_dead chosen so that VOUT is within 1 LSB of full scale at t_wake after out_en;
// with out_en or the bias off the pull-down holds the pin at 0 V with tau_pd.
//
// Misuse, visibly wrong (design review DR7, sequencer order): if the output switch closes while
// the buffer is not enabled or not yet biased, vo is held at 0 V by the buffer's power-down
// devices and the model latches the pin at 0 V until out_en falls again, with a warning; a
// correct value never appears in that case.
//
// Parameters: built-in defaults are the design's tt figures (set_defaults names the run);
// +isavo_params=FILE replaces any of them from "name value" lines (SI units, # comments).
// An unknown name, a garbled line or an unreadable file is $fatal.
`timescale 1ns/1ps
module isavo_model (
  input  real         VDDA, VDDL, VSS, VREFH, VREFL,  // volts; VREFH/VREFL: the bench's sources
  output real         VOUT,                           // volts at the pin
  input  logic [14:0] therm_l,                        // 1.8 V lines as in isavo_analog (therm_l14..0)
  input  logic [5:0]  bin_l,
  input  logic        bias_en_l, buf_en_l, out_en_l,
  output logic        pok_l                           // VDDA in range and VDDL present, delayed
);
  localparam real DT_NS = 10.0;     // fixed time step of the dynamics
  localparam int  NLG = 15;         // buffer grid: vo = 0.2 + 0.1 i V (T), vin = 0.1 + 0.05 i V (vos)

  // ---- parameters (SI units)
  real r_leg [0:14];  // MSB leg k: its two units RT_kA + RT_kB, ohm
  real r_bit [0:5];   // R-2R bit j: RB_jA + RB_jB, ohm
  real r_ser [0:4];   // RS_j between n(j+1) and n(j), one unit, ohm
  real r_out;         // RO between n5 and vlad, one unit, ohm
  real r_term;        // terminator RXA + RXB, ohm
  real ron_h;         // switch on-resistance, VREFH side (source at 0.8 V, body effect), ohm
  real ron_l;         // switch on-resistance, VREFL side (also the terminator's), ohm
  real r_ref_h;       // the bench's series resistance at VREFH, ohm
  real r_ref_l;       // the bench's series resistance at VREFL, ohm
  real beta;          // feedback divider ratio Rg / (Rf + Rg)
  real vos [0:NLG-1];        // buffer input offset at vin = 0.1 + 0.05 i V, V (the pair's CMRR)
  real loop_gain [0:NLG-1];  // loop gain T at vo = 0.2 + 0.1 i V, V/V
  real tau_settle;    // small-step settling constant into 20 pF, s
  real t_wake;        // out_en rising to VOUT within 1 LSB of full scale, s
  real t_bias;        // bias_en rising to the bias settled, s
  real tau_pd;        // pull-down time constant of the pin, s
  real vdda_margin;   // the monitor's VDDA-good compare: VDDA above VDDL + vdda_margin (|Vtp|), V
  real vddl_trip;     // the monitor's VDDL threshold, V
  real t_pok;         // both supplies back to pok_l rising, s

  task automatic set_defaults;
    // The design's tt figures: signoff sim signoff/isavo.toml model --corner tt (run folder
    // build/scratch/model_tt, tree of commit 99b9c7d; isavo_params.txt there, rounded).
    real lg [0:NLG-1] = '{1.3207e+05, 2.6751e+05, 3.6629e+05, 4.3153e+05, 4.7466e+05, 5.0336e+05, 5.2222e+05, 5.3402e+05, 5.4054e+05, 5.4294e+05, 5.4199e+05, 5.3824e+05, 5.3208e+05, 5.2378e+05, 5.1352e+05};
    real os [0:NLG-1] = '{88.344e-6, 88.882e-6, 89.144e-6, 89.332e-6, 89.493e-6, 89.640e-6, 89.783e-6, 89.924e-6, 90.064e-6, 90.206e-6, 90.349e-6, 90.495e-6, 90.643e-6, 90.793e-6, 90.946e-6};
    // every unit pair (res_high_po W 1.41 L 415 as two extracted 207.5 um segments) is equal
    for (int k = 0; k < 15; k++) r_leg[k] = 192072.6;
    for (int j = 0; j < 6; j++)  r_bit[j] = 192072.6;
    for (int j = 0; j < 5; j++)  r_ser[j] = 96036.3;
    r_out   = 96036.3;
    r_term  = 192072.6;
    ron_h   = 70.655;
    ron_l   = 53.926;
    r_ref_h = 10.0;      // the bench's series resistors, not extracted
    r_ref_l = 10.0;
    beta    = 0.5;       // 0.499999999983: Rf = Rg
    for (int i = 0; i < NLG; i++) begin loop_gain[i] = lg[i]; vos[i] = os[i]; end
    tau_settle = 97.99e-9;
    t_wake     = 1.0582e-6;
    t_bias     = 144.5e-9;
    tau_pd     = 28.84e-9;
    // the supply monitor at tt: lok falls at VDDL 0.85 V (it rises again at 0.96 V; the model
    // keeps one threshold), VDDA good trips at 2.29 V with VDDL at 1.8 V (a scratch deck of
    // isavo_mon alone, commit eac22d7), pok_l held 1.71 us after VDDL is back at 1.6 V (supply_order
    // bench, pok_hold_us at tt, signoff sim on eac22d7)
    vdda_margin = 0.49;
    vddl_trip   = 0.85;
    t_pok       = 1.71e-6;
  endtask

  // ---- parameter file: "name value" lines
  function automatic bit set_param(input string name, input real v);
    int idx, u;
    byte ch;
    string stem;
    set_param = 1;
    if      (name == "r_out")      r_out = v;
    else if (name == "r_term")     r_term = v;
    else if (name == "ron_h")      ron_h = v;
    else if (name == "ron_l")      ron_l = v;
    else if (name == "r_ref_h")    r_ref_h = v;
    else if (name == "r_ref_l")    r_ref_l = v;
    else if (name == "beta")       beta = v;
    else if (name == "tau_settle") tau_settle = v;
    else if (name == "t_wake")     t_wake = v;
    else if (name == "t_bias")     t_bias = v;
    else if (name == "tau_pd")     tau_pd = v;
    else if (name == "vdda_margin") vdda_margin = v;
    else if (name == "vddl_trip")  vddl_trip = v;
    else if (name == "t_pok")      t_pok = v;
    else begin
      // indexed names: r_leg_K, r_bit_J, r_ser_J, loop_gain_I, vos_I (one or two decimal digits)
      set_param = 0;
      u = -1;
      for (int n = name.len() - 1; n > 0; n--) begin ch = name[n]; if (ch == 8'h5f) begin u = n; break; end end
      if (u > 0 && name.len() - u - 1 >= 1 && name.len() - u - 1 <= 2) begin
        stem = name.substr(0, u - 1);
        idx = 0;
        for (int c = u + 1; c < name.len(); c++) begin
          ch = name[c];
          if (idx >= 0 && ch >= 8'h30 && ch <= 8'h39) idx = idx * 10 + int'(ch) - 48;
          else idx = -1;
        end
        if (idx >= 0) begin
          if      (stem == "r_leg" && idx < 15)       begin r_leg[idx] = v; set_param = 1; end
          else if (stem == "r_bit" && idx < 6)        begin r_bit[idx] = v; set_param = 1; end
          else if (stem == "r_ser" && idx < 5)        begin r_ser[idx] = v; set_param = 1; end
          else if (stem == "loop_gain" && idx < NLG)  begin loop_gain[idx] = v; set_param = 1; end
          else if (stem == "vos" && idx < NLG)        begin vos[idx] = v; set_param = 1; end
        end
      end
    end
  endfunction

  task automatic read_params(input string file);
    int fd, n, lineno;
    string line, name, rest;
    real v;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "isavo_model: cannot read parameter file %s", file);
    lineno = 0;
    while ($fgets(line, fd) > 0) begin
      lineno++;
      // strip a comment and trailing white space
      for (int c = 0; c < line.len(); c++)
        if (line[c] == "#") begin line = line.substr(0, c - 1); break; end
      while (line.len() > 0 && (line[line.len()-1] == "\n" || line[line.len()-1] == "\r" ||
             line[line.len()-1] == " " || line[line.len()-1] == "\t"))
        line = line.substr(0, line.len() - 2);
      while (line.len() > 0 && (line[0] == " " || line[0] == "\t"))
        line = line.substr(1, line.len() - 1);
      if (line.len() == 0) continue;
      name = ""; rest = "";
      n = $sscanf(line, "%s %g %s", name, v, rest);   // rest: anything after the value
      if (rest.len() > 0) n = 3;
      if (n != 2) $fatal(1, "isavo_model: %s line %0d garbled: '%s'", file, lineno, line);
      if (!set_param(name, v)) $fatal(1, "isavo_model: %s line %0d: unknown parameter '%s'", file, lineno, name);
    end
    $fclose(fd);
  endtask

  // ---- the ladder: nodal solution for one code
  // nodes x = [h, l, vlad, n0 .. n5]; h and l are the reference pins behind r_ref_h and r_ref_l.
  // Each branch is a conductance between two nodes; the references are Norton sources at h and l.
  localparam int N = 9;
  localparam int H = 0, L = 1, VL = 2, N0 = 3;
  localparam int NBR = 28;   // 15 legs, 6 bits, 5 series units, RO, the terminator

  function automatic real ladder_vlad(input logic [14:0] t, input logic [5:0] b,
                                      input real vh, input real vl);
    int  na [0:NBR-1];
    int  nb [0:NBR-1];
    real y  [0:NBR-1];
    real g  [0:N*N-1];
    real i  [0:N-1];
    real x  [0:N-1];
    real m, s, tmp;
    int  p, e;
    e = 0;
    // MSB legs between vlad and the side their switch selects
    for (int k = 0; k < 15; k++) begin
      na[e] = VL; nb[e] = t[k] ? H : L; y[e] = 1.0 / (r_leg[k] + (t[k] ? ron_h : ron_l)); e++;
    end
    // R-2R: the bit legs, the series units, the output unit, the terminator (always on VREFL)
    for (int j = 0; j < 6; j++) begin
      na[e] = N0 + j; nb[e] = b[j] ? H : L; y[e] = 1.0 / (r_bit[j] + (b[j] ? ron_h : ron_l)); e++;
    end
    for (int j = 0; j < 5; j++) begin
      na[e] = N0 + j + 1; nb[e] = N0 + j; y[e] = 1.0 / r_ser[j]; e++;
    end
    na[e] = N0 + 5; nb[e] = VL; y[e] = 1.0 / r_out;           e++;
    na[e] = N0;     nb[e] = L;  y[e] = 1.0 / (r_term + ron_l); e++;
    for (int r = 0; r < N*N; r++) g[r] = 0.0;
    for (int r = 0; r < N; r++) i[r] = 0.0;
    for (int q = 0; q < NBR; q++) begin
      g[na[q]*N+na[q]] += y[q]; g[nb[q]*N+nb[q]] += y[q];
      g[na[q]*N+nb[q]] -= y[q]; g[nb[q]*N+na[q]] -= y[q];
    end
    g[H*N+H] += 1.0 / r_ref_h; i[H] = vh / r_ref_h;
    g[L*N+L] += 1.0 / r_ref_l; i[L] = vl / r_ref_l;
    // Gaussian elimination with partial pivoting, then back substitution
    for (int c = 0; c < N; c++) begin
      p = c;
      for (int r = c + 1; r < N; r++)
        if ((g[r*N+c] < 0.0 ? -g[r*N+c] : g[r*N+c]) > (g[p*N+c] < 0.0 ? -g[p*N+c] : g[p*N+c])) p = r;
      if (p != c) begin
        for (int q = 0; q < N; q++) begin tmp = g[c*N+q]; g[c*N+q] = g[p*N+q]; g[p*N+q] = tmp; end
        tmp = i[c]; i[c] = i[p]; i[p] = tmp;
      end
      for (int r = c + 1; r < N; r++) begin
        m = g[r*N+c] / g[c*N+c];
        for (int q = c; q < N; q++) g[r*N+q] -= m * g[c*N+q];
        i[r] -= m * i[c];
      end
    end
    for (int r = N - 1; r >= 0; r--) begin
      s = i[r];
      for (int q = r + 1; q < N; q++) s -= g[r*N+q] * x[q];
      x[r] = s / g[r*N+r];
    end
    return x[VL];
  endfunction

  // ---- the buffer: vo = (vin - vos(vin)) / beta * T / (1 + T), T(vo); each linear on its grid
  function automatic real vos_at(input real vin);   // vin = 0.1 + 0.05 i V
    real u;
    int i;
    u = (vin - 0.1) / 0.05;
    if (u <= 0.0) return vos[0];
    if (u >= NLG - 1) return vos[NLG-1];
    i = int'($floor(u));
    return vos[i] + (u - i) * (vos[i+1] - vos[i]);
  endfunction

  function automatic real loop_gain_at(input real vo);   // vo = 0.2 + 0.1 i V
    real u;
    int i;
    u = (vo - 0.2) / 0.1;
    if (u <= 0.0) return loop_gain[0];
    if (u >= NLG - 1) return loop_gain[NLG-1];
    i = int'($floor(u));
    return loop_gain[i] + (u - i) * (loop_gain[i+1] - loop_gain[i]);
  endfunction

  function automatic real buffer_out(input real vin);
    real vo, tl, e;
    e = vin - vos_at(vin);
    vo = e / beta;
    for (int it = 0; it < 4; it++) begin   // T depends on vo; it varies slowly, so 4 passes suffice
      tl = loop_gain_at(vo);
      vo = e / beta * tl / (1.0 + tl);
    end
    return vo;
  endfunction

  // ---- the level shifters, the static target and the dynamics, on the fixed step
  localparam real VFS_NOM = 1.6;               // full scale at the nominal references, V
  localparam real LSB_NOM = 1.4 / 1024.0;      // nominal LSB, V
  logic vdda_ok, vddl_ok, bias_en, buf_en, out_en;
  logic [14:0] t_eff, t_prev;
  logic [5:0]  b_eff, b_prev;
  real vh_prev, vl_prev;
  real vlad, vo_final;                  // the code's static vlad and vo
  real t_bias_on, t_out_on;             // when bias_en and out_en rose, ns (-1: off)
  real t_sup_on;                        // since when both supplies are in range, ns (-1: not)
  real t_dead_ns, vout_r, a_set, a_pd;
  bit  bias_ready, collapsed, sw_on, first;

  initial begin
    string file;
    set_defaults();
    if ($value$plusargs("isavo_params=%s", file)) read_params(file);
    vout_r = 0.0; collapsed = 0; first = 1;
    t_bias_on = -1.0; t_out_on = -1.0; t_sup_on = -1.0;
    pok_l = 1'b0;
    // soft-closing switch: dead time, then one pole; within 1 LSB of full scale at t_wake (one
    // step early, so that the sampled dynamics are inside 1 LSB at t_wake itself)
    t_dead_ns = (t_wake - tau_settle * $ln(VFS_NOM / LSB_NOM)) * 1e9 - DT_NS;
    if (t_dead_ns < 0.0) t_dead_ns = 0.0;
    a_set = 1.0 - $exp(-DT_NS * 1e-9 / tau_settle);
    a_pd  = 1.0 - $exp(-DT_NS * 1e-9 / tau_pd);
    VOUT = 0.0;
  end

  always #(DT_NS) begin
    // the supply monitor resets every shifter while a supply is out; an unknown line counts as off
    vdda_ok = (VDDA - VDDL) > vdda_margin;
    vddl_ok = (VDDL - VSS) > vddl_trip;
    if (!(vdda_ok && vddl_ok)) t_sup_on = -1.0; else if (t_sup_on < 0.0) t_sup_on = $realtime;
    pok_l = t_sup_on >= 0.0 && $realtime - t_sup_on >= t_pok * 1e9;
    bias_en = vdda_ok && vddl_ok && (bias_en_l === 1'b1);
    buf_en  = vdda_ok && vddl_ok && (buf_en_l === 1'b1);
    out_en  = vdda_ok && vddl_ok && (out_en_l === 1'b1);
    // code shifters are reset by the bias enable's complement: every leg on VREFL
    for (int k = 0; k < 15; k++) t_eff[k] = bias_en && (therm_l[k] === 1'b1);
    for (int j = 0; j < 6; j++)  b_eff[j] = bias_en && (bin_l[j] === 1'b1);
    // the static target, solved again when the code or a reference moves
    if (first || t_eff != t_prev || b_eff != b_prev || VREFH != vh_prev || VREFL != vl_prev) begin
      vlad = ladder_vlad(t_eff, b_eff, VREFH - VSS, VREFL - VSS);
      vo_final = buffer_out(vlad);
      t_prev = t_eff; b_prev = b_eff; vh_prev = VREFH; vl_prev = VREFL; first = 0;
    end
    // enable times; the bias has started t_bias after its enable
    if (!bias_en) t_bias_on = -1.0; else if (t_bias_on < 0.0) t_bias_on = $realtime;
    if (!out_en)  t_out_on  = -1.0; else if (t_out_on  < 0.0) t_out_on  = $realtime;
    bias_ready = t_bias_on >= 0.0 && $realtime - t_bias_on >= t_bias * 1e9;
    // the output switch: closing onto a buffer not enabled or not biased latches the pin low
    if (!out_en || !bias_en) collapsed = 0;
    else if (!collapsed && (!buf_en || !bias_ready)) begin
      collapsed = 1;
      $display("isavo_model: %0.1f ns: output switch closed with the buffer %0s; VOUT held at 0 V until out_en falls",
               $realtime, buf_en ? "not yet biased" : "not enabled");
    end
    sw_on = out_en && bias_en && buf_en && !collapsed && $realtime - t_out_on >= t_dead_ns;
    if (!(out_en && bias_en) || collapsed) vout_r = vout_r - a_pd * vout_r;   // pull-down, tau_pd
    else if (sw_on) vout_r = vout_r + a_set * (vo_final - vout_r);            // one pole, tau_settle
    VOUT = VSS + vout_r;
  end
endmodule
