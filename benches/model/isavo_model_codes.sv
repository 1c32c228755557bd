// isavo_model_codes -- the model's transfer over all 1024 codes (benches/model/model.py, fhss.py)
// Plusargs: +isavo_params=FILE (read by the model), +out=FILE (written: one line "code vout" per
// code), +vdda=V +vddl=V (the corner's supplies; default 3.3 and 1.8).
// Wakes in the sequencer's order (bias, buffer, switch 1 us apart), waits 10 us, then holds each
// code 3 us (at least 15 settling constants at the slowest corner) and reads VOUT at its end.
`timescale 1ns/1ps
module isavo_model_codes;
  real VDDA, VDDL, VSS, VREFH, VREFL, VOUT;
  logic [14:0] therm_l;
  logic [5:0]  bin_l;
  logic        bias_en_l, buf_en_l, out_en_l;
  logic        pok_l;   // the monitor's line to the sequencer; the codes are driven here directly

  isavo_model dut (.VDDA(VDDA), .VDDL(VDDL), .VSS(VSS), .VREFH(VREFH), .VREFL(VREFL), .VOUT(VOUT),
                   .therm_l(therm_l), .bin_l(bin_l),
                   .bias_en_l(bias_en_l), .buf_en_l(buf_en_l), .out_en_l(out_en_l), .pok_l(pok_l));

  // the register outputs of isavo_ctrl: thermometer of the 4 MSBs, the 6 LSBs binary
  task automatic apply(input int code);
    for (int k = 0; k < 15; k++) therm_l[k] = (code >> 6) > k;
    bin_l = code[5:0];
  endtask

  initial begin
    string out;
    int fd;
    if (!$value$plusargs("vdda=%f", VDDA)) VDDA = 3.3;
    if (!$value$plusargs("vddl=%f", VDDL)) VDDL = 1.8;
    if (!$value$plusargs("out=%s", out)) $fatal(1, "isavo_model_codes: no +out=FILE");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "isavo_model_codes: cannot write %s", out);
    VSS = 0.0; VREFH = 0.8; VREFL = 0.1;
    bias_en_l = 0; buf_en_l = 0; out_en_l = 0;
    apply(0);
    #1000 bias_en_l = 1;
    #1000 buf_en_l = 1;
    #1000 out_en_l = 1;
    #10000;
    for (int code = 0; code < 1024; code++) begin
      apply(code);
      #3000 $fdisplay(fd, "%0d %.15e", code, VOUT);
    end
    $fclose(fd);
    $finish;
  end
endmodule
