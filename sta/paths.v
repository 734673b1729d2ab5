// Timed paths to the output pads

// The pads are instanced with their signal pins only, since their supplies are pg_pins of the pad Liberty,
// which neither Yosys nor OpenSTA needs connected. The enables are tied high with constants that Yosys maps onto
// the kit's tie cell, and p2c is left open.
module timed_paths (
  clk,
  d_out4ma, d_out16ma, d_triout30ma, d_inout4ma, d_inout30ma,
  pad_out4ma, pad_out16ma, pad_triout30ma, pad_inout4ma, pad_inout30ma
);
  input clk;
  input d_out4ma, d_out16ma, d_triout30ma, d_inout4ma, d_inout30ma;
  output pad_out4ma, pad_out16ma, pad_triout30ma, pad_inout4ma, pad_inout30ma;

  reg q_out4ma, q_out16ma, q_triout30ma, q_inout4ma, q_inout30ma;

  // Clock the data into c2p
  always @(posedge clk) begin
    q_out4ma <= d_out4ma;
    q_out16ma <= d_out16ma;
    q_triout30ma <= d_triout30ma;
    q_inout4ma <= d_inout4ma;
    q_inout30ma <= d_inout30ma;
  end

  // Drive the pads
  sg13g2_IOPadOut4mA u_out4ma (.c2p(q_out4ma), .pad(pad_out4ma));
  sg13g2_IOPadOut16mA u_out16ma (.c2p(q_out16ma), .pad(pad_out16ma));
  sg13g2_IOPadTriOut30mA u_triout30ma (.c2p(q_triout30ma), .c2p_en(1'b1), .pad(pad_triout30ma));
  sg13g2_IOPadInOut4mA u_inout4ma (.c2p(q_inout4ma), .c2p_en(1'b1), .p2c(), .pad(pad_inout4ma));
  sg13g2_IOPadInOut30mA u_inout30ma (.c2p(q_inout30ma), .c2p_en(1'b1), .p2c(), .pad(pad_inout30ma));
endmodule
