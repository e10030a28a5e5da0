`timescale 1ns / 1ps

// the defaults are the tt fit of the extracted core, for benches that need no corner
module pomtic_core_model #(
    parameter real V1_0 = 0.267696,
    parameter real V1_SLOPE = -6.91973e-4,
    parameter real V1_CURVE = -3.3919e-7,
    parameter real V2_0 = 0.16762,
    parameter real V2_SLOPE = -3.64573e-4,
    parameter real V2_CURVE = -3.07924e-7,
    parameter real ICH_0 = 49.9525e-9,
    parameter real ICH_TC = -1.81298e-4,
    parameter real IDIS_0 = 49.9249e-9,
    parameter real IDIS_TC = -1.93502e-4,
    parameter real CEFF = 4.22483e-12,
    parameter real TU_0 = 427.97e-9,
    parameter real TU_TC = -4.52045e-3,
    parameter real TL_0 = 353.18e-9,
    parameter real TL_TC = -6.99038e-3,
    parameter real START = 0.0,
    parameter real SUPPLY_SLOPE = -1.417e-3,
    parameter real VDD_0 = 1.2,
    parameter real VREF_0 = 0.5,
    parameter real VDD_MIN = 1.0
) (
    input real  vdd,
    input real  vss,
    input real  vref,
    input real  temperature,
    input logic en,
    output logic osc
);

  function automatic real v1(input real t);
    return V1_0 + V1_SLOPE * (t - 27.0) + V1_CURVE * (t - 27.0) * (t - 27.0);
  endfunction

  function automatic real v2(input real t);
    return V2_0 + V2_SLOPE * (t - 27.0) + V2_CURVE * (t - 27.0) * (t - 27.0);
  endfunction

  // both copies follow vref, because the current is vref across R
  function automatic real ich(input real t);
    return ICH_0 * (1.0 + ICH_TC * (t - 27.0)) * vref / VREF_0;
  endfunction

  function automatic real idis(input real t);
    return IDIS_0 * (1.0 + IDIS_TC * (t - 27.0)) * vref / VREF_0;
  endfunction

  function automatic real tu(input real t);
    return TU_0 * (1.0 + TU_TC * (t - 27.0));
  endfunction

  function automatic real tl(input real t);
    return TL_0 * (1.0 + TL_TC * (t - 27.0));
  endfunction

  // the period's relative change per volt of supply, fitted at 27 C over 1.08 to 1.32 V
  function automatic real supply_factor();
    return 1.0 + SUPPLY_SLOPE * (vdd - vss - VDD_0);
  endfunction

  // each half period holds both comparator delays, because the ramp runs on past each threshold
  function automatic real charge_half(input real t);
    return (CEFF * (v1(t) - v2(t)) / ich(t) + tu(t) + tl(t)) * supply_factor();
  endfunction

  function automatic real discharge_half(input real t);
    return (CEFF * (v1(t) - v2(t)) / idis(t) + tu(t) + tl(t)) * supply_factor();
  endfunction

  function automatic real period(input real t);
    return charge_half(t) + discharge_half(t);
  endfunction

  wire running = en && vdd - vss >= VDD_MIN;

  initial osc = 1'b0;

  // bias and first ramp from vss, then the relaxation loop
  always @(posedge running) begin : oscillate
    #(START * 1e9);
    #((CEFF * v1(temperature) / ich(temperature) + tu(temperature)) * 1e9);
    forever begin
      osc = 1'b1;
      #(discharge_half(temperature) * 1e9);
      osc = 1'b0;
      #(charge_half(temperature) * 1e9);
    end
  end

  always @(negedge running) begin
    disable oscillate;
    osc = 1'b0;
  end

endmodule
