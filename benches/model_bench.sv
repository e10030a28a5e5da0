`timescale 1ns / 1ps

module model_bench;

  // fitted by benches/model.py, passed with iverilog -P
  parameter real V1_0 = 0.267696;
  parameter real V1_SLOPE = -6.91973e-4;
  parameter real V1_CURVE = -3.3919e-7;
  parameter real V2_0 = 0.16762;
  parameter real V2_SLOPE = -3.64573e-4;
  parameter real V2_CURVE = -3.07924e-7;
  parameter real ICH_0 = 49.9525e-9;
  parameter real ICH_TC = -1.81298e-4;
  parameter real IDIS_0 = 49.9249e-9;
  parameter real IDIS_TC = -1.93502e-4;
  parameter real CEFF = 4.22483e-12;
  parameter real TU_0 = 427.97e-9;
  parameter real TU_TC = -4.52045e-3;
  parameter real TL_0 = 353.18e-9;
  parameter real TL_TC = -6.99038e-3;
  parameter real START = 0.0;
  parameter real SUPPLY_SLOPE = -1.417e-3;
  parameter real VDD = 1.2;

  localparam real FREF = 1e6;
  localparam int K_FAST = 6;
  localparam int K_FINE = 11;

  real supply = VDD;
  real ground = 0.0;
  real reference = 0.5;
  real temperature = 27.0;
  logic clk_ref = 1'b0;
  logic rst_n = 1'b0;
  logic run = 1'b0;
  logic fine = 1'b0;
  wire osc;
  wire core_en;
  wire [16:0] count;
  wire valid;
  wire overflow;

  pomtic_core_model #(
      .V1_0(V1_0), .V1_SLOPE(V1_SLOPE), .V1_CURVE(V1_CURVE),
      .V2_0(V2_0), .V2_SLOPE(V2_SLOPE), .V2_CURVE(V2_CURVE),
      .ICH_0(ICH_0), .ICH_TC(ICH_TC), .IDIS_0(IDIS_0), .IDIS_TC(IDIS_TC),
      .CEFF(CEFF), .TU_0(TU_0), .TU_TC(TU_TC), .TL_0(TL_0), .TL_TC(TL_TC), .START(START),
      .SUPPLY_SLOPE(SUPPLY_SLOPE), .VDD_0(VDD)
  ) core (
      .vdd(supply),
      .vss(ground),
      .vref(reference),
      .temperature(temperature),
      .en(core_en),
      .osc(osc)
  );

  pomtic_ctrl #(
      .K_FAST(K_FAST),
      .K_FINE(K_FINE)
  ) control (
      .clk_ref(clk_ref),
      .rst_n(rst_n),
      .run(run),
      .fine(fine),
      .osc(osc),
      .core_en(core_en),
      .count(count),
      .valid(valid),
      .overflow(overflow)
  );

  always #500 clk_ref = ~clk_ref;

  // one conversion from the core off, timed from run rising to valid
  task automatic convert(input logic setting, input real temp);
    realtime started;
    real expected;
    temperature = temp;
    fine = setting;
    @(negedge clk_ref);
    run = 1'b1;
    started = $realtime;
    @(posedge valid);
    expected = (setting ? 2.0 ** K_FINE : 2.0 ** K_FAST) * core.period(temp) * FREF;
    if (overflow) $display("overflow in the %s setting at %0.1f C", setting ? "fine" : "fast", temp);
    $display("conversion %s %0.1f %0d %0.4f %0.3f", setting ? "fine" : "fast", temp, count, expected,
             ($realtime - started) / 1000.0);
    run = 1'b0;
    wait (!core_en);
    repeat (10) @(posedge clk_ref);
  endtask

  initial begin
    for (int step = 0; step <= 700; step++)
      $display("period %0.1f %0.9e", step / 10.0, core.period(step / 10.0));
    if ($test$plusargs("table_only")) begin
      $display("model bench table done");
      $finish;
    end

    repeat (3) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (3) @(posedge clk_ref);
    for (int setting = 0; setting < 2; setting++) begin
      convert(setting[0], 0.0);
      convert(setting[0], 35.0);
      convert(setting[0], 70.0);
    end
    $display("model bench done");
    $finish;
  end

endmodule
