`timescale 1ns / 1ps

module pomtic_ctrl #(
    parameter int K_FAST = 6,
    parameter int K_FINE = 11,
    parameter int WAIT_CYCLES = 64,
    parameter int WIDTH = 17
) (
    input  logic             clk_ref,
    input  logic             rst_n,
    input  logic             run,
    input  logic             fine,
    input  logic             osc,
    output logic             core_en,
    output logic [WIDTH-1:0] count,
    output logic             valid,
    output logic             overflow,
    input  logic             write,
    input  logic [2:0]       address,
    input  logic [WIDTH-1:0] write_data,
    output logic [WIDTH-1:0] read_data,
    output logic             alarm
);

  localparam int READING_WIDTH = 16;
  // reading = 640 + 3200 (N10 - N) / (N10 - N60) in 1/64 C
  localparam int OFFSET = 10 * 64;
  localparam int SCALE = 50 * 64;
  localparam int SPAN_MIN = 3000;
  localparam int SPAN_MAX = 12000;
  localparam int DIVISOR_WIDTH = $clog2(SPAN_MAX + 1);
  // the quotient has one bit below 1/64 C for rounding
  localparam int QUOTIENT_WIDTH = READING_WIDTH + 1;
  localparam int FAST_SHIFT = K_FINE - K_FAST;
  localparam int N_WIDTH = WIDTH + FAST_SHIFT;
  // a magnitude of 2^18 or more saturates the quotient at any divisor in the window
  localparam int MAGNITUDE_WIDTH = 18;
  // 25 times the magnitude, which the division shifts up by 8 for 6400 = 2 * SCALE
  localparam int PRODUCT_WIDTH = MAGNITUDE_WIDTH + 5;
  localparam int HELD_WIDTH = DIVISOR_WIDTH + QUOTIENT_WIDTH;
  // one adder serves the timer, the numerator, the division and the rounding, on the top bits of the held
  // registers, where the product ends 7 bits up and a partial remainder starts, and one bit more for the sign
  localparam int WINDOW_WIDTH = PRODUCT_WIDTH + 1;
  localparam int WINDOW_LOW = HELD_WIDTH - WINDOW_WIDTH;
  localparam int ADDER_WIDTH = WINDOW_WIDTH + 1;
  localparam int PARTIAL_LOW = QUOTIENT_WIDTH - 1 - WINDOW_LOW;
  localparam int TIMER_LOW = WINDOW_WIDTH - WIDTH;
  // the load, the magnitude, two steps that multiply by 5, then a quotient bit above the register, which marks
  // a quotient too wide, and the quotient bits
  localparam int FIRST_BIT = 4;
  localparam int LAST_STEP = FIRST_BIT + QUOTIENT_WIDTH + 1;
  localparam int STEP_WIDTH = $clog2(LAST_STEP + 1);

  localparam logic [2:0] COUNT = 3'd0, READING = 3'd1, STATUS = 3'd2, TRIM_LOW = 3'd3, TRIM_HIGH = 3'd4,
      ALARM_HIGH = 3'd5, ALARM_LOW = 3'd6;

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    ARM,
    MEASURE,
    DIVIDE
  } state_t;

  state_t state;
  logic [1:0] reset_sync;
  logic [2:0] osc_sync;
  logic [WIDTH-1:0] cycles;
  logic fine_held;

  logic [WIDTH-1:0] trim_low;
  logic [WIDTH-1:0] trim_high;
  logic signed [READING_WIDTH-1:0] alarm_high;
  logic signed [READING_WIDTH-1:0] alarm_low;
  logic signed [READING_WIDTH-1:0] reading;
  logic reading_valid;
  logic alarm_held;
  logic saturated;

  // the division's remainder and quotient, which count the osc periods and the timer outside the division
  logic [HELD_WIDTH-1:0] held;
  logic [STEP_WIDTH-1:0] step;
  logic negative;
  logic quotient_over;

  wire [DIVISOR_WIDTH-1:0] remainder = held[HELD_WIDTH-1:QUOTIENT_WIDTH];
  wire [QUOTIENT_WIDTH-1:0] quotient = held[QUOTIENT_WIDTH-1:0];
  wire [WINDOW_WIDTH-1:0] window = held[HELD_WIDTH-1:WINDOW_LOW];
  wire [WIDTH-1:0] timer = held[HELD_WIDTH-1-:WIDTH];
  wire [K_FINE:0] periods = held[HELD_WIDTH-1-WIDTH-:K_FINE+1];

  wire reset_n = reset_sync[1];
  wire osc_rise = osc_sync[1] & ~osc_sync[2];
  wire timeout = &timer;
  wire [K_FINE:0] target = fine_held ? (K_FINE + 1)'(1) << K_FINE : (K_FINE + 1)'(1) << K_FAST;

  // the count scaled to the fine setting, and the divisor from the held trims
  wire [N_WIDTH-1:0] n = fine_held ? N_WIDTH'(cycles) : N_WIDTH'(cycles) << FAST_SHIFT;
  wire signed [WIDTH+1:0] span = $signed({2'b0, trim_low}) - $signed({2'b0, trim_high});
  wire span_good = span >= SPAN_MIN && span <= SPAN_MAX;
  wire [DIVISOR_WIDTH-1:0] divisor = span[DIVISOR_WIDTH-1:0];

  wire dividing = state == DIVIDE;
  wire last_step = step == STEP_WIDTH'(LAST_STEP);
  wire [DIVISOR_WIDTH:0] partial = {remainder, quotient[QUOTIENT_WIDTH-1]};

  // the timer, then in the division N10 - N, its magnitude, two multiplications by 5, the quotient bits, and
  // 640 plus or minus the quotient rounded half up, with the rounding bit as the carry
  wire loading = step == '0;
  wire completing = step == STEP_WIDTH'(1);
  wire multiplying = step < STEP_WIDTH'(FIRST_BIT);
  wire [ADDER_WIDTH-1:0] augend = !dividing ? ADDER_WIDTH'(window)
                                : loading ? ADDER_WIDTH'(trim_low)
                                : completing ? '0
                                : !last_step ? ADDER_WIDTH'(window)
                                : ADDER_WIDTH'(OFFSET);
  wire [ADDER_WIDTH-1:0] addend = !dividing ? ADDER_WIDTH'(1) << TIMER_LOW
                                : loading ? ADDER_WIDTH'(n)
                                : completing ? ADDER_WIDTH'(window)
                                : multiplying ? ADDER_WIDTH'(window) << 2
                                : !last_step ? ADDER_WIDTH'(divisor) << PARTIAL_LOW
                                : ADDER_WIDTH'(quotient[QUOTIENT_WIDTH-1:1]);
  // the addend is inverted for a subtraction and for a negative N10 - N
  wire invert = dividing && (loading || (completing || last_step ? negative : !multiplying));
  wire carry = dividing && (last_step ? negative ^ quotient[0] : invert);
  wire [ADDER_WIDTH-1:0] total = augend + (addend ^ {ADDER_WIDTH{invert}}) + ADDER_WIDTH'(carry);
  wire signed [ADDER_WIDTH-1:0] sum = total;
  // a subtraction of the divisor leaves the window's bits below the partial remainder as they were
  wire fits = !total[ADDER_WIDTH-1];

  wire too_high = !negative && (quotient_over || sum > ADDER_WIDTH'(2 ** (READING_WIDTH - 1) - 1));
  wire too_low = negative && (quotient_over || sum < -ADDER_WIDTH'(2 ** (READING_WIDTH - 1)));
  wire signed [READING_WIDTH-1:0] result = too_high ? {1'b0, {(READING_WIDTH - 1){1'b1}}}
                                         : too_low ? {1'b1, {(READING_WIDTH - 1){1'b0}}}
                                         : sum[READING_WIDTH-1:0];

  wire trim_write = write && (address == TRIM_LOW || address == TRIM_HIGH);
  // the window is read from the held trims, so the flag is right as soon as they are written
  wire trim_error = !span_good || saturated;
  wire [3:0] status = {alarm, trim_error, overflow, reading_valid & !trim_error};
  assign alarm = alarm_held & !trim_error;

  // reset asserts at once and releases on clk_ref
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  // osc synchroniser and edge history
  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) osc_sync <= '0;
    else osc_sync <= {osc_sync[1:0], osc};

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      trim_low <= '0;
      trim_high <= '0;
      alarm_high <= READING_WIDTH'(70 * 64);
      alarm_low <= READING_WIDTH'(65 * 64);
    end else if (write) begin
      case (address)
        TRIM_LOW: trim_low <= write_data;
        TRIM_HIGH: trim_high <= write_data;
        ALARM_HIGH: alarm_high <= write_data[READING_WIDTH-1:0];
        ALARM_LOW: alarm_low <= write_data[READING_WIDTH-1:0];
        default: ;
      endcase
    end

  always_comb
    case (address)
      COUNT: read_data = count;
      READING: read_data = WIDTH'($unsigned(reading));
      STATUS: read_data = WIDTH'(status);
      TRIM_LOW: read_data = trim_low;
      TRIM_HIGH: read_data = trim_high;
      ALARM_HIGH: read_data = WIDTH'($unsigned(alarm_high));
      ALARM_LOW: read_data = WIDTH'($unsigned(alarm_low));
      default: read_data = '0;
    endcase

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      core_en <= 1'b0;
      cycles <= '0;
      fine_held <= 1'b0;
      count <= '0;
      valid <= 1'b0;
      overflow <= 1'b0;
      reading <= '0;
      reading_valid <= 1'b0;
      alarm_held <= 1'b0;
      saturated <= 1'b0;
      held <= '0;
      step <= '0;
      negative <= 1'b0;
      quotient_over <= 1'b0;
    end else begin
      valid <= 1'b0;
      if (!dividing && !timeout) held[HELD_WIDTH-1-:WIDTH] <= total[WINDOW_WIDTH-1-:WIDTH];
      if (trim_write) saturated <= 1'b0;
      // a reading taken with a trim error is never valid, and a bad trim written later drops it
      if (trim_error) begin
        reading_valid <= 1'b0;
        alarm_held <= 1'b0;
      end
      case (state)
        IDLE:
          if (run) begin
            state <= SETTLE;
            core_en <= 1'b1;
            held[HELD_WIDTH-1-:WIDTH] <= '0;
          end

        SETTLE:
          if (!run) begin
            state <= IDLE;
            core_en <= 1'b0;
          end else if (timer == WIDTH'(WAIT_CYCLES - 1)) begin
            state <= ARM;
          end

        // fine and run are taken at the edge that starts the count
        ARM:
          if (!run) begin
            state <= IDLE;
            core_en <= 1'b0;
          end else if (timeout) begin
            held[HELD_WIDTH-1-:WIDTH] <= '0;
            count <= '1;
            valid <= 1'b1;
            overflow <= 1'b1;
          end else if (osc_rise) begin
            state <= MEASURE;
            fine_held <= fine;
            cycles <= '0;
            held[HELD_WIDTH-1-WIDTH-:K_FINE+1] <= '0;
          end

        MEASURE: begin
          cycles <= cycles + 1'b1;
          if (timeout) begin
            if (!run) state <= IDLE;
            else state <= ARM;
            core_en <= run;
            held[HELD_WIDTH-1-:WIDTH] <= '0;
            count <= '1;
            valid <= 1'b1;
            overflow <= 1'b1;
          end else if (osc_rise && periods + 1'b1 == target) begin
            state <= DIVIDE;
            core_en <= run;
            step <= '0;
          end else if (osc_rise) begin
            held[HELD_WIDTH-1-WIDTH-:K_FINE+1] <= periods + 1'b1;
          end
        end

        // a trim write restarts the division, so the reading uses the trims held at valid
        DIVIDE: begin
          core_en <= core_en & run;
          step <= step + 1'b1;
          if (trim_write) begin
            step <= '0;
          end else if (multiplying) begin
            // N10 - N with its sign, its magnitude, and 5 and 25 times it, which leaves 6400 times the magnitude
            // shifted down one bit for the bit above the register
            held <= {total[WINDOW_WIDTH-1:0], WINDOW_LOW'(0)};
            if (loading) negative <= total[ADDER_WIDTH-1];
            if (completing) quotient_over <= |total[WINDOW_WIDTH-1:MAGNITUDE_WIDTH];
          end else if (!last_step) begin
            if (step == STEP_WIDTH'(FIRST_BIT)) quotient_over <= quotient_over || fits;
            held <= {fits ? total[PARTIAL_LOW+:DIVISOR_WIDTH] : partial[DIVISOR_WIDTH-1:0],
                     quotient[QUOTIENT_WIDTH-2:0], fits};
          end else begin
            if (run && core_en) state <= ARM;
            else begin
              state <= IDLE;
              core_en <= 1'b0;
            end
            held[HELD_WIDTH-1-:WIDTH] <= '0;
            count <= cycles;
            valid <= 1'b1;
            overflow <= 1'b0;
            if (span_good) begin
              reading <= result;
              saturated <= too_high || too_low;
              reading_valid <= !too_high && !too_low;
              if (too_high || too_low) alarm_held <= 1'b0;
              else if (result >= alarm_high) alarm_held <= 1'b1;
              else if (result <= alarm_low) alarm_held <= 1'b0;
            end
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
