// A cell that no file defines, which Yosys refuses

module map_undefined_cell (input a, output y);
  nokit_gate gate (.a(a), .y(y));
endmodule
