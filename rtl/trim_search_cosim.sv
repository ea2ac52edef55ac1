`timescale 1ns / 1ps

// vlnggen reorders the ports of its top module, so d_cosim sees the logic through one input
// vector and one output vector. The first node of each bracketed list in the A-device is
// the vector's MSB:
//   inputs  [9:0]  reset_n trim_start trim_clk decision code_select code_in[4] .. code_in[0]
//   outputs [8:0]  code[4] .. code[0] trim_mode strobe check_high trim_error
module trim_search_cosim (
    input  logic [9:0] inputs,
    output logic [8:0] outputs
);

  trim_search logic_core (
      .reset_n    (inputs[9]),
      .trim_start (inputs[8]),
      .trim_clk   (inputs[7]),
      .decision   (inputs[6]),
      .code_select(inputs[5]),
      .code_in    (inputs[4:0]),
      .code       (outputs[8:4]),
      .trim_mode  (outputs[3]),
      .strobe     (outputs[2]),
      .check_high (outputs[1]),
      .trim_error (outputs[0])
  );

endmodule
