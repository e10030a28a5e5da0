`timescale 1ns / 1ps

// d_cosim maps a vector from its most significant bit, so both vectors ascend
module pomtic_ctrl_cosim (
    input  wire [0:25] inputs,
    output wire [0:37] outputs
);

  pomtic_ctrl control (
      .clk_ref(inputs[0]),
      .rst_n(inputs[1]),
      .run(inputs[2]),
      .fine(inputs[3]),
      .osc(inputs[4]),
      .write(inputs[5]),
      .address(inputs[6:8]),
      .write_data(inputs[9:25]),
      .core_en(outputs[0]),
      .count(outputs[1:17]),
      .valid(outputs[18]),
      .overflow(outputs[19]),
      .read_data(outputs[20:36]),
      .alarm(outputs[37])
  );

endmodule
