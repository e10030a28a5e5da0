`timescale 1ns / 1ps

// d_cosim maps a vector from its most significant bit, so both vectors ascend
module pomtic_ctrl_cosim (
    input  wire [0:4]  inputs,
    output wire [0:19] outputs
);

  pomtic_ctrl control (
      .clk_ref(inputs[0]),
      .rst_n(inputs[1]),
      .run(inputs[2]),
      .fine(inputs[3]),
      .osc(inputs[4]),
      .core_en(outputs[0]),
      .count(outputs[1:17]),
      .valid(outputs[18]),
      .overflow(outputs[19])
  );

endmodule
