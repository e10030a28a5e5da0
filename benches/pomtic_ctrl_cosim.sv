`timescale 1ns / 1ps

// d_cosim maps a vector from its most significant bit, so the vectors ascend.
// the icarus shim masks each port in 32 bits and hangs on a wider one, so the
// outputs are two ports, which d_cosim joins into the deck's one output vector
module pomtic_ctrl_cosim (
    input  wire [0:25] inputs,
    output wire [0:19] conversion,
    output wire [0:17] registers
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
      .core_en(conversion[0]),
      .count(conversion[1:17]),
      .valid(conversion[18]),
      .overflow(conversion[19]),
      .read_data(registers[0:16]),
      .alarm(registers[17])
  );

endmodule
