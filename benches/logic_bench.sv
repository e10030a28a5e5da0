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
  // the load, 17 quotient bits and the edge that ends the division
  localparam int DIVIDE_CYCLES = 19;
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
  // internal registers, read only to check that they change with valid alone
  logic [15:0] reading_before = '0;
  logic [3:0] status_before = TRIM_ERROR_ONLY;
  wire [3:0] status = {dut.alarm, dut.trim_error, dut.overflow, dut.reading_valid};

  always @(posedge clk_ref) edges++;
  always @(posedge valid) valid_time = $realtime;
  always @(posedge osc) osc_rise_time = $realtime;
  always @(negedge rst_n) reset_seen = 1'b1;

  always @(posedge clk_ref) begin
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
    // count, overflow, reading, status and alarm change only with valid, or in reset
    if (!valid && !reset_seen && rst_n && (count !== count_before || overflow !== overflow_before
        || dut.reading !== reading_before || status !== status_before || alarm !== status[3]))
      unheld_changes++;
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
    settle_off;
    temperature = 35.0;
    fine = setting;
    run = 1'b1;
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
    settle_off;
    temperature = 35.0;
    fine = setting;
    run = 1'b1;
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
    settle_off;
    temperature = 35.0;
    fine = setting;
    run = 1'b1;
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
    settle_off;
    temperature = 35.0;
    fine = setting;
    run = 1'b1;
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
    if (core_en !== 1'b0 || count !== '0 || valid !== 1'b0 || overflow !== 1'b0)
      fail_in(what, $sformatf("core_en %b count %0d valid %b overflow %b", core_en, count, valid, overflow));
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

  task automatic monitor_case;
    start_case("outputs_held");
    if (long_valids != 0) fail($sformatf("valid high for more than one cycle %0d times", long_valids));
    if (unheld_changes != 0) fail($sformatf("count or overflow changed without valid %0d times", unheld_changes));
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
    monitor_case;

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $display("fast_us_0c = %.2f", fast_us_0c);
    $display("fast_us_70c = %.2f", fast_us_70c);
    $display("watchdog_cycles = %0d", watchdog_cycles);
    $display("logic bench end");
    $finish(0);
  end

endmodule
