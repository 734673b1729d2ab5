// A flip-flop that reaches c2p through an inverter, which the path deck does not model

module paths_buffered (clk, d_out4ma, pad_out4ma);
  input clk, d_out4ma;
  output pad_out4ma;
  reg q_out4ma;
  always @(posedge clk) q_out4ma <= d_out4ma;
  sg13g2_IOPadOut4mA u_out4ma (.c2p(~q_out4ma), .pad(pad_out4ma));
endmodule
