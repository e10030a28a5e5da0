`timescale 1ns / 1ps

module logic_bench;

  localparam int K_FAST = 6;
  localparam int K_FINE = 11;
  localparam int WIDTH = 17;
  localparam real CLOCK_NS = 1000.0;
  localparam real FREF = 1e6;
  // the timer is zeroed on the start edge and reaches all ones 2^17 - 1 edges later, and the edge after that
  // ends the conversion, so valid is set 2^17 edges after the start edge
  localparam int WATCHDOG_EDGES = 1 << WIDTH;
  localparam logic [WIDTH-1:0] SATURATED = '1;
  // a bound on any wait for valid
  localparam int LIMIT = WATCHDOG_EDGES + 16;
  // the rtl's state encoding, read only to place a case in the state that it needs
  localparam logic [2:0] IDLE = 3'd0, SETTLE = 3'd1, ARM = 3'd2, MEASURE = 3'd3, DIVIDE = 3'd4;
  // the load, the carry, two multiplications by 5, 18 quotient bits and the edge that ends the division
  localparam int DIVIDE_CYCLES = 23;
  localparam logic [2:0] COUNT = 3'd0, READING = 3'd1, STATUS = 3'd2, TRIM_LOW = 3'd3, TRIM_HIGH = 3'd4,
      ALARM_HIGH = 3'd5, ALARM_LOW = 3'd6, UNUSED = 3'd7;
  localparam int ALARM_HIGH_RESET = 70 * 64;
  localparam int ALARM_LOW_RESET = 65 * 64;
  localparam logic [3:0] TRIM_ERROR_ONLY = 4'b0100;

  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic run = 1'b0;
  logic fine = 1'b0;
  real temperature = 35.0;

  // a slow square wave in place of osc, for counts that the model cannot reach
  logic slowing = 1'b0;
  logic slow_clock = 1'b0;
  always #20000 slow_clock = ~slow_clock;

  // osc mux, the model's osc, a level forced by the bench or the slow wave
  logic forcing = 1'b0;
  logic forced = 1'b0;
  wire model_osc;
  wire osc = slowing ? slow_clock : forcing ? forced : model_osc;

  logic write = 1'b0;
  logic [2:0] address = COUNT;
  logic [WIDTH-1:0] write_data = '0;

  wire core_en;
  wire [WIDTH-1:0] count;
  wire valid;
  wire overflow;
  wire [WIDTH-1:0] read_data;
  wire alarm;

  always #(CLOCK_NS / 2) clk_ref = ~clk_ref;

  pomtic_core_model model (
      .vdd(1.2),
      .vss(0.0),
      .vref(0.5),
      .temperature(temperature),
      .en(core_en),
      .osc(model_osc)
  );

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

  // monitor, 100 ns after each rising edge, so the cases read it settled at the falling edge
  longint edges = 0;
  longint valid_edge = -1;
  longint valid_pulses = 0;
  longint enable_rise_edge = -1;
  longint enable_fall_edge = -1;
  longint long_valids = 0;
  longint unheld_changes = 0;
  real valid_time = 0.0;
  real osc_rise_time = 0.0;
  logic valid_before = 1'b0;
  logic core_en_before = 1'b0;
  logic overflow_before = 1'b0;
  logic [WIDTH-1:0] count_before = '0;
  bit reset_seen = 1'b1;
  // the edge that ends a count and starts the division, and the osc edge that ended the count
  longint divide_edge = -1;
  real divide_time = 0.0;
  real counted_osc_time = 0.0;
  logic [2:0] state_before = IDLE;
  // internal registers, read only to check that they change with valid alone, or the status with a trim write
  logic [15:0] reading_before = '0;
  logic [3:0] status_before = TRIM_ERROR_ONLY;
  wire [3:0] status = dut.status;
  logic trim_written = 1'b0;
  longint unheld_status_changes = 0;
  // the edge that starts a count, the osc edge that started it, and osc edges counted up to valid and the start
  longint start_edge = -1;
  real start_time = 0.0;
  real start_osc_time = 0.0;
  longint osc_rises = 0;
  longint osc_rises_at_valid = 0;
  longint osc_rises_at_start = 0;

  always @(posedge clk_ref) edges++;
  always @(posedge valid) begin
    valid_time = $realtime;
    osc_rises_at_valid = osc_rises;
  end
  always @(posedge osc) begin
    osc_rise_time = $realtime;
    osc_rises++;
  end
  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge clk_ref) begin
    trim_written = write && (address == TRIM_LOW || address == TRIM_HIGH);
    #100;
    if (valid) begin
      valid_edge = edges;
      valid_pulses++;
      if (valid_before) long_valids++;
    end
    if (core_en && !core_en_before) enable_rise_edge = edges;
    if (!core_en && core_en_before) enable_fall_edge = edges;
    if (dut.state == DIVIDE && state_before != DIVIDE) begin
      divide_edge = edges;
      divide_time = $realtime - 100;
      counted_osc_time = osc_rise_time;
    end
    if (dut.state == MEASURE && state_before != MEASURE) begin
      start_edge = edges;
      start_time = $realtime - 100;
      start_osc_time = osc_rise_time;
      osc_rises_at_start = osc_rises;
    end
    // count, overflow and reading change only with valid, and the status and alarm also with a trim write
    if (!valid && !reset_seen && rst_n && (count !== count_before || overflow !== overflow_before
        || dut.reading !== reading_before))
      unheld_changes++;
    if (!valid && !reset_seen && rst_n && !trim_written && status !== status_before) unheld_status_changes++;
    if (alarm !== status[3]) unheld_status_changes++;
    reset_seen = !rst_n;
    valid_before = valid;
    core_en_before = core_en;
    overflow_before = overflow;
    count_before = count;
    state_before = dut.state;
    reading_before = dut.reading;
    status_before = status;
  end

  int cases = 0;
  int failures = 0;
  string case_name;
  string case_reason;
  int case_errors;
  real fast_us_0c = 0.0;
  real fast_us_70c = 0.0;
  longint watchdog_cycles = -1;
  longint division_cycles = -1;
  // worst over the reading cases, against the model's temperature, and of the model's own two-point line
  real reading_error_c = 0.0;
  real two_point_error_c = 0.0;

  // set by a case whose register write restarts the division
  bit restarted = 1'b0;

  task automatic start_case(input string name);
    case_name = name;
    restarted = 1'b0;
    case_reason = "";
    case_errors = 0;
  endtask

  task automatic fail(input string reason);
    if (case_errors == 0) case_reason = reason;
    case_errors++;
  endtask

  task automatic end_case;
    cases++;
    if (case_errors == 0) $display("case %s PASS", case_name);
    else begin
      failures++;
      if (case_errors > 1) $display("case %s FAIL %s (and %0d more)", case_name, case_reason, case_errors - 1);
      else $display("case %s FAIL %s", case_name, case_reason);
    end
  endtask

  task automatic fail_in(input string what, input string text);
    if (what == "") fail(text);
    else fail({what, " ", text});
  endtask

  task automatic cycles(input int number);
    repeat (number) @(negedge clk_ref);
  endtask

  function automatic int periods(input bit setting);
    return setting ? 1 << K_FINE : 1 << K_FAST;
  endfunction

  function automatic real expected_count(input bit setting);
    return periods(setting) * model.period(temperature) * FREF;
  endfunction

  // a period with margin, in clock cycles
  function automatic int period_cycles();
    return $rtoi(model.period(temperature) * FREF) + 2;
  endfunction

  // waits at falling edges for valid, at most limit cycles
  task automatic wait_valid(input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(negedge clk_ref);
      seen = valid;
    end
  endtask

  task automatic wait_state(input logic [2:0] state, input int limit, output bit seen);
    seen = 1'b0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(negedge clk_ref);
      seen = dut.state == state;
    end
  endtask

  // called at the falling edge where valid is seen
  task automatic check_count(input bit setting, input string what);
    real target;
    target = expected_count(setting);
    if ($isunknown(count)) fail_in(what, "count unknown");
    else if (count > target + 1.0 || count < target - 1.0)
      fail_in(what, $sformatf("count %0d against %.3f", count, target));
  endtask

  // called at the falling edge where valid is seen, leaves the bench one cycle later
  task automatic check_good_end(input bit setting, input string what);
    real latency;
    check_count(setting, what);
    // two synchroniser stages and the edge that acts end the count 2 to 3 cycles after the last counted osc
    // edge, and valid follows when the division ends
    latency = divide_time - counted_osc_time;
    if (latency <= 2 * CLOCK_NS || latency > 3 * CLOCK_NS)
      fail_in(what, $sformatf("count ended %.1f ns after the last osc edge, not 2 to 3 cycles", latency));
    if (!restarted && division_cycles < 0) division_cycles = valid_edge - divide_edge;
    if (!restarted && valid_edge - divide_edge != DIVIDE_CYCLES)
      fail_in(what, $sformatf("valid %0d cycles after the count ended, not %0d", valid_edge - divide_edge,
                              DIVIDE_CYCLES));
    if (overflow !== 1'b0) fail_in(what, $sformatf("overflow %b after a good conversion", overflow));
    @(negedge clk_ref);
    if (valid !== 1'b0) fail_in(what, "valid high for more than one cycle");
  endtask

  task automatic check_timeout_end(input longint start_edge, input string what);
    if (valid_edge - start_edge != WATCHDOG_EDGES)
      fail_in(what, $sformatf("valid %0d edges after the start, not %0d", valid_edge - start_edge, WATCHDOG_EDGES));
    if (overflow !== 1'b1) fail_in(what, $sformatf("overflow %b after the watchdog", overflow));
    if (count !== SATURATED) fail_in(what, $sformatf("count %0d after the watchdog, not saturated", count));
    @(negedge clk_ref);
    if (valid !== 1'b0) fail_in(what, "valid high for more than one cycle");
  endtask

  // run lowered at a falling edge: core_en must fall on the next rising edge
  task automatic lower_run_and_check_off(input string what);
    run = 1'b0;
    @(negedge clk_ref);
    if (core_en !== 1'b0) fail_in(what, "core_en still high one cycle after run fell");
  endtask

  // no valid and no change of the outputs over a number of cycles, core off
  task automatic check_quiet(input int number, input string what);
    longint pulses;
    logic [WIDTH-1:0] count_then;
    logic overflow_then;
    pulses = valid_pulses;
    count_then = count;
    overflow_then = overflow;
    for (int i = 0; i < number; i++) begin
      @(negedge clk_ref);
      if (core_en !== 1'b0) begin
        fail_in(what, "core_en high again");
        break;
      end
    end
    if (valid_pulses != pulses) fail_in(what, $sformatf("%0d valid pulses with run low", valid_pulses - pulses));
    if (count !== count_then || overflow !== overflow_then) fail_in(what, "count or overflow changed");
  endtask

  // the core off and the controller idle, at a falling edge
  task automatic settle_off;
    run = 1'b0;
    forcing = 1'b0;
    cycles(4);
  endtask

  // run raised from the core off at 35 C
  task automatic start_from_off(input bit setting);
    settle_off;
    temperature = 35.0;
    fine = setting;
    run = 1'b1;
  endtask

  // one conversion from the core off, then run lowered; gives the time from run rising to valid
  task automatic convert_from_off(input bit setting, input real celsius, input string what, output real time_us);
    bit seen;
    real run_time;
    settle_off;
    temperature = celsius;
    fine = setting;
    run = 1'b1;
    run_time = $realtime;
    wait_valid(LIMIT, seen);
    // -1 where no conversion ended
    time_us = seen ? (valid_time - run_time) / 1000.0 : -1.0;
    if (!seen) fail_in(what, "no valid");
    else begin
      run = 1'b0;
      check_good_end(setting, what);
      if (core_en !== 1'b0) fail_in(what, "core_en high after run fell");
      check_quiet(100, what);
    end
  endtask

  task automatic count_case(input bit setting, input real celsius, input string name, output real time_us);
    start_case(name);
    convert_from_off(setting, celsius, "", time_us);
    end_case;
  endtask

  task automatic repeat_case(input bit setting, input real celsius, input int conversions, input string name);
    bit seen;
    longint edge_then;
    longint rises_then;
    start_case(name);
    settle_off;
    temperature = celsius;
    fine = setting;
    run = 1'b1;
    for (int i = 0; i < conversions; i++) begin
      wait_valid(LIMIT, seen);
      if (!seen) begin
        fail($sformatf("conversion %0d no valid", i + 1));
        break;
      end
      if (i > 0) check_start_after(edge_then, rises_then, $sformatf("conversion %0d", i + 1));
      edge_then = valid_edge;
      rises_then = osc_rises_at_valid;
      check_good_end(setting, $sformatf("conversion %0d", i + 1));
      if (core_en !== 1'b1) fail($sformatf("conversion %0d core_en fell with run high", i + 1));
    end
    lower_run_and_check_off("after the conversions");
    end_case;
  endtask

  // the wait counts from the edge that raises core_en to the edge that enters ARM
  task automatic settle_case;
    bit seen;
    start_case("settle_64_cycles");
    settle_off;
    fine = 1'b0;
    run = 1'b1;
    wait_state(ARM, 200, seen);
    if (!seen) fail("never waiting for the first edge");
    else if (edges - enable_rise_edge != 64)
      fail($sformatf("waiting for the first edge %0d edges after core_en rose", edges - enable_rise_edge));
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid");
    else if (dut.state !== ARM) fail("no immediate restart with the core on");
    lower_run_and_check_off("");
    end_case;
  endtask

  task automatic run_low_idle_case;
    start_case("run_low_idle");
    settle_off;
    check_quiet(300, "");
    end_case;
  endtask

  // run lowered before counting: abandoned at the next edge
  task automatic abandon_case(input logic [2:0] state, input int after, input string name);
    bit seen;
    longint pulses;
    logic [WIDTH-1:0] count_then;
    start_case(name);
    settle_off;
    fine = 1'b0;
    pulses = valid_pulses;
    count_then = count;
    run = 1'b1;
    wait_state(state, 200, seen);
    cycles(after);
    if (!seen || dut.state !== state) fail("not in the state to test when run fell");
    lower_run_and_check_off("");
    if (dut.state !== IDLE) fail("not idle after run fell");
    check_quiet(2 * period_cycles(), "");
    if (valid_pulses != pulses || count !== count_then) fail("abandoned conversion changed the outputs");
    end_case;
  endtask

  // run lowered while counting: the count completes, core_en falls when it ends, and valid follows
  task automatic measure_case(input bit setting, input string name);
    bit seen;
    start_case(name);
    start_from_off(setting);
    wait_state(MEASURE, 300, seen);
    cycles(10 * period_cycles());
    if (!seen || dut.state !== MEASURE) fail("not counting when run fell");
    run = 1'b0;
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid after run fell while counting");
    else begin
      if (core_en !== 1'b0) fail("core_en high after the last conversion");
      if (enable_fall_edge != divide_edge) fail("core_en did not fall when the count ended");
      check_good_end(setting, "");
      check_quiet(2 * period_cycles(), "");
    end
    end_case;
  endtask

  // the setting changes during a conversion, and the next conversion takes the new one
  task automatic fine_case(input bit setting, input string name);
    bit seen;
    start_case(name);
    start_from_off(setting);
    cycles(10);
    fine = !setting;
    wait_state(ARM, 200, seen);
    fine = setting;
    wait_state(MEASURE, 300, seen);
    cycles(5 * period_cycles());
    if (!seen || dut.state !== MEASURE) fail("not counting when fine changed");
    fine = !setting;
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid");
    else begin
      check_good_end(setting, "changed during the conversion,");
      wait_valid(LIMIT, seen);
      if (!seen) fail("no valid for the next conversion");
      else check_good_end(!setting, "next conversion,");
    end
    lower_run_and_check_off("");
    end_case;
  endtask

  task automatic short_pulse_case;
    bit seen;
    longint pulses;
    start_case("short_run_pulse");
    settle_off;
    temperature = 35.0;
    fine = 1'b0;
    pulses = valid_pulses;
    run = 1'b1;
    @(negedge clk_ref);
    run = 1'b0;
    if (core_en !== 1'b1) fail("core_en did not rise for the pulse");
    @(negedge clk_ref);
    if (core_en !== 1'b0) fail("core_en still high one cycle after run fell");
    if (enable_fall_edge - enable_rise_edge != 1) fail("core_en not high for exactly one cycle");
    check_quiet(100, "");
    if (valid_pulses != pulses) fail("valid after the abandoned conversion");
    run = 1'b1;
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid for the new conversion");
    else check_good_end(1'b0, "new conversion,");
    lower_run_and_check_off("");
    end_case;
  endtask

  // osc forced low or high from before the start
  task automatic held_case(input bit level, input bit setting, input string name);
    bit seen;
    longint start_edge;
    start_case(name);
    settle_off;
    forcing = 1'b1;
    forced = level;
    cycles(8);
    fine = setting;
    run = 1'b1;
    @(negedge clk_ref);
    start_edge = enable_rise_edge;
    if (core_en !== 1'b1 || start_edge != edges) fail("core_en did not rise");
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid from the watchdog");
    else begin
      if (core_en !== 1'b1) fail("core_en fell with run high");
      check_timeout_end(start_edge, "");
      if (watchdog_cycles < 0) watchdog_cycles = valid_edge - start_edge;
      if (core_en !== 1'b1 || enable_fall_edge > start_edge) fail("core_en fell with run high");
    end
    lower_run_and_check_off("after the watchdog,");
    forcing = 1'b0;
    end_case;
  endtask

  // freezes osc at the level given, after some counted periods
  task automatic freeze(input bit level);
    repeat (8) @(posedge model_osc);
    if (!level) @(negedge model_osc);
    #(model.period(temperature) * 1e9 / 4);
    forced = model_osc;
    forcing = 1'b1;
    @(negedge clk_ref);
  endtask

  // osc stops while the second of two conversions counts, so the watchdog runs from a restart
  task automatic stopped_case(input bit level, input bit setting, input string name);
    bit seen;
    longint start_edge;
    start_case(name);
    start_from_off(setting);
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid for the first conversion");
    else begin
      start_edge = valid_edge;
      check_good_end(setting, "first conversion,");
      wait_state(MEASURE, 300, seen);
      freeze(level);
      if (dut.state !== MEASURE || forced !== level) fail("osc not frozen while counting");
      wait_valid(LIMIT, seen);
      if (!seen) fail("no valid from the watchdog");
      else begin
        if (core_en !== 1'b1) fail("core_en fell with run high");
        check_timeout_end(start_edge, "");
        if (core_en !== 1'b1 || enable_fall_edge > start_edge) fail("core_en fell with run high");
      end
    end
    lower_run_and_check_off("after the watchdog,");
    forcing = 1'b0;
    end_case;
  endtask

  // run lowered while osc is held: the wait for the first edge is abandoned
  task automatic held_run_low_case(input bit level, input bit setting, input string name);
    bit seen;
    longint pulses;
    start_case(name);
    settle_off;
    forcing = 1'b1;
    forced = level;
    cycles(8);
    fine = setting;
    pulses = valid_pulses;
    run = 1'b1;
    wait_state(ARM, 200, seen);
    cycles(1000);
    if (!seen || dut.state !== ARM) fail("not waiting for the first edge when run fell");
    lower_run_and_check_off("");
    check_quiet(100, "");
    if (valid_pulses != pulses) fail("valid after the abandoned conversion");
    forcing = 1'b0;
    end_case;
  endtask

  // run lowered after osc stopped while counting: the watchdog ends it and core_en falls with valid
  task automatic stopped_run_low_case(input bit level, input bit setting, input string name);
    bit seen;
    longint start_edge;
    start_case(name);
    start_from_off(setting);
    @(negedge clk_ref);
    start_edge = enable_rise_edge;
    wait_state(MEASURE, 300, seen);
    freeze(level);
    if (dut.state !== MEASURE || forced !== level) fail("osc not frozen while counting");
    cycles(100);
    run = 1'b0;
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid from the watchdog");
    else begin
      if (core_en !== 1'b0) fail("core_en high after the watchdog with run low");
      if (enable_fall_edge != valid_edge) fail("core_en did not fall with valid");
      check_timeout_end(start_edge, "");
      check_quiet(100, "");
    end
    forcing = 1'b0;
    end_case;
  endtask

  task automatic overflow_cleared_case;
    bit seen;
    start_case("overflow_cleared");
    settle_off;
    if (overflow !== 1'b1) fail("overflow not set before the case");
    temperature = 35.0;
    fine = 1'b0;
    run = 1'b1;
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid");
    else check_good_end(1'b0, "");
    lower_run_and_check_off("");
    end_case;
  endtask

  task automatic check_reset_values(input string what);
    logic [WIDTH-1:0] value;
    if (core_en !== 1'b0 || count !== '0 || valid !== 1'b0 || overflow !== 1'b0 || alarm !== 1'b0)
      fail_in(what, $sformatf("core_en %b count %0d valid %b overflow %b alarm %b", core_en, count, valid, overflow,
                              alarm));
    for (int where = 0; where < 8; where++) begin
      read_register(where[2:0], value);
      if (value !== reset_value(where[2:0]))
        fail_in(what, $sformatf("register %0d reads %0h, not %0h", where, value, reset_value(where[2:0])));
    end
  endtask

  // rst_n falls between edges, then a conversion after release
  task automatic reset_case(input bit at_valid, input string name);
    bit seen;
    start_case(name);
    settle_off;
    temperature = 35.0;
    fine = 1'b0;
    if (!at_valid && (overflow !== 1'b1 || count !== SATURATED)) fail("outputs not set before the reset");
    run = 1'b1;
    if (at_valid) begin
      wait_valid(LIMIT, seen);
      if (!seen) fail("no valid before the reset");
    end else begin
      wait_state(MEASURE, 300, seen);
      cycles(3 * period_cycles());
      if (!seen || dut.state !== MEASURE) fail("not counting at the reset");
    end
    if (at_valid && valid !== 1'b1) fail("valid low at the reset");
    if (core_en !== 1'b1) fail("core_en low at the reset");
    #(CLOCK_NS * 0.137);
    rst_n = 1'b0;
    #1;
    check_reset_values("at once,");
    cycles(5);
    check_reset_values("in reset,");
    #(CLOCK_NS * 0.21);
    rst_n = 1'b1;
    cycles(2);
    check_reset_values("after release,");
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid after release");
    else check_good_end(1'b0, "after release,");
    lower_run_and_check_off("");
    end_case;
  endtask


  // register port, from a falling edge: the write is taken at the next rising edge
  task automatic write_register(input logic [2:0] where, input logic [WIDTH-1:0] value);
    address = where;
    write_data = value;
    write = 1'b1;
    @(negedge clk_ref);
    write = 1'b0;
  endtask

  // the port is combinational, so a read needs no clock edge
  task automatic read_register(input logic [2:0] where, output logic [WIDTH-1:0] value);
    address = where;
    #1;
    value = read_data;
  endtask

  function automatic logic [WIDTH-1:0] reset_value(input logic [2:0] where);
    case (where)
      STATUS: return WIDTH'(TRIM_ERROR_ONLY);
      ALARM_HIGH: return WIDTH'(ALARM_HIGH_RESET);
      ALARM_LOW: return WIDTH'(ALARM_LOW_RESET);
      default: return '0;
    endcase
  endfunction

  function automatic logic [WIDTH-1:0] writable_bits(input logic [2:0] where);
    case (where)
      TRIM_LOW, TRIM_HIGH: return '1;
      ALARM_HIGH, ALARM_LOW: return WIDTH'(16'hffff);
      default: return '0;
    endcase
  endfunction

  // what the bench last wrote
  longint trim_low_value = 0;
  longint trim_high_value = 0;
  int alarm_high_value = ALARM_HIGH_RESET;
  int alarm_low_value = ALARM_LOW_RESET;
  // the trims from the model's conversions at 10 and 60 C
  longint model_low = 0;
  longint model_high = 0;

  // the registers as read after the last valid
  logic [WIDTH-1:0] counted;
  logic signed [15:0] reading_read;
  logic [3:0] status_read;

  task automatic read_results(input string what);
    logic [WIDTH-1:0] value;
    read_register(COUNT, value);
    if (value !== count) fail_in(what, $sformatf("count register %0d, count port %0d", value, count));
    counted = value;
    read_register(READING, value);
    if (value[WIDTH-1:16] !== '0) fail_in(what, $sformatf("reading register %0h has bits above 16", value));
    reading_read = value[15:0];
    read_register(STATUS, value);
    if (value[WIDTH-1:4] !== '0) fail_in(what, $sformatf("status register %0h has bits above 4", value));
    status_read = value[3:0];
    if (status_read[3] !== alarm) fail_in(what, "alarm port and status bit differ");
    if (status_read[1] !== overflow) fail_in(what, "overflow port and status bit differ");
  endtask

  // settle with the core off, keeping the last reading and alarm for the case to compare
  task automatic settle_keeping_reading(output logic signed [15:0] previous, output logic previous_alarm);
    settle_off;
    read_results("");
    previous = reading_read;
    previous_alarm = status_read[3];
  endtask

  task automatic load_trims(input longint low, input longint high, input string what);
    logic [WIDTH-1:0] value;
    write_register(TRIM_LOW, WIDTH'(low));
    write_register(TRIM_HIGH, WIDTH'(high));
    trim_low_value = low;
    trim_high_value = high;
    read_register(TRIM_LOW, value);
    if (value !== WIDTH'(low)) fail_in(what, $sformatf("trim_low reads %0d after %0d", value, low));
    read_register(TRIM_HIGH, value);
    if (value !== WIDTH'(high)) fail_in(what, $sformatf("trim_high reads %0d after %0d", value, high));
  endtask

  task automatic load_alarm(input int high, input int low);
    write_register(ALARM_HIGH, WIDTH'(16'(high)));
    write_register(ALARM_LOW, WIDTH'(16'(low)));
    alarm_high_value = high;
    alarm_low_value = low;
  endtask

  // N10 - N60 outside 3,000 to 12,000
  function automatic bit window_error(input longint low, input longint high);
    return low - high < 3000 || low - high > 12000;
  endfunction

  function automatic real absolute(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // reading = 10 C + 50 C (N - N10) / (N60 - N10) in 1/64 C, with N = 32 counts in the fast setting
  function automatic real formula(input longint number, input bit setting, input longint low, input longint high);
    real n;
    n = setting ? real'(number) : real'(number) * (1 << (K_FINE - K_FAST));
    return 640.0 + 3200.0 * (n - low) / (high - low);
  endfunction

  // the model's periods at 10, 60 and T through the same straight line
  function automatic real line_temperature(input real celsius);
    return 10.0 + 50.0 * (model.period(celsius) - model.period(10.0)) / (model.period(60.0) - model.period(10.0));
  endfunction

  // the registers after a conversion against the trims and thresholds written, the reading before it and the
  // alarm before it
  task automatic check_reading(input bit setting, input bit expect_error, input logic signed [15:0] previous,
                               input logic previous_alarm, input string what);
    real exact;
    longint span;
    bit good;
    logic signed [15:0] expected;
    logic expected_alarm;
    read_results(what);
    span = trim_low_value - trim_high_value;
    good = 1'b0;
    expected = previous;
    if (span >= 3000 && span <= 12000) begin
      exact = formula(counted, setting, trim_low_value, trim_high_value);
      if (exact >= 32767.5) expected = 16'sh7fff;
      else if (exact < -32768.5) expected = -16'sh8000;
      else begin
        good = 1'b1;
        if (absolute(reading_read - exact) > 0.5 + 1e-9)
          fail_in(what, $sformatf("reading %0d against %.3f, not rounded to the nearest step", reading_read, exact));
      end
    end
    if (!good && reading_read !== expected)
      fail_in(what, $sformatf("reading %0d with a trim error, not %0d", reading_read, expected));
    if (good == expect_error) fail_in(what, $sformatf("the case expects a trim error %b", expect_error));
    if (!good) expected_alarm = 1'b0;
    else if (reading_read >= alarm_high_value) expected_alarm = 1'b1;
    else if (reading_read <= alarm_low_value) expected_alarm = 1'b0;
    else expected_alarm = previous_alarm;
    if (status_read !== {expected_alarm, !good, 1'b0, good})
      fail_in(what, $sformatf("status %b, not %b", status_read, {expected_alarm, !good, 1'b0, good}));
  endtask

  // one conversion from the core off, with the registers checked
  task automatic convert_and_check(input bit setting, input real celsius, input bit expect_error, input string what);
    logic signed [15:0] previous;
    logic previous_alarm;
    real time_us;
    read_results(what);
    previous = reading_read;
    previous_alarm = status_read[3];
    convert_from_off(setting, celsius, what, time_us);
    check_reading(setting, expect_error, previous, previous_alarm, what);
  endtask

  task automatic untrimmed_case(input bit setting, input string name);
    start_case(name);
    convert_and_check(setting, 70.0, 1'b1, "");
    if (status_read !== TRIM_ERROR_ONLY || reading_read !== 0 || alarm !== 1'b0)
      fail($sformatf("status %b reading %0d alarm %b with no trim", status_read, reading_read, alarm));
    end_case;
  endtask

  // walking ones and zeros through every address, with every register read after each write
  task automatic walk_case;
    logic [WIDTH-1:0] expected[8];
    logic [WIDTH-1:0] value;
    logic [WIDTH-1:0] pattern;
    int windows_passed;
    start_case("registers_walk");
    windows_passed = 0;
    settle_off;
    for (int where = 0; where < 8; where++) begin
      read_register(where[2:0], value);
      expected[where] = value;
    end
    if (expected[UNUSED] !== '0) fail($sformatf("unused address reads %0h", expected[UNUSED]));
    expected[UNUSED] = '0;
    // no valid reading before the walk, so the status follows the trim window alone
    if (expected[STATUS][3:0] !== {2'b01, overflow, 1'b0})
      fail($sformatf("status %b before the walk, not a trim error alone", expected[STATUS][3:0]));
    for (int where = 0; where < 8; where++)
      for (int ones = 1; ones >= 0; ones--)
        for (int position = 0; position < WIDTH; position++) begin
          pattern = WIDTH'(1) << position;
          if (ones == 0) pattern = ~pattern;
          write_register(where[2:0], pattern);
          expected[where] = expected[where] & ~writable_bits(where[2:0]) | pattern & writable_bits(where[2:0]);
          expected[STATUS][2] = window_error(expected[TRIM_LOW], expected[TRIM_HIGH]);
          if (!expected[STATUS][2]) windows_passed++;
          for (int other = 0; other < 8; other++) begin
            read_register(other[2:0], value);
            if (value !== expected[other])
              fail($sformatf("register %0d reads %0h after %0h written to %0d, not %0h", other, value, pattern,
                             where, expected[other]));
          end
        end
    load_trims(0, 0, "restoring,");
    load_alarm(ALARM_HIGH_RESET, ALARM_LOW_RESET);
    expected[STATUS][2] = 1'b1;
    for (int where = 0; where < 8; where++) begin
      read_register(where[2:0], value);
      if (writable_bits(where[2:0]) != '0) expected[where] = reset_value(where[2:0]);
      if (value !== expected[where]) fail($sformatf("register %0d reads %0h after the walk", where, value));
    end
    if (windows_passed == 0) fail("no trim pattern of the walk lay inside the window");
    end_case;
  endtask

  // production trim: fine conversions at 10 and 60 C
  task automatic trim_case;
    real time_us;
    start_case("trim_from_model");
    convert_from_off(1'b1, 10.0, "10 C,", time_us);
    model_low = count;
    convert_from_off(1'b1, 60.0, "60 C,", time_us);
    model_high = count;
    load_trims(model_low, model_high, "");
    if (model_low - model_high < 3000 || model_low - model_high > 12000)
      fail($sformatf("trims %0d and %0d outside the window", model_low, model_high));
    end_case;
  endtask

  // the reading follows the model's own two-point line within one count of the setting, one count of each trim
  // and the rounding, so it lies within the two-point error plus those counts of the temperature
  task automatic reading_case(input bit setting, input real celsius, input string name);
    real allowed;
    real line;
    real error;
    start_case(name);
    convert_and_check(setting, celsius, 1'b0, "");
    allowed = 50.0 * ((setting ? 1.0 : 1 << (K_FINE - K_FAST)) + 2.0) / (trim_low_value - trim_high_value)
              + 0.5 / 64.0;
    line = line_temperature(celsius);
    error = absolute(reading_read / 64.0 - celsius);
    if (error > reading_error_c) reading_error_c = error;
    if (absolute(line - celsius) > two_point_error_c) two_point_error_c = absolute(line - celsius);
    if (absolute(reading_read / 64.0 - line) > allowed)
      fail($sformatf("reading %.4f C at %.1f C against the model's line at %.4f C, more than %.4f C off",
                     reading_read / 64.0, celsius, line, allowed));
    if (error > absolute(line - celsius) + allowed)
      fail($sformatf("reading %.4f C at %.1f C, beyond the two-point error %.4f C and %.4f C", reading_read / 64.0,
                     celsius, absolute(line - celsius), allowed));
    end_case;
  endtask

  // the fast setting with run held high over a rising and falling temperature
  task automatic alarm_ramp_case;
    real ramp[12];
    logic signed [15:0] previous;
    logic previous_alarm;
    bit seen;
    int rises;
    int falls;
    bit high_in_band;
    bit low_in_band;
    start_case("alarm_ramp_fast");
    ramp = '{60.0, 66.0, 68.0, 69.0, 71.5, 73.0, 69.0, 67.0, 66.0, 63.5, 62.0, 60.0};
    rises = 0;
    falls = 0;
    high_in_band = 1'b0;
    low_in_band = 1'b0;
    settle_off;
    read_results("");
    fine = 1'b0;
    temperature = ramp[0];
    run = 1'b1;
    foreach (ramp[i]) begin
      previous = reading_read;
      previous_alarm = status_read[3];
      wait_valid(LIMIT, seen);
      if (!seen) begin
        fail($sformatf("no valid at %.1f C", ramp[i]));
        break;
      end
      check_good_end(1'b0, $sformatf("at %.1f C,", ramp[i]));
      if (i + 1 < $size(ramp)) temperature = ramp[i+1];
      check_reading(1'b0, 1'b0, previous, previous_alarm, $sformatf("at %.1f C,", ramp[i]));
      // the alarm may be high from the case before
      if (i == 0 && status_read[3]) fail($sformatf("alarm high at %.1f C", ramp[i]));
      if (i > 0 && status_read[3] && !previous_alarm) rises++;
      if (i > 0 && !status_read[3] && previous_alarm) falls++;
      if (reading_read > alarm_low_value && reading_read < alarm_high_value) begin
        if (status_read[3]) high_in_band = 1'b1;
        else low_in_band = 1'b1;
      end
    end
    lower_run_and_check_off("");
    if (rises != 1 || falls != 1) fail($sformatf("the alarm rose %0d and fell %0d times over the ramp", rises, falls));
    if (!high_in_band || !low_in_band) fail("no reading between the thresholds with the alarm both high and low");
    end_case;
  endtask

  // registers written while counting: the division takes the trims and thresholds written
  task automatic write_while_counting_case;
    logic signed [15:0] previous;
    logic previous_alarm;
    bit seen;
    start_case("write_while_counting");
    settle_keeping_reading(previous, previous_alarm);
    temperature = 35.0;
    fine = 1'b1;
    run = 1'b1;
    wait_state(MEASURE, 300, seen);
    cycles(10 * period_cycles());
    load_trims(model_low + 200, model_high + 200, "");
    load_alarm(20 * 64, 15 * 64);
    if (!seen || dut.state !== MEASURE) fail("not counting when the registers were written");
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid");
    else begin
      run = 1'b0;
      check_good_end(1'b1, "");
      check_reading(1'b1, 1'b0, previous, previous_alarm, "");
      if (alarm !== 1'b1) fail("the alarm did not follow the threshold written while counting");
    end
    load_trims(model_low, model_high, "restoring,");
    load_alarm(ALARM_HIGH_RESET, ALARM_LOW_RESET);
    end_case;
  endtask

  // a trim written during the division restarts it, so valid follows the write by a whole division
  task automatic write_while_dividing_case(input int after, input string name);
    logic signed [15:0] previous;
    logic previous_alarm;
    longint pulses;
    longint write_edge;
    bit seen;
    start_case(name);
    restarted = 1'b1;
    settle_keeping_reading(previous, previous_alarm);
    temperature = 35.0;
    fine = 1'b0;
    run = 1'b1;
    wait_state(DIVIDE, 3000, seen);
    pulses = valid_pulses;
    cycles(after - 1);
    write_register(TRIM_LOW, WIDTH'(model_low + 300));
    trim_low_value = model_low + 300;
    write_edge = edges;
    if (!seen || write_edge - divide_edge != after)
      fail($sformatf("the write was taken %0d cycles after the count ended, not %0d", write_edge - divide_edge, after));
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid");
    else begin
      run = 1'b0;
      if (valid_edge - write_edge != DIVIDE_CYCLES || valid_pulses != pulses + 1)
        fail($sformatf("valid %0d cycles after the trim write and %0d pulses, not %0d and one",
                       valid_edge - write_edge, valid_pulses - pulses, DIVIDE_CYCLES));
      check_good_end(1'b0, "");
      check_reading(1'b0, 1'b0, previous, previous_alarm, "");
    end
    load_trims(model_low, model_high, "restoring,");
    end_case;
  endtask

  // thresholds and read-only addresses written during the division: no restart, and the alarm takes the threshold
  task automatic write_alarm_while_dividing_case;
    logic signed [15:0] previous;
    logic previous_alarm;
    bit seen;
    start_case("write_alarm_while_dividing");
    settle_keeping_reading(previous, previous_alarm);
    temperature = 35.0;
    fine = 1'b0;
    run = 1'b1;
    wait_state(DIVIDE, 3000, seen);
    cycles(3);
    load_alarm(20 * 64, 15 * 64);
    write_register(COUNT, '1);
    write_register(READING, '1);
    write_register(STATUS, '1);
    write_register(UNUSED, '1);
    if (!seen || dut.state !== DIVIDE) fail("not dividing when the registers were written");
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid");
    else begin
      run = 1'b0;
      check_good_end(1'b0, "");
      check_reading(1'b0, 1'b0, previous, previous_alarm, "");
      if (alarm !== 1'b1) fail("the alarm did not follow the threshold written during the division");
    end
    load_alarm(ALARM_HIGH_RESET, ALARM_LOW_RESET);
    end_case;
  endtask

  // trims against the window, one fast conversion at 35 C each
  // the flag follows the held trims before any conversion, and a trim rewritten after the conversion clears a
  // saturation
  task automatic trim_window_case(input longint low, input longint high, input bit expect_error, input string name);
    logic [3:0] converted;
    start_case(name);
    settle_off;
    load_trims(low, high, "");
    check_live_status(window_error(low, high), "written,");
    convert_and_check(1'b0, 35.0, expect_error, "");
    converted = status_read;
    write_register(TRIM_LOW, WIDTH'(low));
    read_results("");
    if (status_read !== {converted[3] & converted[0], window_error(low, high), 1'b0, converted[0]})
      fail($sformatf("status %b after trim_low was written again, from %b", status_read, converted));
    end_case;
  endtask

  // the trim error flag read at once after a write, with reading valid and the alarm low while it is set
  task automatic check_live_status(input bit expect_error, input string what);
    read_results(what);
    if (status_read[2] !== expect_error)
      fail_in(what, $sformatf("status %b, trim error not %b", status_read, expect_error));
    if (status_read[2] && (status_read[0] || status_read[3] || alarm))
      fail_in(what, $sformatf("status %b alarm %b with the trim error set", status_read, alarm));
  endtask

  // a good reading with the alarm high, then a bad trim, the good one again, and a conversion
  task automatic trim_error_live_case;
    start_case("trim_error_live");
    settle_off;
    load_alarm(20 * 64, 15 * 64);
    convert_and_check(1'b0, 35.0, 1'b0, "before,");
    if (status_read !== 4'b1001) fail($sformatf("status %b before the bad trim", status_read));
    write_register(TRIM_HIGH, WIDTH'(model_low));
    check_live_status(1'b1, "equal trims,");
    write_register(TRIM_LOW, WIDTH'(model_high));
    trim_low_value = model_high;
    trim_high_value = model_low;
    check_live_status(1'b1, "swapped trims,");
    write_register(TRIM_LOW, WIDTH'(model_low));
    check_live_status(1'b1, "equal trims again,");
    write_register(TRIM_HIGH, WIDTH'(model_high));
    trim_low_value = model_low;
    trim_high_value = model_high;
    check_live_status(1'b0, "restored,");
    if (status_read !== 4'b0000) fail($sformatf("status %b after the trims were restored, not 0000", status_read));
    convert_and_check(1'b0, 35.0, 1'b0, "after,");
    if (status_read !== 4'b1001) fail($sformatf("status %b after the conversion", status_read));
    load_alarm(ALARM_HIGH_RESET, ALARM_LOW_RESET);
    end_case;
  endtask

  // a fast count of 2560 from a 40 us square wave: N = 81920 against N10 = 4000 gives a quotient beyond 17 bits
  task automatic slow_osc_case;
    logic signed [15:0] previous;
    logic previous_alarm;
    bit seen;
    start_case("saturate_low_wide_quotient");
    settle_off;
    load_trims(4000, 1000, "");
    read_results("");
    previous = reading_read;
    previous_alarm = status_read[3];
    slowing = 1'b1;
    fine = 1'b0;
    run = 1'b1;
    wait_valid(LIMIT, seen);
    run = 1'b0;
    if (!seen) fail("no valid");
    else begin
      if (count > 2561 || count < 2559) fail($sformatf("count %0d from the 40 us wave", count));
      @(negedge clk_ref);
      check_reading(1'b0, 1'b1, previous, previous_alarm, "");
      if (reading_read !== -16'sh8000) fail($sformatf("reading %0d, not saturated low", reading_read));
    end
    slowing = 1'b0;
    load_trims(model_low, model_high, "restoring,");
    end_case;
  endtask

  // an overflowed conversion keeps the reading, the alarm and the status beside the overflow flag
  task automatic overflow_keeps_reading_case;
    logic signed [15:0] reading_then;
    logic [3:0] status_then;
    bit seen;
    start_case("overflow_keeps_reading");
    load_alarm(20 * 64, 15 * 64);
    convert_and_check(1'b0, 35.0, 1'b0, "before,");
    reading_then = reading_read;
    status_then = status_read;
    if (status_then !== 4'b1001) fail($sformatf("status %b before the watchdog, not the alarm and a valid reading",
                                                status_then));
    forcing = 1'b1;
    forced = 1'b0;
    cycles(8);
    run = 1'b1;
    wait_valid(LIMIT, seen);
    run = 1'b0;
    if (!seen) fail("no valid from the watchdog");
    else begin
      @(negedge clk_ref);
      read_results("");
      if (count !== SATURATED || reading_read !== reading_then || status_read !== (status_then | 4'b0010))
        fail($sformatf("count %0d reading %0d status %b after the watchdog", count, reading_read, status_read));
    end
    forcing = 1'b0;
    load_alarm(ALARM_HIGH_RESET, ALARM_LOW_RESET);
    convert_and_check(1'b0, 35.0, 1'b0, "after,");
    end_case;
  endtask

  // DR14: the count after a valid starts after it, from the first osc edge that the synchroniser passes after
  // it, 2 to 3 cycles after that edge
  task automatic check_start_after(input longint edge_then, input longint rises_then, input string what);
    real latency;
    latency = start_time - start_osc_time;
    if (start_edge <= edge_then)
      fail_in(what, $sformatf("count started %0d edges before valid", edge_then - start_edge));
    else if (latency <= 2 * CLOCK_NS || latency > 3 * CLOCK_NS || osc_rises_at_start - rises_then > 1)
      fail_in(what, $sformatf("count started %.1f ns after an osc edge, %0d osc edges after valid", latency,
                              osc_rises_at_start - rises_then));
  endtask

  // DR14: fine changed at valid acts on the very next conversion
  task automatic fine_at_valid_case(input bit setting, input string name);
    bit seen;
    longint edge_then;
    longint rises_then;
    start_case(name);
    start_from_off(setting);
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid");
    else begin
      fine = !setting;
      edge_then = valid_edge;
      rises_then = osc_rises_at_valid;
      check_good_end(setting, "first conversion,");
      wait_valid(LIMIT, seen);
      if (!seen) fail("no valid for the next conversion");
      else begin
        if (core_en !== 1'b1) fail("core_en fell with run high");
        check_start_after(edge_then, rises_then, "next conversion,");
        check_good_end(!setting, "next conversion,");
      end
    end
    lower_run_and_check_off("");
    end_case;
  endtask

  // DR14: run lowered at valid turns the core off at the next edge, with no further count
  task automatic run_at_valid_case(input bit setting, input string name);
    bit seen;
    start_case(name);
    start_from_off(setting);
    wait_valid(LIMIT, seen);
    if (!seen) fail("no valid");
    else begin
      run = 1'b0;
      check_good_end(setting, "");
      if (core_en !== 1'b0) fail("core_en high one cycle after run fell at valid");
      check_quiet(3 * period_cycles(), "");
    end
    end_case;
  endtask

  // DR15: the store is volatile, so a reset leaves an untrimmed sensor with the alarm low
  task automatic reset_trims_case;
    start_case("reset_clears_trims");
    settle_off;
    load_alarm(20 * 64, 15 * 64);
    convert_and_check(1'b0, 35.0, 1'b0, "before,");
    if (alarm !== 1'b1) fail("alarm low before the reset");
    #(CLOCK_NS * 0.137);
    rst_n = 1'b0;
    #1;
    check_reset_values("at once,");
    cycles(3);
    #(CLOCK_NS * 0.21);
    rst_n = 1'b1;
    cycles(2);
    check_reset_values("after release,");
    trim_low_value = 0;
    trim_high_value = 0;
    alarm_high_value = ALARM_HIGH_RESET;
    alarm_low_value = ALARM_LOW_RESET;
    convert_and_check(1'b0, 70.0, 1'b1, "after release,");
    if (status_read !== TRIM_ERROR_ONLY || reading_read !== 0)
      fail($sformatf("status %b reading %0d after the reset", status_read, reading_read));
    end_case;
  endtask

  task automatic monitor_case;
    start_case("outputs_held");
    if (long_valids != 0) fail($sformatf("valid high for more than one cycle %0d times", long_valids));
    if (unheld_changes != 0)
      fail($sformatf("count, overflow or reading changed without valid %0d times", unheld_changes));
    if (unheld_status_changes != 0)
      fail($sformatf("status or alarm changed without valid or a trim write %0d times", unheld_status_changes));
    if (valid_pulses < 40) fail($sformatf("only %0d valid pulses in the bench", valid_pulses));
    end_case;
  endtask

  initial begin
    real time_us;
    cycles(3);
    #(CLOCK_NS * 0.3);
    rst_n = 1'b1;
    cycles(3);

    start_case("reset_values");
    check_reset_values("");
    end_case;

    untrimmed_case(1'b0, "untrimmed_fast_70c");
    untrimmed_case(1'b1, "untrimmed_fine_70c");
    walk_case;
    run_low_idle_case;
    count_case(1'b0, 0.0, "count_fast_0c", fast_us_0c);
    count_case(1'b0, 35.0, "count_fast_35c", time_us);
    count_case(1'b0, 70.0, "count_fast_70c", fast_us_70c);
    count_case(1'b1, 0.0, "count_fine_0c", time_us);
    count_case(1'b1, 35.0, "count_fine_35c", time_us);
    count_case(1'b1, 70.0, "count_fine_70c", time_us);
    repeat_case(1'b0, 35.0, 6, "repeat_fast_35c");
    repeat_case(1'b1, 70.0, 2, "repeat_fine_70c");
    settle_case;
    abandon_case(SETTLE, 20, "run_low_settle");
    abandon_case(ARM, 1, "run_low_first_edge");
    measure_case(1'b0, "run_low_measure_fast");
    measure_case(1'b1, "run_low_measure_fine");
    fine_case(1'b0, "fine_held_fast");
    fine_case(1'b1, "fine_held_fine");
    short_pulse_case;
    held_case(1'b0, 1'b0, "held_low_fast");
    held_case(1'b0, 1'b1, "held_low_fine");
    held_case(1'b1, 1'b0, "held_high_fast");
    held_case(1'b1, 1'b1, "held_high_fine");
    stopped_case(1'b1, 1'b0, "stopped_high_fast");
    stopped_case(1'b0, 1'b0, "stopped_low_fast");
    stopped_case(1'b1, 1'b1, "stopped_high_fine");
    stopped_case(1'b0, 1'b1, "stopped_low_fine");
    overflow_cleared_case;
    held_run_low_case(1'b0, 1'b0, "run_low_held_low_fast");
    held_run_low_case(1'b0, 1'b1, "run_low_held_low_fine");
    held_run_low_case(1'b1, 1'b0, "run_low_held_high_fast");
    held_run_low_case(1'b1, 1'b1, "run_low_held_high_fine");
    stopped_run_low_case(1'b1, 1'b0, "run_low_stopped_fast");
    stopped_run_low_case(1'b0, 1'b1, "run_low_stopped_fine");
    reset_case(1'b0, "reset_while_counting");
    reset_case(1'b1, "reset_at_valid");
    trim_case;
    reading_case(1'b1, 0.0, "reading_fine_0c");
    reading_case(1'b1, 35.0, "reading_fine_35c");
    reading_case(1'b1, 70.0, "reading_fine_70c");
    reading_case(1'b0, 0.0, "reading_fast_0c");
    reading_case(1'b0, 35.0, "reading_fast_35c");
    reading_case(1'b0, 70.0, "reading_fast_70c");
    alarm_ramp_case;
    write_while_counting_case;
    write_while_dividing_case(9, "write_trim_while_dividing");
    write_while_dividing_case(DIVIDE_CYCLES, "write_trim_at_division_end");
    write_alarm_while_dividing_case;
    trim_window_case(model_low, model_low, 1'b1, "trim_equal");
    trim_window_case(model_high, model_low, 1'b1, "trim_swapped");
    trim_window_case(model_low, model_low - 5, 1'b1, "trim_near_equal");
    trim_window_case(model_low, model_low - 2999, 1'b1, "trim_span_2999");
    trim_window_case(model_low, model_low - 3000, 1'b0, "trim_span_3000");
    trim_window_case(model_low, model_low - 12000, 1'b0, "trim_span_12000");
    trim_window_case(model_low, model_low - 12001, 1'b1, "trim_span_12001");
    trim_window_case(model_low, model_low - 30000, 1'b1, "trim_span_30000");
    trim_window_case(120000, 117000, 1'b1, "saturate_high_wide_quotient");
    trim_window_case(76000, 73000, 1'b1, "saturate_high_past_range");
    trim_window_case(4000, 1000, 1'b1, "saturate_low_past_range");
    slow_osc_case;
    trim_window_case(model_low, model_high, 1'b0, "trim_restored");
    trim_error_live_case;
    overflow_keeps_reading_case;
    fine_at_valid_case(1'b0, "fine_raised_at_valid");
    fine_at_valid_case(1'b1, "fine_lowered_at_valid");
    run_at_valid_case(1'b0, "run_lowered_at_valid_fast");
    run_at_valid_case(1'b1, "run_lowered_at_valid_fine");
    reset_trims_case;
    monitor_case;

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("fast_us_0c = %.2f", fast_us_0c);
    $display("fast_us_70c = %.2f", fast_us_70c);
    $display("watchdog_cycles = %0d", watchdog_cycles);
    $display("division_cycles = %0d", division_cycles);
    $display("reading_error_c = %.4f", reading_error_c);
    $display("two_point_error_c = %.4f", two_point_error_c);
    $display("logic bench end");
    $finish(0);
  end

endmodule
