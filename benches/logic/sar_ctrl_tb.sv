// Self-checking testbench of sar_ctrl around the behavioural sampler, arrays and comparator.
// A staircase ramp that reaches every code is converted first, then fixed-seed random inputs.
// Every clock is checked against the frame (sampling, one weight raised per decision on the
// lower side, VALID), and every code against the weighted sum of the model's decisions and
// against the ideal transfer through the same attenuation.
`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real VREF  = 1.2;
  localparam real ALPHA = 0.98;
  localparam real VCM   = 0.6;
  localparam real LSB   = ALPHA * VREF / 512.0;

  localparam int  RAMP_CONVERSIONS   = 4200;
  localparam real RAMP_START         = -1.19;
  localparam real RAMP_STOP          = 1.19;
  localparam int  RANDOM_CONVERSIONS = 2000;
  localparam int  CONVERSIONS        = RAMP_CONVERSIONS + RANDOM_CONVERSIONS;
  localparam int  REPORTED_FAILURES  = 10;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        comp, sample, valid;
  logic [10:0] ctrl_p, ctrl_n;
  logic [9:0]  code;
  real         vinp = VCM, vinn = VCM;

  sar_ctrl controller (
      .clk   (clk),
      .rst_n (rst_n),
      .comp  (comp),
      .sample(sample),
      .ctrl_p(ctrl_p),
      .ctrl_n(ctrl_n),
      .code  (code),
      .valid (valid)
  );

  sar_analog_model #(
      .VREF (VREF),
      .ALPHA(ALPHA)
  ) analog (
      .clk   (clk),
      .sample(sample),
      .ctrl_p(ctrl_p),
      .ctrl_n(ctrl_n),
      .vinp  (vinp),
      .vinn  (vinn),
      .comp  (comp)
  );

  // 8 MHz
  always #62.5 clk = ~clk;

  // weight of decision k, unit weight last
  function automatic int weight(input int k);
    case (k)
      1:       weight = 423;
      2:       weight = 256;
      3:       weight = 148;
      4:       weight = 84;
      5:       weight = 48;
      6:       weight = 28;
      7:       weight = 16;
      8:       weight = 9;
      9:       weight = 5;
      10:      weight = 3;
      11:      weight = 2;
      12:      weight = 1;
      default: weight = 0;
    endcase
  endfunction

  function automatic int ideal_code(input real differential);
    int ideal;
    ideal = int'($floor(differential / LSB + 512.0));
    if (ideal < 0) ideal = 0;
    if (ideal > 1023) ideal = 1023;
    return ideal;
  endfunction

  integer     seed = 1;
  int         cycle;
  int         conversions = 0;
  int         failures = 0;
  int         reported = 0;
  int         codes_seen = 0;
  bit         frame_failed = 1'b0;
  bit         seen [0:1023];
  logic       decisions [1:12];
  logic [10:0] last_p, last_n;
  real        differential;

  task automatic fail(input string what);
    frame_failed = 1'b1;
    if (reported < REPORTED_FAILURES)
      $display("fail: conversion %0d cycle %0d: %s", conversions, cycle, what);
    reported++;
  endtask

  // ramp first, then random inputs and common modes
  task automatic apply_input(input int n);
    real common;
    if (n < RAMP_CONVERSIONS) begin
      differential = RAMP_START + (RAMP_STOP - RAMP_START) * n / (RAMP_CONVERSIONS - 1);
      common = VCM;
    end else begin
      differential = -1.25 + 2.5 * ($unsigned($random(seed)) / 4294967296.0);
      common = VCM - 0.05 + 0.1 * ($unsigned($random(seed)) / 4294967296.0);
    end
    vinp = common + differential / 2.0;
    vinn = common - differential / 2.0;
  endtask

  // Icarus 13 gets $countones and $isunknown of a concatenation wrong inside automatic tasks,
  // so bits are counted here and unknowns found by reduction.
  function automatic int ones(input logic [10:0] bits);
    ones = 0;
    for (int index = 0; index < 11; index++)
      if (bits[index]) ones++;
  endfunction

  task automatic check_step(input int k);
    logic [10:0] raised_p, raised_n, released, both;
    int index;
    if (^{ctrl_p, ctrl_n} === 1'bx) begin
      fail($sformatf("CTRL unknown at decision %0d: ctrl_p=%b ctrl_n=%b", k, ctrl_p, ctrl_n));
    end else begin
      raised_p = last_p & ~ctrl_p;
      raised_n = last_n & ~ctrl_n;
      released = (~last_p & ctrl_p) | (~last_n & ctrl_n);
      both     = ~ctrl_p & ~ctrl_n;
      if (released != 11'd0)
        fail($sformatf("bottom plate back to VSS mid-conversion: ctrl_p=%b ctrl_n=%b", ctrl_p, ctrl_n));
      if (both != 11'd0)
        fail($sformatf("weight raised on both sides: ctrl_p=%b ctrl_n=%b", ctrl_p, ctrl_n));

      if (ones(raised_p) + ones(raised_n) != 1) begin
        fail($sformatf("%0d weights raised at decision %0d, one expected",
                       ones(raised_p) + ones(raised_n), k));
      end else begin
        if ((raised_n != 11'd0) != (decisions[k] === 1'b1))
          fail($sformatf("decision %0d raised side %s, whose top plate was the higher",
                         k, raised_n != 11'd0 ? "N" : "P"));
        index = $clog2(raised_p | raised_n);
        if (index != 11 - k)
          fail($sformatf("CTRL index %0d raised at decision %0d, index %0d expected", index, k, 11 - k));
      end
    end
  endtask

  task automatic finish_conversion;
    int expected, ideal;
    expected = 0;
    for (int k = 1; k <= 12; k++)
      if (decisions[k] === 1'b1) expected += weight(k);
    ideal = ideal_code(differential);

    if (^code === 1'bx) begin
      fail($sformatf("CODE unknown (%b)", code));
    end else begin
      if (code != expected)
        fail($sformatf("CODE %0d, weighted sum of decisions %0d", code, expected));
      if (code > ideal + 1 || code + 1 < ideal)
        fail($sformatf("CODE %0d for %+.6f V, ideal code %0d", code, differential, ideal));
      if (!seen[code]) codes_seen++;
      seen[code] = 1'b1;
    end

    conversions++;
    if (frame_failed) failures++;
    frame_failed = 1'b0;
  endtask

  task automatic check_cycle;
    if (sample !== (cycle >= 1 && cycle <= 3))
      fail($sformatf("SAMPLE=%b", sample));

    if (cycle == 0) begin
      if (valid !== 1'b1) fail($sformatf("VALID=%b at the end of the frame", valid));
      if (ctrl_p !== '1 || ctrl_n !== '1)
        fail($sformatf("bottom plates not reset: ctrl_p=%b ctrl_n=%b", ctrl_p, ctrl_n));
      finish_conversion();
      if (conversions < CONVERSIONS) apply_input(conversions);
    end else begin
      if (valid !== 1'b0) fail($sformatf("VALID=%b", valid));
      if (cycle <= 4) begin
        if (ctrl_p !== '1 || ctrl_n !== '1)
          fail($sformatf("weight raised before the first decision: ctrl_p=%b ctrl_n=%b", ctrl_p, ctrl_n));
      end else begin
        check_step(cycle - 4);
      end
    end

    if (cycle == 1)
      for (int k = 1; k <= 12; k++) decisions[k] = 1'bx;
    last_p = ctrl_p;
    last_n = ctrl_n;
  endtask

  initial begin
    int waited, previous;
    apply_input(0);
    repeat (3) @(posedge clk);
    #30 rst_n = 1'b1;

    // the first frame starts where SAMPLE first rises
    waited = 0;
    do begin
      @(posedge clk);
      #1;
      waited++;
      if (waited > 8) $fatal(1, "SAMPLE did not rise within 8 clocks of reset");
    end while (sample !== 1'b1);
    cycle = 1;
    check_cycle();

    while (conversions < CONVERSIONS) begin
      @(posedge clk);
      #1;
      previous = cycle;
      cycle = (cycle + 1) % 16;
      if (previous >= 4) begin
        if (comp !== 1'b0 && comp !== 1'b1) $fatal(1, "the analog model gave no decision (comp=%b)", comp);
        decisions[previous-3] = comp;
      end
      check_cycle();
    end

    $display("logic: conversions=%0d failures=%0d codes_seen=%0d", conversions, failures, codes_seen);
    $finish;
  end

endmodule
