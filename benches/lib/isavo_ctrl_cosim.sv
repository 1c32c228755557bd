// isavo_ctrl_cosim -- isavo_ctrl packed into one input vector and one output vector for d_cosim
// One vector each way: the shim lists separate ports in Verilator's header order, not the source's.
// XSPICE pin k of a vector is bit (msb - k), as in benches/lib/isavo_ctrl.spice.

module isavo_ctrl_cosim (
  input  logic [13:0] d_in,   // clk rst_n pok en code[9:0]
  output logic [24:0] d_out   // therm[14:0] bin[5:0] bias_en buf_en out_en ready
);
  isavo_ctrl u_ctrl (
    .clk     (d_in[13]),
    .rst_n   (d_in[12]),
    .pok     (d_in[11]),
    .en      (d_in[10]),
    .code    (d_in[9:0]),
    .therm   (d_out[24:10]),
    .bin     (d_out[9:4]),
    .bias_en (d_out[3]),
    .buf_en  (d_out[2]),
    .out_en  (d_out[1]),
    .ready   (d_out[0])
  );
endmodule
