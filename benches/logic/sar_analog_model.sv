// Behavioural sampler, arrays and comparator for the controller's testbenches. The top plates
// track their inputs while SAMPLE is high and keep their charge once it falls. A CTRL bit that
// is low puts its weight's bottom plate at VREF and lifts that side's top plate by
// ALPHA*VREF*w/1024. In the synchronous mode the comparator decides at every falling clock edge
// and holds its answer until the next one, as the SR latch does. In the self-timed mode it runs
// the core's loop instead, paced by LOOP and STEP, and hands each decision over with a strobe.
`timescale 1ns / 1ps

module sar_analog_model #(
    parameter real VREF        = 1.2,
    parameter real ALPHA       = 0.98,
    parameter real DECISION_NS = 20.0,
    parameter real STROBE_NS   = 1.0,   // strobe after COMP
    parameter real TIMEOUT_NS  = 10.0,  // forced strobe after the comparator fires
    parameter real RESET_NS    = 2.0    // strobe falls after STEP toggles or LOOP falls
) (
    input  logic        clk,
    input  logic        sample,
    input  logic [10:0] ctrl_p,
    input  logic [10:0] ctrl_n,
    input  real         vinp,
    input  real         vinn,
    input  logic        self_timed,
    input  logic        loop,
    input  logic        step,
    output logic        comp,
    output logic        strobe
);

  // Loop timing and cases, set by the testbench between frames. A late comparison times out
  // (the strobe rises with COMP still holding the previous decision) and its real decision
  // reaches COMP late_ns after the strobe. After stall_after decisions the loop gives no strobe
  // until LOOP falls.
  real settle_ns     = 25.0;
  real resolve_ns    = 4.0;
  int  late_decision = 0;
  real late_ns       = 0.5;
  int  stall_after   = 12;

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

  initial begin
    comp   = 1'b0;
    strobe = 1'b0;
  end

  // synchronous comparator
  always @(negedge clk) if (self_timed !== 1'b1) comp <= #(DECISION_NS) (top_p > top_n);

  // self-timed loop
  always @(posedge loop) if (self_timed === 1'b1) run_loop();

  task automatic run_loop;
    logic decision, held_step;
    real  pause;
    pause = settle_ns;
    for (int k = 1; k <= 12; k++) begin
      #(pause);
      if (loop !== 1'b1) return;
      if (k > stall_after) begin
        wait (loop !== 1'b1);
        return;
      end

      decision  = top_p > top_n;
      held_step = step;
      if (k == late_decision) begin
        #(TIMEOUT_NS) strobe = 1'b1;
        comp <= #(late_ns) decision;
      end else begin
        #(resolve_ns) comp = decision;
        #(STROBE_NS) strobe = 1'b1;
      end

      // the core settles each step from STEP, and the comparator is reset meanwhile
      wait (step !== held_step || loop !== 1'b1);
      #(RESET_NS) strobe = 1'b0;
      pause = settle_ns - RESET_NS;
    end
  endtask

endmodule
