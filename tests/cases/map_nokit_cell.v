// A cell that neither Liberty holds, declared as a black box so that Yosys keeps it

(* blackbox *)
module nokit_cell (input a, output y);
endmodule

module map_nokit_cell (input clk, input a, output y);
  reg q;
  always @(posedge clk) q <= a;
  nokit_cell gate (.a(q), .y(y));
endmodule
