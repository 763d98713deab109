// Self-checking testbench of sar_ctrl around the behavioural sampler, arrays and comparator, in
// the synchronous mode and then in the self-timed mode. Each mode converts a staircase ramp and
// then fixed-seed random inputs, with the ASYNC pin turned the other way during the random part.
// Every code is checked against the weighted sum of the decisions that the controller was handed
// and, where the comparator behaved ideally, against the ideal transfer.
`timescale 1ns / 1ps

module sar_ctrl_tb;

  localparam real VREF     = 1.2;
  localparam real ALPHA    = 0.98;
  localparam real VCM      = 0.6;
  localparam real LSB      = ALPHA * VREF / 512.0;
  localparam real CLOCK_NS = 125.0;

  localparam real RAMP_START        = -1.19;
  localparam real RAMP_STOP         = 1.19;
  localparam int  REPORTED_FAILURES = 10;

  // conversions of each mode: ramp, then random
  localparam int SYNC_RAMP    = 4200;
  localparam int SYNC_RANDOM  = 2000;
  localparam int ASYNC_RAMP   = 2100;
  localparam int ASYNC_RANDOM = 2000;

  // self-timed cases: every LATE_EVERY-th conversion times out at one comparison, every
  // STALL_EVERY-th loses its strobes partway, and every SPURIOUS_EVERY-th gets extra strobes
  // outside the loop (in the synchronous mode, anywhere)
  localparam int  LATE_EVERY     = 3;
  localparam int  STALL_EVERY    = 97;
  localparam int  SPURIOUS_EVERY = 5;
  localparam real RESOLVE_NS     = 4.0;
  localparam real STROBE_NS      = 1.0;
  localparam real TIMEOUT_NS     = 10.0;
  localparam real RESET_NS       = 2.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        async = 1'b0;
  logic        extra_strobe = 1'b0;
  logic        comp, sample, valid, self_timed, loop, step, model_strobe;
  logic [10:0] ctrl_p, ctrl_n;
  logic [9:0]  code;
  real         vinp = VCM, vinn = VCM;
  wire         strobe = model_strobe | extra_strobe;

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

  sar_analog_model #(
      .VREF      (VREF),
      .ALPHA     (ALPHA),
      .STROBE_NS (STROBE_NS),
      .TIMEOUT_NS(TIMEOUT_NS),
      .RESET_NS  (RESET_NS)
  ) analog (
      .clk       (clk),
      .sample    (sample),
      .ctrl_p    (ctrl_p),
      .ctrl_n    (ctrl_n),
      .vinp      (vinp),
      .vinn      (vinn),
      .self_timed(self_timed),
      .loop      (loop),
      .step      (step),
      .comp      (comp),
      .strobe    (model_strobe)
  );

  // 8 MHz
  always #(CLOCK_NS / 2.0) clk = ~clk;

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

  function automatic string mode_name(input bit mode);
    return mode ? "self-timed" : "synchronous";
  endfunction

  integer      seed = 1;
  bit          checking = 1'b0;
  bit          mode;
  int          frame;
  int          cycle;
  int          mode_conversions;
  int          conversions [0:1] = '{0, 0};
  int          failures [0:1] = '{0, 0};
  int          codes_seen [0:1] = '{0, 0};
  int          codes_seen_total = 0;
  int          reported = 0;
  bit          frame_failed = 1'b0;
  bit          seen [0:1023];
  bit          seen_in_mode [0:1][0:1023];
  logic        decisions [1:12];
  logic [10:0] last_p, last_n;
  real         differential;
  bit          ideal_comparator;

  // expected state of the self-timed path, built from the strobes handed to the controller
  int          taken;
  int          expected_taken;
  bit          expected_loop;
  logic        expected_step;
  logic [10:0] expected_p, expected_n;
  real         frame_start_ns;

  // what the controller did in this frame
  int          step_toggles;
  real         step_changed_ns, ctrl_changed_ns;

  // counts of the self-timed cases
  int          late_cases = 0;
  int          late_changed [1:12];
  int          stalled = 0;
  int          spurious = 0;

  task automatic fail(input string what);
    frame_failed = 1'b1;
    if (reported < REPORTED_FAILURES)
      $display("fail: %s conversion %0d cycle %0d: %s", mode_name(mode), mode_conversions, cycle, what);
    reported++;
  endtask

  // ramp first, then random inputs and common modes, each with its self-timed case
  task automatic apply_input(input int n);
    int  ramp, random;
    real common, settle;
    ramp   = mode ? ASYNC_RAMP : SYNC_RAMP;
    random = mode ? ASYNC_RANDOM : SYNC_RANDOM;
    if (n < ramp) begin
      differential = RAMP_START + (RAMP_STOP - RAMP_START) * n / (ramp - 1);
      common = VCM;
    end else begin
      differential = -1.25 + 2.5 * ($unsigned($random(seed)) / 4294967296.0);
      common = VCM - 0.05 + 0.1 * ($unsigned($random(seed)) / 4294967296.0);
    end
    vinp = common + differential / 2.0;
    vinn = common - differential / 2.0;

    // the pin is turned the other way while rst_n is high, which must not change the mode
    async = (n < ramp) ? mode : !mode;

    // The loop is paced so that twelve steps and one timeout fill three quarters of the time
    // from the edge into cycle 4 to 80% of the frame, with up to 20% less settling at random.
    settle = (0.8 * frame - 4.0) * CLOCK_NS * 0.75 / 12.0 - RESOLVE_NS - STROBE_NS;
    if (mode && settle < RESET_NS + 1.0)
      $fatal(1, "a frame of %0d clocks leaves the model's loop %.1f ns of settling", frame, settle);
    analog.settle_ns     = settle * (0.8 + 0.2 * ($unsigned($random(seed)) / 4294967296.0));
    analog.resolve_ns    = RESOLVE_NS;
    analog.late_decision = 0;
    analog.stall_after   = 12;
    ideal_comparator     = 1'b1;
    expected_taken       = 12;
    if (mode && n % STALL_EVERY == STALL_EVERY - 1) begin
      analog.stall_after = (n / STALL_EVERY) % 12;
      expected_taken     = analog.stall_after;
      ideal_comparator   = 1'b0;
      stalled++;
    end else if (mode && n % LATE_EVERY == 0) begin
      analog.late_decision = 1 + (n / LATE_EVERY) % 12;
      analog.late_ns       = ((n / (12 * LATE_EVERY)) % 2) ? 1.5 : 0.5;
      ideal_comparator     = 1'b0;
      late_cases++;
    end
  endtask

  // Icarus 13 gets $countones and $isunknown of a concatenation wrong inside automatic tasks,
  // so bits are counted here and unknowns found by reduction.
  function automatic int ones(input logic [10:0] bits);
    ones = 0;
    for (int index = 0; index < 11; index++)
      if (bits[index]) ones++;
  endfunction

  // synchronous decision k, one clock after the one before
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

  // self-timed outputs against the state built from the strobes
  task automatic check_loop_state(input string when);
    if (ctrl_p !== expected_p || ctrl_n !== expected_n)
      fail($sformatf("%s after %0d decisions: ctrl_p=%b ctrl_n=%b, expected %b %b", when, taken,
                     ctrl_p, ctrl_n, expected_p, expected_n));
    if (loop !== expected_loop)
      fail($sformatf("%s after %0d decisions: loop=%b, expected %b", when, taken, loop, expected_loop));
    if (step !== expected_step)
      fail($sformatf("%s after %0d decisions: step=%b, expected %b", when, taken, step, expected_step));
  endtask

  task automatic finish_conversion;
    int expected, ideal;
    expected = 0;
    for (int k = 1; k <= 12; k++)
      if (decisions[k] === 1'b1) expected += weight(k);
    ideal = ideal_code(differential);

    if (mode) begin
      if (taken != expected_taken)
        fail($sformatf("%0d decisions handed over, %0d expected", taken, expected_taken));
      if (step_toggles != (expected_taken < 11 ? expected_taken : 11))
        fail($sformatf("step toggled %0d times for %0d decisions", step_toggles, taken));
    end else if (step_toggles != 0) begin
      fail($sformatf("step toggled %0d times in the synchronous mode", step_toggles));
    end

    if (^code === 1'bx) begin
      fail($sformatf("CODE unknown (%b)", code));
    end else begin
      if (code != expected)
        fail($sformatf("CODE %0d, weighted sum of decisions %0d", code, expected));
      if (ideal_comparator && (code > ideal + 1 || code + 1 < ideal))
        fail($sformatf("CODE %0d for %+.6f V, ideal code %0d", code, differential, ideal));
      if (!seen[code]) codes_seen_total++;
      if (!seen_in_mode[mode][code]) codes_seen[mode]++;
      seen[code] = 1'b1;
      seen_in_mode[mode][code] = 1'b1;
    end

    // the last self-timed conversion also fails if the late cases never changed COMP after
    // their strobe at some comparison, since they would then test nothing there
    if (mode && mode_conversions == ASYNC_RAMP + ASYNC_RANDOM - 1)
      for (int k = 1; k <= 12; k++)
        if (late_changed[k] == 0)
          fail($sformatf("no late decision at comparison %0d changed COMP after its strobe", k));

    conversions[mode]++;
    mode_conversions++;
    if (frame_failed) failures[mode]++;
    frame_failed = 1'b0;
  endtask

  task automatic check_cycle;
    if (self_timed !== mode)
      fail($sformatf("self_timed=%b with the %s mode chosen in reset", self_timed, mode_name(mode)));
    if (sample !== (cycle >= 1 && cycle <= 3))
      fail($sformatf("SAMPLE=%b", sample));
    if (!mode && (loop !== 1'b0 || step !== 1'b0))
      fail($sformatf("loop=%b step=%b in the synchronous mode", loop, step));

    if (cycle == 0) begin
      if (valid !== 1'b1) fail($sformatf("VALID=%b at the end of the frame", valid));
      if (ctrl_p !== '1 || ctrl_n !== '1)
        fail($sformatf("bottom plates not reset: ctrl_p=%b ctrl_n=%b", ctrl_p, ctrl_n));
      if (mode && loop !== 1'b0)
        fail($sformatf("loop=%b at the end of the frame", loop));
      finish_conversion();
      if (mode_conversions < (mode ? ASYNC_RAMP + ASYNC_RANDOM : SYNC_RAMP + SYNC_RANDOM))
        apply_input(mode_conversions);
      frame_start_ns = $realtime - 1.0;
      step_toggles   = 0;
      taken          = 0;
      expected_loop  = 1'b0;
      expected_p     = '1;
      expected_n     = '1;
    end else begin
      if (valid !== 1'b0) fail($sformatf("VALID=%b", valid));
      if (cycle < 4 || (!mode && cycle == 4)) begin
        if (ctrl_p !== '1 || ctrl_n !== '1)
          fail($sformatf("weight raised before the first decision: ctrl_p=%b ctrl_n=%b", ctrl_p, ctrl_n));
        if (mode && loop !== 1'b0)
          fail($sformatf("loop=%b before the edge into cycle 4", loop));
      end else if (!mode) begin
        check_step(cycle - 4);
      end else begin
        if (cycle == 4) expected_loop = 1'b1;
        check_loop_state("at the clock edge");
      end
    end

    if (cycle == 1)
      for (int k = 1; k <= 12; k++) decisions[k] = 1'bx;
    last_p = ctrl_p;
    last_n = ctrl_n;
  endtask

  always @(step) if (checking) begin
    step_toggles++;
    step_changed_ns = $realtime;
  end

  always @(ctrl_p or ctrl_n) ctrl_changed_ns = $realtime;

  // Every strobe that the controller must take is recorded with the COMP it sees at the rising
  // edge. Any other strobe must change nothing.
  always @(posedge strobe) if (checking) begin : handover
    logic [35:0] held_outputs;
    logic        handed;
    int          k;
    held_outputs = {ctrl_p, ctrl_n, code, valid, loop, step, sample};
    if (mode && expected_loop) begin
      taken++;
      k      = taken;
      handed = comp;
      if (handed !== 1'b0 && handed !== 1'b1) fail($sformatf("COMP=%b at strobe %0d", handed, k));
      decisions[k] = handed;
      if (k <= 11) begin
        expected_p[11 - k] = handed;
        expected_n[11 - k] = !handed;
        expected_step      = !expected_step;
      end else begin
        expected_loop = 1'b0;
        if ($realtime - frame_start_ns > 0.8 * frame * CLOCK_NS)
          fail($sformatf("twelfth decision %.1f ns into a frame of %.1f ns, less than 20%% before its end",
                         $realtime - frame_start_ns, frame * CLOCK_NS));
      end
      #(RESET_NS / 2.0);
      check_loop_state("after a strobe");
      if (k <= 11 && (step_changed_ns != ctrl_changed_ns))
        fail($sformatf("step at %.3f ns and CTRL at %.3f ns for decision %0d", step_changed_ns,
                       ctrl_changed_ns, k));
      #(2.0);
      if (k == analog.late_decision && comp !== handed) late_changed[k]++;
    end else begin
      spurious++;
      #(RESET_NS / 2.0);
      if ({ctrl_p, ctrl_n, code, valid, loop, step, sample} !== held_outputs)
        fail($sformatf("a strobe outside the loop changed the outputs from %h to %h", held_outputs,
                       {ctrl_p, ctrl_n, code, valid, loop, step, sample}));
    end
  end

  // extra strobes, away from the loop: in the sampling cycles and after the twelfth decision,
  // or in the middle of a synchronous decision
  always @(posedge clk) if (checking && mode_conversions % SPURIOUS_EVERY == 2) begin
    #40;
    if ((cycle == 2) || (mode && cycle == frame - 1 && taken == 12) || (!mode && cycle == 9)) begin
      extra_strobe = 1'b1;
      #3 extra_strobe = 1'b0;
    end
  end

  task automatic run_mode(input bit self_timed_mode);
    int waited, previous, total;
    checking = 1'b0;
    rst_n    = 1'b0;
    mode     = self_timed_mode;
    frame    = mode ? controller.FRAME_ASYNC : 16;
    total    = mode ? ASYNC_RAMP + ASYNC_RANDOM : SYNC_RAMP + SYNC_RANDOM;
    mode_conversions = 0;
    reported = 0;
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
    taken         = 0;
    step_toggles  = 0;
    expected_step = step;
    expected_loop = 1'b0;
    expected_p    = '1;
    expected_n    = '1;
    frame_start_ns = $realtime - CLOCK_NS - 1.0;
    checking      = 1'b1;
    cycle         = 1;
    check_cycle();

    while (mode_conversions < total) begin
      @(posedge clk);
      #1;
      previous = cycle;
      cycle = (cycle + 1) % frame;
      if (!mode && previous >= 4) begin
        if (comp !== 1'b0 && comp !== 1'b1) $fatal(1, "the analog model gave no decision (comp=%b)", comp);
        decisions[previous-3] = comp;
      end
      check_cycle();
    end
    checking = 1'b0;
  endtask

  initial begin
    int changed;
    for (int k = 1; k <= 12; k++) late_changed[k] = 0;
    run_mode(1'b0);
    run_mode(1'b1);

    changed = 0;
    for (int k = 1; k <= 12; k++) changed += late_changed[k];
    $display("logic_synchronous: conversions=%0d failures=%0d codes_seen=%0d", conversions[0],
             failures[0], codes_seen[0]);
    $display("logic_self_timed: conversions=%0d failures=%0d codes_seen=%0d", conversions[1],
             failures[1], codes_seen[1]);
    $display("self-timed cases: late=%0d late_changed=%0d stalled=%0d spurious_strobes=%0d", late_cases,
             changed, stalled, spurious);
    $display("logic: conversions=%0d failures=%0d codes_seen=%0d", conversions[0] + conversions[1],
             failures[0] + failures[1], codes_seen_total);
    $finish;
  end

endmodule
