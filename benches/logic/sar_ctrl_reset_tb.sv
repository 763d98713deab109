// Reset test of sar_ctrl in both modes. Every output bit must be 0 or 1 from the moment reset is
// asserted, first from power-up and then again at a fixed-seed random point among the decisions
// of a conversion, asserted away from the clock edge; then the same in the self-timed mode,
// chosen while reset is held. COMP is X while the controller has no use for it and random
// otherwise. In the self-timed mode a small loop answers LOOP and STEP with strobes, and COMP
// goes back to X just after each strobe's rising edge.
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  localparam int  CONVERSIONS_AFTER_RESET = 3;
  localparam int  REPORTED_UNKNOWNS       = 10;
  localparam int  OUTPUTS                 = 37;
  localparam real SETTLE_NS               = 20.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        async = 1'b0;
  logic        comp = 1'bx;
  logic        strobe = 1'b0;
  logic        sample, valid, self_timed, loop, step;
  logic [10:0] ctrl_p, ctrl_n;
  logic [9:0]  code;

  sar_ctrl controller (
      .clk       (clk),
      .rst_n     (rst_n),
      .comp      (comp),
      .async     (async),
      .strobe    (strobe),
      .sample    (sample),
      .ctrl_p    (ctrl_p),
      .ctrl_n    (ctrl_n),
      .code      (code),
      .valid     (valid),
      .self_timed(self_timed),
      .loop      (loop),
      .step      (step)
  );

  // 8 MHz
  always #62.5 clk = ~clk;

  wire [OUTPUTS-1:0] outputs = {sample, ctrl_p, ctrl_n, code, valid, self_timed, loop, step};

  function automatic string bit_name(input int index);
    if (index == 36) return "sample";
    if (index >= 25) return $sformatf("ctrl_p[%0d]", index - 25);
    if (index >= 14) return $sformatf("ctrl_n[%0d]", index - 14);
    if (index >= 4)  return $sformatf("code[%0d]", index - 4);
    if (index == 3)  return "valid";
    if (index == 2)  return "self_timed";
    if (index == 1)  return "loop";
    return "step";
  endfunction

  integer             seed = 7;
  bit                 checking = 1'b0;
  bit                 decisions_read = 1'b0;
  logic [OUTPUTS-1:0] unknown = '0;
  int                 reported = 0;

  task check(input string when);
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
        if (reported < REPORTED_UNKNOWNS)
          $display("unknown: %s is %b %s (t=%0.1f ns)", bit_name(index), outputs[index], when, $realtime);
        reported++;
        unknown[index] = 1'b1;
      end
  endtask

  always @(posedge clk) if (checking) #1 check("after the rising edge");
  always @(negedge clk) if (checking) #1 check("after the falling edge");
  always @(posedge strobe) if (checking) #1 check("after a strobe");

  // synchronous comparator answer, X whenever the controller ignores it
  always @(negedge rst_n) decisions_read = 1'b0;
  always @(negedge sample) if (rst_n === 1'b1) decisions_read = 1'b1;
  always @(negedge clk)
    if (async === 1'b0)
      if (rst_n === 1'b1 && decisions_read && sample === 1'b0) comp <= #20 $random(seed) & 1;
      else comp <= #20 1'bx;

  // Self-timed loop: a random decision and a strobe after each settling delay, the strobe
  // dropped when STEP toggles or LOOP falls
  always @(posedge loop) if (async === 1'b1) begin : answer
    logic held_step;
    while (loop === 1'b1) begin
      #(SETTLE_NS);
      if (loop !== 1'b1) disable answer;
      comp = $random(seed) & 1;
      #1 strobe = 1'b1;
      held_step = step;
      #0.5 comp = 1'bx;
      wait (step !== held_step || loop !== 1'b1);
      #1 strobe = 1'b0;
    end
  end

  task assert_reset(input string when);
    rst_n = 1'b0;
    #1 checking = 1'b1;
    check(when);
  endtask

  // reset held for some clocks and released away from the edge
  task release_reset(input int clocks);
    repeat (clocks) @(posedge clk);
    #30 rst_n = 1'b1;
  endtask

  task expect_conversions(input int count);
    int seen, clocks;
    seen = 0;
    clocks = 0;
    while (seen < count) begin
      @(posedge clk);
      #1;
      if (valid === 1'b1) seen++;
      clocks++;
      if (clocks > 16 * count + 8)
        $fatal(1, "%0d of %0d conversions in %0d clocks after reset", seen, count, clocks);
    end
  endtask

  // reset again among the decisions of a conversion, then conversions again
  task reset_mid_conversion(input string mode);
    int clocks, decision_cycle, offset_ns, held;
    clocks = 0;
    while (sample !== 1'b1) begin
      @(posedge clk);
      #1;
      if (++clocks > 16) $fatal(1, "SAMPLE did not rise within a frame");
    end
    @(negedge sample);
    decision_cycle = async ? $unsigned($random(seed)) % 2 : 1 + $unsigned($random(seed)) % 11;
    offset_ns      = 5 + $unsigned($random(seed)) % 115;
    held           = 1 + $unsigned($random(seed)) % 3;
    repeat (decision_cycle) @(posedge clk);
    #(offset_ns);
    $display("%s: reset again %0d ns into cycle %0d of the frame with loop=%b, released after rising edge %0d",
             mode, offset_ns, 4 + decision_cycle, loop, held);
    assert_reset($sformatf("after reset during a %s conversion", mode));
    release_reset(held);
    expect_conversions(CONVERSIONS_AFTER_RESET);
  endtask

  initial begin
    int count;

    // Reset goes low before the first clock edge. Icarus takes the else branch of a flop whose
    // reset is X, so a clock edge before reset would clear some registers that reset misses.
    #1 assert_reset("after reset from power-up");
    release_reset(3);
    expect_conversions(CONVERSIONS_AFTER_RESET);
    reset_mid_conversion("synchronous");

    // the self-timed mode, chosen while reset is held
    @(negedge clk);
    assert_reset("after reset into the self-timed mode");
    async = 1'b1;
    release_reset(3);
    expect_conversions(CONVERSIONS_AFTER_RESET);
    reset_mid_conversion("self-timed");

    count = 0;
    for (int index = 0; index < OUTPUTS; index++) count += unknown[index];
    $display("reset: unknown_outputs=%0d", count);
    $finish;
  end

endmodule
