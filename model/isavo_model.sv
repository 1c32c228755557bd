// isavo_model -- real-number model of isavo_analog (spice/isavo_analog.spice), the same ports
//
// Each parameter below names the block run of benches/model that gives it (ISAVO measurements,
// section model); every one is taken from that corner's run by benches/model/extract.py, none is
// fitted to the residual of this model's own equations.
//
// Ladder: solved as its network for each code (nodal analysis of nine nodes: the two reference pins
// behind their 10 ohm, vlad and the six R-2R nodes n0..n5); every leg is its two units plus the
// on-resistance of the switch on its side. A code change reaches vlad through the ladder's own lag,
//   vt' = (vo_final - vt) / tau_lad
// (vt: the buffer's target as it follows vlad, in output volts).
//
// Buffer, static: a non-inverting gain 1/beta with an input offset vos (a constant) and the loop
// gain T(vo), a function of the output (the driver nearing triode below the knee lg_vk):
//   1/T(vo) = lg_g0 + lg_g1 vo + lg_gk / (vo - lg_vk)
//   beta vo = vin - vos - E(vo),   E(vo) = beta * integral from vo_ref to vo of du / T(u)
// E is the input error that the finite gain costs away from the reference output vo_ref, where
// vos is defined (mid-scale). The output switch carries no DC current.
//
// Buffer, dynamics: the two-pole Miller loop. The first stage integrates the error into the Miller
// node u at no more than its slew rate sr_int; the output stage carries vo towards u with the
// output pole tau_2 into the load, its current limited to the slew rates sr_up and sr_dn:
//   u'  = clamp((vt - vo) / tau_d, -sr_int, +sr_int),   tau_d = 2 zeta / wn
//   vo' = clamp((u - vo) / tau_2,  -sr_dn,  +sr_up),     tau_2 = 1 / (2 zeta wn)
// so that vo'' + 2 zeta wn vo' + wn^2 vo = wn^2 vt for small steps. While the output stage is at
// its limit the first stage runs on at sr_int (it winds up) and the step overshoots. With the
// switch open vo carries no load: vo = u less the output stage's drop for the pin's current,
// (i_pin / C_load) tau_2.
//
// Output switch (isavo_outsw), from out_en: its NMOS half's gate ramps at sr_close from t_close,
// so the half is a source follower that carries the pin up at the ramp's rate; its overdrive at
// that current is vov_close (square law, I = (k/2) Vgt^2 = C sr_close at Vgt = vov_close, so
// k/C = 2 sr_close / vov_close^2). With Vgt = lvl + vov_close - pin (lvl: the ramp's level, the
// line the pin follows) and Vds = vo - pin, the pin's rate s = I / C is
//   s = sr_close (Vgt / vov_close)^2                        saturation, Vds >= Vgt
//   s = sr_close (2 Vgt - Vds) Vds / vov_close^2 = G Vds     triode, Vds < Vgt
// so as the pin nears vo the half goes into triode and its current tapers (about vov_close /
// sr_close, 0.15 us at tt), and the buffer carries s: vo = u - s tau_2. In triode G is taken at
// the sub-step's start and Vds = u - s tau_2 - pin solved with it: s = G (u - pin) / (1 + G tau_2).
// At t_full the PMOS half closes (the pin is joined to vo; the switch's r_on times 20 pF, about
// 1.6 ns, is below the model's step) and its gate kicks the pin by dv_full. With out_en or the
// bias off the switch opens and the pull-down takes the pin to 0 V with tau_pd.
//
// Supply monitor (isavo_mon): VDDL present falls below vddl_trip and rises above vddl_rise, VDDA good
// falls below vdda_trip and rises above vdda_rise (VDDA alone); while either is out every shifter is
// reset (every leg on VREFL; bias, buffer and switch off; the pin held low); pok_l, the line into
// the sequencer, rises t_pok after both supplies are back, so that the sequencer starts again from
// its reset and wakes in its order.
//
// Misuse (design review DR7, sequencer order): if the output switch closes while the buffer is not
// enabled or not yet biased, vo is held at 0 V by the buffer's power-down devices and the pin goes
// with it; the buffer then wakes into the load and slews up with its overshoot, as the circuit
// does. The model says so once, with a warning.
//
// The dynamics run on a fixed 10 ns step of ten 1 ns sub-steps, for the 20 pF load of the block
// runs. Parameters: built-in defaults are the design's tt figures (set_defaults names the run);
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
  localparam real DT_NS = 10.0;     // fixed time step of the enables, the monitor and the pull-down
  localparam int  NSUB = 10;        // sub-steps of the buffer's dynamics in each step (1 ns)

  // ---- parameters (SI units); the block run of benches/model that gives each, in brackets
  real r_leg [0:14];  // MSB leg k: its two units RT_kA + RT_kB, ohm                  [ladder_dc]
  real r_bit [0:5];   // R-2R bit j: RB_jA + RB_jB, ohm                               [ladder_dc]
  real r_ser [0:4];   // RS_j between n(j+1) and n(j), one unit, ohm                  [ladder_dc]
  real r_out;         // RO between n5 and vlad, one unit, ohm                        [ladder_dc]
  real r_term;        // terminator RXA + RXB, ohm                                    [ladder_dc]
  real ron_h;         // switch on-resistance, VREFH side (source at 0.8 V, body effect), ohm [ladder_dc]
  real ron_l;         // switch on-resistance, VREFL side (also the terminator's), ohm [ladder_dc]
  real r_ref_h;       // the bench's series resistance at VREFH, ohm (not extracted)
  real r_ref_l;       // the bench's series resistance at VREFL, ohm (not extracted)
  real tau_lad;       // the ladder's lag at vlad: its Elmore delay on a code step, s   [buf_step]
  real beta;          // feedback divider ratio v(fb) / v(vo)                          [buf_dc]
  real vos;           // input offset at vo_ref: vin - v(fb) - E(vo), mean of the points, V [buf_dc]
  real lg_g0, lg_g1, lg_gk, lg_vk;  // 1/T(vo) = lg_g0 + lg_g1 vo + lg_gk / (vo - lg_vk),
                      // 1/T at the ac point of each operating point, least squares [buf_dc]
  real lg_vlo, lg_vhi;  // the fit's range of vo; 1/T is held at its ends outside, V  [buf_dc]
  real vo_ref;        // the output at which vos is defined (mid-scale), V             [buf_dc]
  real wn;            // closed-loop natural frequency, rad/s: the second-order fit of
                      // VOUT's response to the measured vlad on a code step           [buf_step]
  real zeta;          // closed-loop damping, same fit                                  [buf_step]
  real sr_up;         // output stage's rising slew rate: the steepest tenth of the
                      // full-scale up-step, V/s                                        [wake]
  real sr_dn;         // output stage's falling slew rate, the same on the down-step, V/s [wake]
  real sr_int;        // first stage's slew rate (Miller integrator's limit): the value whose
                      // full-scale overshoots come nearest the transistors' (the lowest
                      // where several do: a buffer that does not overshoot slews at its
                      // first stage's rate), V/s                                        [wake]
  real sr_close;      // the pin's rise while the output switch closes (its NMOS half a
                      // follower of its ramping gate): its steepest tenth, V/s         [wake]
  real t_close;       // out_en to the start of that ramp (its line at the pin's start), s [wake]
  real vov_close;     // the NMOS half's overdrive while it carries the ramp's current: the
                      // value whose taper of the pin into vo (the switch equations above,
                      // driven by the run's vo) comes nearest the run's pin, V         [wake]
  real t_full;        // out_en to the switch's gates at their rails (PMOS half on), s  [wake]
  real dv_full;       // the pin's kick from the PMOS half closing, V                  [wake]
  real t_bias;        // bias_en rising to the bias settled, s                          [wake]
  real tau_pd;        // pull-down time constant of the pin, s                          [wake]
  real vdda_trip;     // the monitor's VDDA good: falls below it, V
  real vdda_rise;     // and rises above it, V
  real vddl_trip;     // the monitor's VDDL present: falls below it, V
  real vddl_rise;     // and rises above it, V
  real t_pok;         // both supplies back to pok_l rising, s

  task automatic set_defaults;
    // The design's tt figures: signoff sim signoff/isavo.toml model --corner tt on the tree of
    // commit 664f884, the class-AB buffer (isavo_params.txt in its run folder, rounded).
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
    tau_lad = 39.49e-9;
    beta    = 0.5;       // 0.50000000000006: Rf = Rg
    vos     = 45.939e-6;
    lg_g0   = 1.49136e-6;
    lg_g1   = 4.2545e-7;
    lg_gk   = 4.1285e-7;
    lg_vk   = 0.12202;
    lg_vlo  = 0.19991;
    lg_vhi  = 1.59991;
    vo_ref  = 0.89991;
    wn      = 30.934e6;  // 4.923 MHz
    zeta    = 1.3196;
    sr_up   = 4.9165e6;
    sr_dn   = 5.1094e6;
    sr_int  = 4.9165e6;
    sr_close = 1.7152e6;
    t_close = 72.90e-9;
    vov_close = 0.2446;
    t_full  = 1.7315e-6;
    dv_full = -1.2254e-3;
    t_bias  = 144.6e-9;
    tau_pd  = 28.87e-9;
    // the supply monitor at tt (monitor bench, signoff sim at tt, commit 3b5c4e5): lok falls at VDDL 1.14 V
    // and rises at 1.28 V (between the readings at VDDA 3.0 and 3.6 V), VDDA good falls at 2.40 V and
    // rises at 2.52 V (the same at VDDL 1.62 and 1.98 V); pok_l held after both are back: t_pok, the
    // mean of the bench's two cases
    vdda_trip   = 2.40;
    vdda_rise   = 2.52;
    vddl_trip   = 1.14;
    vddl_rise   = 1.28;
    t_pok       = 1.84e-6;
  endtask

  // ---- parameter file: "name value" lines
  function automatic bit set_param(input string name, input real v);
    int idx, u;
    byte ch;
    string stem;
    set_param = 1;
    if      (name == "r_out")       r_out = v;
    else if (name == "r_term")      r_term = v;
    else if (name == "ron_h")       ron_h = v;
    else if (name == "ron_l")       ron_l = v;
    else if (name == "r_ref_h")     r_ref_h = v;
    else if (name == "r_ref_l")     r_ref_l = v;
    else if (name == "tau_lad")     tau_lad = v;
    else if (name == "beta")        beta = v;
    else if (name == "vos")         vos = v;
    else if (name == "lg_g0")       lg_g0 = v;
    else if (name == "lg_g1")       lg_g1 = v;
    else if (name == "lg_gk")       lg_gk = v;
    else if (name == "lg_vk")       lg_vk = v;
    else if (name == "lg_vlo")      lg_vlo = v;
    else if (name == "lg_vhi")      lg_vhi = v;
    else if (name == "vo_ref")      vo_ref = v;
    else if (name == "wn")          wn = v;
    else if (name == "zeta")        zeta = v;
    else if (name == "sr_up")       sr_up = v;
    else if (name == "sr_dn")       sr_dn = v;
    else if (name == "sr_int")      sr_int = v;
    else if (name == "sr_close")    sr_close = v;
    else if (name == "t_close")     t_close = v;
    else if (name == "vov_close")   vov_close = v;
    else if (name == "t_full")      t_full = v;
    else if (name == "dv_full")     dv_full = v;
    else if (name == "t_bias")      t_bias = v;
    else if (name == "tau_pd")      tau_pd = v;
    else if (name == "vdda_trip")   vdda_trip = v;
    else if (name == "vdda_rise")   vdda_rise = v;
    else if (name == "vddl_trip")   vddl_trip = v;
    else if (name == "vddl_rise")   vddl_rise = v;
    else if (name == "t_pok")       t_pok = v;
    else begin
      // indexed names: r_leg_K, r_bit_J, r_ser_J (one or two decimal digits)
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

  // ---- the buffer, static: beta vo = vin - vos - E(vo)
  function automatic real inv_t(input real vo);          // 1/T(vo) inside the fitted range
    return lg_g0 + lg_g1 * vo + lg_gk / (vo - lg_vk);
  endfunction

  function automatic real inv_t_area(input real vo);     // integral of 1/T from lg_vlo to vo, with
    real a, b;                                           // 1/T held at the range's ends outside it
    a = lg_vlo; b = lg_vhi;
    if (vo < a) return (vo - a) * inv_t(a);
    if (vo > b) return inv_t_area(b) + (vo - b) * inv_t(b);
    return lg_g0 * (vo - a) + lg_g1 * (vo * vo - a * a) / 2.0 + lg_gk * $ln((vo - lg_vk) / (a - lg_vk));
  endfunction

  function automatic real gain_error(input real vo);     // E(vo) = beta * integral vo_ref..vo of du / T(u)
    return beta * (inv_t_area(vo) - inv_t_area(vo_ref));
  endfunction

  function automatic real buffer_out(input real vin);
    real vo;
    vo = (vin - vos) / beta;
    for (int it = 0; it < 4; it++)   // E is microvolts and varies slowly: 4 passes suffice
      vo = (vin - vos - gain_error(vo)) / beta;
    return vo;
  endfunction

  // ---- the level shifters, the static target and the dynamics, on the fixed step
  logic vdda_ok, vddl_ok, bias_en, buf_en, out_en;
  logic [14:0] t_eff, t_prev;
  logic [5:0]  b_eff, b_prev;
  real vh_prev, vl_prev;
  real vlad, vo_final;                  // the code's static vlad and vo
  real vt, u, vo, pin;                  // the target through the ladder's lag, the Miller node,
                                        // the buffer's output and the pin, V
  real t_bias_on, t_out_on;             // when bias_en and out_en rose, ns (-1: off)
  real t_sup_on;                        // since when both supplies are in range, ns (-1: not)
  real tau_d, tau_2, a_lad, a_2, a_pd, dt, lvl, load, vgt, vds, gsw;
  real lin [0:8];                       // the ten linear sub-steps as one 3 x 3 matrix
  real lin_safe, dmax, d0, d1, d2;
  bit  bias_ready, buf_on, sw_on, joined, kicked, warned, first;

  initial begin
    string file;
    set_defaults();
    if ($value$plusargs("isavo_params=%s", file)) read_params(file);
    if (!(wn > 0.0 && zeta > 0.0 && tau_lad > 0.0 && tau_pd > 0.0 && sr_up > 0.0 && sr_dn > 0.0 &&
          sr_int > 0.0 && sr_close > 0.0 && vov_close > 0.0 && beta > 0.0 && lg_vk < lg_vlo && lg_vlo < lg_vhi))
      $fatal(1, "isavo_model: a dynamic or loop-gain parameter out of its range");
    dt    = DT_NS * 1e-9 / NSUB;
    tau_d = 2.0 * zeta / wn;               // the first stage's integrator (dominant) time constant
    tau_2 = 1.0 / (2.0 * zeta * wn);       // the output pole: the load over the output stage's gm
    a_lad = 1.0 - $exp(-dt / tau_lad);
    a_2   = 1.0 - $exp(-dt / tau_2);
    a_pd  = 1.0 - $exp(-dt / tau_pd);
    // the ten sub-steps as one matrix: each column the image of a unit difference
    for (int c = 0; c < 3; c++) begin
      real e0, e1, e2;
      e0 = c == 0 ? 1.0 : 0.0; e1 = c == 1 ? 1.0 : 0.0; e2 = c == 2 ? 1.0 : 0.0;
      for (int n = 0; n < NSUB; n++) lin_substep(e0, e1, e2);
      lin[c] = e0; lin[3 + c] = e1; lin[6 + c] = e2;
    end
    // no clamp within a step while the differences' sum is below a tenth of what would clamp at
    // once (a sub-step's differences stay within a few times the step's start)
    lin_safe = 0.1 * (sr_int * tau_d < (sr_up < sr_dn ? sr_up : sr_dn) * dt / a_2 ?
                      sr_int * tau_d : (sr_up < sr_dn ? sr_up : sr_dn) * dt / a_2);
    vt = 0.0; u = 0.0; vo = 0.0; pin = 0.0;
    joined = 0; kicked = 0; warned = 0; first = 1;
    t_bias_on = -1.0; t_out_on = -1.0; t_sup_on = -1.0;
    pok_l = 1'b0;
    VOUT = 0.0;
  end

  function automatic real abs_r(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // one linear sub-step of the joined buffer (no limit active) on the differences from the target
  // d = (vt, u, vo) - vo_final: the equations of the always block below without their clamps
  task automatic lin_substep(inout real d0, inout real d1, inout real d2);
    d0 = d0 - a_lad * d0;
    d1 = d1 + (d0 - d2) / tau_d * dt;
    d2 = d2 + (d1 - d2) * a_2;
  endtask

  function automatic real clamp(input real x, input real lo, input real hi);
    return x < lo ? lo : (x > hi ? hi : x);
  endfunction

  always #(DT_NS) begin
    // the supply monitor resets every shifter while a supply is out; an unknown line counts as off
    vdda_ok = (VDDA - VSS) > (vdda_ok === 1'b1 ? vdda_trip : vdda_rise);
    vddl_ok = (VDDL - VSS) > (vddl_ok === 1'b1 ? vddl_trip : vddl_rise);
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
    // out_en: from the start of the step in which it is seen (the sub-steps run over that step)
    if (!out_en)  t_out_on  = -1.0; else if (t_out_on  < 0.0) t_out_on  = $realtime - DT_NS;
    bias_ready = t_bias_on >= 0.0 && $realtime - t_bias_on >= t_bias * 1e9;
    buf_on = buf_en && bias_ready;            // the buffer works once enabled and biased
    sw_on  = out_en && bias_en;               // the switch's gate drive runs on the bias
    if (!sw_on) begin joined = 0; kicked = 0; warned = 0; end
    else if (!buf_on && !warned && $realtime - t_out_on >= t_close * 1e9) begin
      warned = 1;
      $display("isavo_model: %0.1f ns: output switch closed with the buffer %0s; VOUT follows the buffer as it wakes",
               $realtime, buf_en ? "not yet biased" : "not enabled");
    end
    // joined and kicked with no limit near (every difference far inside what would clamp): the ten
    // linear sub-steps at once, as the matrix lin (the same arithmetic in one product; at rest the
    // differences are 0 and stay so); otherwise the sub-steps one by one
    dmax = abs_r(vt - vo_final) + abs_r(u - vo_final) + abs_r(vo - vo_final);
    if (buf_on && joined && kicked && dmax < lin_safe) begin
      d0 = vt - vo_final; d1 = u - vo_final; d2 = vo - vo_final;
      vt = vo_final + lin[0] * d0 + lin[1] * d1 + lin[2] * d2;
      u  = vo_final + lin[3] * d0 + lin[4] * d1 + lin[5] * d2;
      vo = vo_final + lin[6] * d0 + lin[7] * d1 + lin[8] * d2;
      pin = vo;
    end else
      for (int n = 1; n <= NSUB; n++) begin
        // the ladder's lag
        vt = vt + a_lad * (vo_final - vt);
        if (!buf_on) begin u = 0.0; vo = 0.0; end   // held low by its power-down devices
        else u = u + clamp((vt - vo) / tau_d, -sr_int, sr_int) * dt;
        // the switch: its ramp's level above the pin's start; joined at t_full (both halves on),
        // or at once onto a buffer that is off (vo held at 0 V: nothing for the half to carry)
        lvl = sw_on ? sr_close * (($realtime - DT_NS + n * DT_NS / NSUB - t_out_on) * 1e-9 - t_close) : -1.0;
        if (sw_on && !joined && ((!buf_on && lvl >= vo) ||
                                 $realtime - DT_NS + n * DT_NS / NSUB - t_out_on >= t_full * 1e9))
          joined = 1;
        if (joined) begin
          if (buf_on) vo = vo + clamp((u - vo) * a_2, -sr_dn * dt, sr_up * dt);
          pin = vo;
        end else begin
          // the NMOS half as a follower of its ramp (saturation), then in triode as the pin nears
          // vo; the buffer carries its current, no more than the output stage's slew allows
          load = 0.0;
          if (sw_on) begin
            vgt = lvl + vov_close - pin;
            vds = vo - pin;
            if (vgt <= 0.0) load = 0.0;
            else if (vds >= vgt) load = sr_close * (vgt / vov_close) ** 2;
            else begin
              gsw = sr_close * (2.0 * vgt - vds) / (vov_close * vov_close);
              load = gsw * ((buf_on ? u : vo) - pin) / (1.0 + (buf_on ? gsw * tau_2 : 0.0));
            end
            load = clamp(load, -sr_dn, sr_up);
          end
          pin = pin + load * dt;
          if (buf_on) vo = u - load * tau_2;
          if (!sw_on) pin = pin - a_pd * pin;  // the pull-down
        end
      end
    // the PMOS half closing: its gate's charge kicks the pin by the excursion the wake run shows
    // there, at the end of the step in which t_full falls (so that the step's VOUT shows it); the
    // output stage then pulls it back with tau_2
    if (sw_on && joined && !kicked && $realtime - t_out_on >= t_full * 1e9) begin
      kicked = 1;
      vo = vo + dv_full;
      pin = vo;
    end
    // within a nanovolt of the static target: taken as there, so the transfer is exact
    if (buf_on && joined && kicked && (vt - vo_final) ** 2 < 1e-18 && (u - vo_final) ** 2 < 1e-18 &&
        (vo - vo_final) ** 2 < 1e-18) begin
      vt = vo_final; u = vo_final; vo = vo_final; pin = vo;
    end
    VOUT = VSS + pin;
  end
endmodule
