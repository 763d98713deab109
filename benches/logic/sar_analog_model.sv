// Behavioural sampler, arrays and comparator for the controller's testbench. The top plates
// track their inputs while SAMPLE is high and keep their charge once it falls. A CTRL bit that
// is low puts its weight's bottom plate at VREF and lifts that side's top plate by
// ALPHA*VREF*w/1024. The comparator decides at every falling clock edge and holds its answer
// until the next one, as the SR latch does.
`timescale 1ns / 1ps

module sar_analog_model #(
    parameter real VREF        = 1.2,
    parameter real ALPHA       = 0.98,
    parameter real DECISION_NS = 20.0
) (
    input  logic        clk,
    input  logic        sample,
    input  logic [10:0] ctrl_p,
    input  logic [10:0] ctrl_n,
    input  real         vinp,
    input  real         vinn,
    output logic        comp
);

  // weight of each CTRL index in units; index 10 is the largest
  function automatic int weight(input int index);
    case (index)
      10:      weight = 423;
      9:       weight = 256;
      8:       weight = 148;
      7:       weight = 84;
      6:       weight = 48;
      5:       weight = 28;
      4:       weight = 16;
      3:       weight = 9;
      2:       weight = 5;
      1:       weight = 3;
      0:       weight = 2;
      default: weight = 0;
    endcase
  endfunction

  // top-plate lift of the bottom plates at VREF
  function automatic real lift(input logic [10:0] ctrl);
    int units;
    units = 0;
    for (int index = 0; index < 11; index++)
      if (ctrl[index] === 1'b0) units += weight(index);
    lift = ALPHA * VREF * units / 1024.0;
  endfunction

  // top-plate charge, as the voltage with every bottom plate at VSS
  real charge_p = 0.0, charge_n = 0.0;
  real top_p = 0.0, top_n = 0.0;

  always @(sample or vinp or vinn or ctrl_p or ctrl_n) begin
    if (sample === 1'b1) begin
      charge_p = vinp - lift(ctrl_p);
      charge_n = vinn - lift(ctrl_n);
    end
    top_p = charge_p + lift(ctrl_p);
    top_n = charge_n + lift(ctrl_n);
  end

  always @(negedge clk) comp <= #(DECISION_NS) (top_p > top_n);

endmodule
