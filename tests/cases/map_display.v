// A $display, which Yosys keeps as a $print cell that no library can map

module map_display (input clk, input d, output reg q);
  always @(posedge clk) begin
    q <= d;
    $display("d is %b", d);
  end
endmodule
