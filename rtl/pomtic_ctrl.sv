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
    output logic             overflow
);

  typedef enum logic [1:0] {
    IDLE,
    SETTLE,
    ARM,
    MEASURE
  } state_t;

  state_t state;
  logic [1:0] reset_sync;
  logic [2:0] osc_sync;
  logic [WIDTH-1:0] timer;
  logic [WIDTH-1:0] cycles;
  logic [K_FINE:0] periods;
  logic fine_held;

  wire reset_n = reset_sync[1];
  wire osc_rise = osc_sync[1] & ~osc_sync[2];
  wire timeout = &timer;
  wire [K_FINE:0] target = fine_held ? (K_FINE + 1)'(1) << K_FINE : (K_FINE + 1)'(1) << K_FAST;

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
      state <= IDLE;
      core_en <= 1'b0;
      timer <= '0;
      cycles <= '0;
      periods <= '0;
      fine_held <= 1'b0;
      count <= '0;
      valid <= 1'b0;
      overflow <= 1'b0;
    end else begin
      valid <= 1'b0;
      timer <= timeout ? timer : timer + 1'b1;
      case (state)
        IDLE:
          if (run) begin
            state <= SETTLE;
            core_en <= 1'b1;
            timer <= '0;
            fine_held <= fine;
          end

        SETTLE:
          if (!run) begin
            state <= IDLE;
            core_en <= 1'b0;
          end else if (timer == WIDTH'(WAIT_CYCLES - 1)) begin
            state <= ARM;
          end

        ARM:
          if (!run) begin
            state <= IDLE;
            core_en <= 1'b0;
          end else if (timeout) begin
            state <= ARM;
            timer <= '0;
            fine_held <= fine;
            count <= '1;
            valid <= 1'b1;
            overflow <= 1'b1;
          end else if (osc_rise) begin
            state <= MEASURE;
            cycles <= '0;
            periods <= '0;
          end

        MEASURE: begin
          cycles <= cycles + 1'b1;
          if (timeout || osc_rise && periods + 1'b1 == target) begin
            if (run) state <= ARM;
            else state <= IDLE;
            core_en <= run;
            timer <= '0;
            fine_held <= fine;
            count <= timeout ? '1 : cycles + 1'b1;
            valid <= 1'b1;
            overflow <= timeout;
          end else if (osc_rise) begin
            periods <= periods + 1'b1;
          end
        end

        default: state <= IDLE;
      endcase
    end

endmodule
