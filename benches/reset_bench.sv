`timescale 1ns / 1ps

module reset_bench;

  localparam int WIDTH = 17;
  localparam real CLOCK_NS = 1000.0;
  localparam int RESET_CHANGES = 200;
  localparam int RUNNING_CYCLES = 60000;
  localparam int PRINTED = 20;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic run;
  logic fine;
  logic osc;
  logic write;
  logic [2:0] address;
  logic [WIDTH-1:0] write_data;

  wire core_en;
  wire [WIDTH-1:0] count;
  wire valid;
  wire overflow;
  wire [WIDTH-1:0] read_data;
  wire alarm;

  always #(CLOCK_NS / 2) clk_ref = ~clk_ref;

  pomtic_ctrl dut (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .run(run),
      .fine(fine),
      .osc(osc),
      .core_en(core_en),
      .count(count),
      .valid(valid),
      .overflow(overflow),
      .write(write),
      .address(address),
      .write_data(write_data),
      .read_data(read_data),
      .alarm(alarm)
  );

  // fixed seeds, one a process
  localparam int RUN = 0, FINE = 1, OSC = 2, PORT = 3;
  int run_seed = 11;
  int fine_seed = 23;
  int osc_seed = 37;
  int port_seed = 53;

  function automatic int pick(input int stream, input int low, input int high);
    int drawn;
    case (stream)
      RUN: drawn = $random(run_seed);
      FINE: drawn = $random(fine_seed);
      OSC: drawn = $random(osc_seed);
      default: drawn = $random(port_seed);
    endcase
    return low + $unsigned(drawn) % (high - low + 1);
  endfunction

  function automatic logic level(input int stream, input bit unknown);
    int choice;
    choice = pick(stream, 0, unknown ? 2 : 1);
    return choice == 2 ? 1'bx : choice[0];
  endfunction

  // the fine setting one time in four, so that conversions complete often
  function automatic logic setting(input bit unknown);
    int choice;
    choice = pick(FINE, 0, unknown ? 4 : 3);
    return choice == 4 ? 1'bx : choice == 3;
  endfunction

  // run and fine may be unknown only while the controller is in reset, or for fine while run is low,
  // since fine is sampled only at a conversion start
  string phase = "before_edge";
  bit in_reset = 1'b1;

  // osc is asynchronous, and any level or an unknown one is allowed at any time
  logic osc_known = 1'b0;

  initial begin
    osc = 1'bx;
    forever begin
      #(pick(OSC, 50, 2000));
      if (pick(OSC, 0, 7) == 0) osc = 1'bx;
      else begin
        osc_known = ~osc_known;
        osc = osc_known;
      end
    end
  end

  // fine changes early in a cycle, clear of the falling edge where run changes, and while run is high only to
  // a known level
  initial begin
    fine = 1'bx;
    forever begin
      repeat (pick(FINE, 1, 3)) @(posedge clk_ref);
      #(pick(FINE, 1, 400));
      fine = setting(in_reset || run === 1'b0);
    end
  end

  function automatic logic [WIDTH-1:0] word(input bit unknown);
    logic [WIDTH-1:0] value;
    foreach (value[i]) value[i] = level(PORT, unknown);
    return value;
  endfunction

  // the register port changes after falling edges, in reset to any level or an unknown one, out of reset with a
  // write one cycle in eight to a random address, and with unknown data while write is low
  initial begin
    write = 1'bx;
    address = 'x;
    write_data = 'x;
    forever begin
      @(negedge clk_ref);
      #(pick(PORT, 1, 400));
      if (in_reset) begin
        write = level(PORT, 1'b1);
        address = 3'(word(1'b1));
        write_data = word(1'b1);
      end else begin
        write = pick(PORT, 0, 7) == 0;
        address = 3'(word(1'b0));
        write_data = write ? word(1'b0) : 'x;
      end
    end
  end

  // sampling from the first rising edge on
  bit started = 1'b0;
  longint samples = 0;
  longint unknown_outputs = 0;
  longint conversions = 0;

  task automatic check_output(input string name, input logic [WIDTH-1:0] value);
    samples++;
    if ($isunknown(value)) begin
      unknown_outputs++;
      if (unknown_outputs <= PRINTED) $display("unknown %s at %.1f ns %s", name, $realtime, phase);
    end
  endtask

  task automatic sample_outputs;
    check_output("core_en", core_en);
    check_output("count", count);
    check_output("valid", valid);
    check_output("overflow", overflow);
    check_output("read_data", read_data);
    check_output("alarm", alarm);
  endtask

  // read_data at every address, the status bits among them, clear of the edges where the port is taken
  string registers[8] = '{"read_count", "read_reading", "read_status", "read_trim_low", "read_trim_high",
                          "read_alarm_high", "read_alarm_low", "read_unused"};

  task automatic sample_registers;
    logic [2:0] driven;
    driven = address;
    for (int where = 0; where < 8; where++) begin
      address = where[2:0];
      #1;
      check_output(registers[where], read_data);
    end
    address = driven;
  endtask

  always @(posedge clk_ref) begin
    started = 1'b1;
    #100;
    sample_outputs;
    sample_registers;
    if (valid === 1'b1 && !in_reset) conversions++;
  end

  always @(negedge clk_ref) if (started) sample_outputs;

  // run while in reset: a new level at random times, between edges or on them
  task automatic reset_phase(input string name, input int number);
    phase = name;
    in_reset = 1'b1;
    #(CLOCK_NS * 0.37);
    rst_n = 1'b0;
    run = 1'bx;
    fine = 1'bx;
    osc = 1'bx;
    for (int i = 0; i < number; i++) begin
      run = level(RUN, 1'b1);
      #(pick(RUN, 10, 990));
    end
    // release between edges, with run at a known level
    @(negedge clk_ref);
    run = level(RUN, 1'b0);
    #(CLOCK_NS * 0.21);
    rst_n = 1'b1;
    in_reset = 1'b0;
  endtask

  // run out of reset: high long enough for conversions, low long enough to end them
  task automatic running_phase(input string name, input int number);
    int spent;
    phase = name;
    spent = 0;
    while (spent < number) begin
      int length;
      case (pick(RUN, 0, 3))
        0: length = pick(RUN, 1, 80);
        3: length = pick(RUN, 3000, 12000);
        default: length = pick(RUN, 100, 3000);
      endcase
      @(negedge clk_ref);
      run = ~run;
      if (run) fine = setting(1'b0);
      repeat (length) @(negedge clk_ref);
      spent += length;
    end
  endtask

  initial begin
    run = 1'bx;
    @(posedge clk_ref);
    reset_phase("in_reset", RESET_CHANGES);
    running_phase("running", RUNNING_CYCLES);
    reset_phase("in_second_reset", RESET_CHANGES / 2);
    running_phase("running_after_second_reset", RUNNING_CYCLES / 2);
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("conversions = %0d", conversions);
    $display("reset bench end");
    $finish(0);
  end

endmodule
