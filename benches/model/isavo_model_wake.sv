// isavo_model_wake -- the model through the wake block's sequence (benches/model/wake.sp), for the
// model bench's comparison of its wake-up and full-scale steps with the transistors'
// Plusargs: +isavo_params=FILE (read by the model), +out=FILE (written: "time vout" every 10 ns
// step of the model, time in s), +vdda=V +vddl=V (the corner's supplies; default 3.3 and 1.8).
// The wake block's times: bias_en and code 1023 at 1 us, buf_en 1.8 us, out_en 2.8 us; code 0 at 13 us,
// 1023 at 19 us, 0 at 25 us; out_en falls at 31 us, buf_en and bias_en at 31.1 us; the end at 33 us.
// Each input moves 1 ns after the model's step at that time, so that the model's next step, which
// integrates over the 10 ns from it, starts with the input's change.
`timescale 1ns/1ps
module isavo_model_wake;
  real VDDA, VDDL, VSS, VREFH, VREFL, VOUT;
  logic [14:0] therm_l;
  logic [5:0]  bin_l;
  logic        bias_en_l, buf_en_l, out_en_l;
  logic        pok_l;

  isavo_model dut (.VDDA(VDDA), .VDDL(VDDL), .VSS(VSS), .VREFH(VREFH), .VREFL(VREFL), .VOUT(VOUT),
                   .therm_l(therm_l), .bin_l(bin_l),
                   .bias_en_l(bias_en_l), .buf_en_l(buf_en_l), .out_en_l(out_en_l), .pok_l(pok_l));

  task automatic apply(input int code);
    for (int k = 0; k < 15; k++) therm_l[k] = (code >> 6) > k;
    bin_l = code[5:0];
  endtask

  int fd;
  initial begin
    string out;
    if (!$value$plusargs("vdda=%f", VDDA)) VDDA = 3.3;
    if (!$value$plusargs("vddl=%f", VDDL)) VDDL = 1.8;
    if (!$value$plusargs("out=%s", out)) $fatal(1, "isavo_model_wake: no +out=FILE");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "isavo_model_wake: cannot write %s", out);
    VSS = 0.0; VREFH = 0.8; VREFL = 0.1;
    bias_en_l = 0; buf_en_l = 0; out_en_l = 0;
    apply(0);
    #1001  bias_en_l = 1; apply(1023);   // 1 us
    #800   buf_en_l = 1;                 // 1.8 us
    #1000  out_en_l = 1;                 // 2.8 us
    #10200 apply(0);                     // 13 us
    #6000  apply(1023);                  // 19 us
    #6000  apply(0);                     // 25 us
    #6000  out_en_l = 0;                 // 31 us
    #100   begin buf_en_l = 0; bias_en_l = 0; end
    #1900;                               // 33 us
    #10 $fclose(fd);
    $finish;
  end
  // VOUT at 0 and after each of the model's steps (at k 10 ns), written 0.5 ns later
  initial begin
    #0.5 $fdisplay(fd, "%.6e %.15e", 0.0, VOUT);
    forever begin
      #10 $fdisplay(fd, "%.6e %.15e", ($realtime - 0.5) * 1e-9, VOUT);
    end
  end
endmodule
