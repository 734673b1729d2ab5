// Logic and a flip-flop a level down, all mappable

module map_logic_stage (input clk, input a, input b, output reg q);
  always @(posedge clk) q <= a ^ b;
endmodule

module map_logic (input clk, input a, input b, input c, output q, output y);
  map_logic_stage stage (.clk(clk), .a(a), .b(b), .q(q));
  assign y = (a & b) | ~c;
endmodule
