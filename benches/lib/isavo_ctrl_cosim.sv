// isavo_ctrl_cosim -- isavo_ctrl packed into one input vector and one output vector for d_cosim.
//
// The shim that d_cosim loads lists a Verilator top's ports in the order of Verilator's header,
// which is not the source order, so a top with separate ports would bind XSPICE pins to the
// wrong lines. With one vector each way the order is fixed: XSPICE pin k of a vector is bit
// (msb - k), so the first pin in the XSPICE list is the vector's MSB. The bit assignment below
// follows the port order of benches/lib/isavo_ctrl.spice.
//   d_in  [12:0]: clk rst_n en code[9:0]                              (pins 0..12)
//   d_out [24:0]: therm[14:0] bin[5:0] bias_en buf_en out_en ready    (pins 0..24)

module isavo_ctrl_cosim (
  input  logic [12:0] d_in,
  output logic [24:0] d_out
);
  isavo_ctrl u_ctrl (
    .clk     (d_in[12]),
    .rst_n   (d_in[11]),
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
