`timescale 1ns / 1ps

module trim_search (
    input  logic trim_clk
  assign code = 5'd12;
endmodule
