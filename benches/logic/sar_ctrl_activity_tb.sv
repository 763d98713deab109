// Switching activity of sar_ctrl for the flow's power report. The routed netlist (or the RTL)
// converts a slow ramp through the behavioural sampler, arrays and comparator, and the controller
// alone is dumped to a VCD over a whole number of frames, from the middle of cycle 0 of the
// second frame after reset, so that the window holds no reset and no start-up frame. The
// synchronous mode is measured unless SELF_TIMED is set (iverilog -P), and then the window
// starts a frame later, since the frame's length is measured first.
`timescale 1ns / 1ps

module sar_ctrl_activity_tb #(
    parameter bit SELF_TIMED = 1'b0
);

  localparam real VREF   = 1.2;
  localparam real ALPHA  = 0.98;
  localparam real VCM    = 0.6;

  // 32 conversions over -95% to +95% of full scale: every CTRL pair, the CODE bits up to the
  // MSB and comp in both directions switch in the window
  localparam int  CONVERSIONS = 32;
  localparam real RAMP_START  = -0.95 * VREF;
  localparam real RAMP_STOP   = 0.95 * VREF;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        comp, sample, valid, self_timed, loop, step, model_strobe;
  logic [10:0] ctrl_p, ctrl_n;
  logic [9:0]  code;
  real         vin = RAMP_START;
  real         vinp, vinn;
  real         frame = 2000.0;  // 16 clocks of 125 ns

  assign vinp = VCM + vin / 2.0;
  assign vinn = VCM - vin / 2.0;

  // in the synchronous mode the strobe input is idle
  sar_ctrl controller (
      .clk       (clk),
      .rst_n     (rst_n),
      .comp      (comp),
      .async     (SELF_TIMED),
      .strobe    (SELF_TIMED && model_strobe),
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
      .VREF (VREF),
      .ALPHA(ALPHA)
  ) analog (
      .clk       (clk),
      .sample    (sample),
      .ctrl_p    (ctrl_p),
      .ctrl_n    (ctrl_n),
      .vinp      (vinp),
      .vinn      (vinn),
      .self_timed(SELF_TIMED && self_timed),
      .loop      (SELF_TIMED && loop),
      .step      (SELF_TIMED && step),
      .comp      (comp),
      .strobe    (model_strobe)
  );

  // 8 MHz
  always #62.5 clk = ~clk;

  // Codes in the window: each must be known and above the one before, since the ramp rises by
  // about 32 LSB a frame
  logic        window = 1'b0;
  integer      codes = 0, unknown = 0, out_of_order = 0;
  logic [9:0]  last_code;

  // read 10 ns after VALID rises, since in the routed netlist VALID and CODE change together
  always @(posedge valid) if (window) begin
    #10;
    if ($isunknown(code)) unknown = unknown + 1;
    else if (codes > 0 && code <= last_code) out_of_order = out_of_order + 1;
    last_code = code;
    codes = codes + 1;
  end

  // the ramp moves by one step a frame, in the middle of cycle 0, away from sampling
  initial begin
    real start;
    #100 rst_n = 1'b1;
    @(posedge valid);
    if (SELF_TIMED) begin
      start = $realtime;
      @(posedge valid);
      frame = $realtime - start;
    end
    @(negedge clk);
    window = 1'b1;
    $dumpfile("sar_ctrl_activity.vcd");
    $dumpvars(0, controller);
    repeat (CONVERSIONS) begin
      #(frame);
      vin = vin + (RAMP_STOP - RAMP_START) / (CONVERSIONS - 1);
    end
    // one picosecond more, so that the clock edge at the window's end is written
    #0.001;
    $display("sar_ctrl_activity: frames=%0d codes=%0d unknown=%0d out_of_order=%0d", CONVERSIONS,
             codes, unknown, out_of_order);
    $finish;
  end

endmodule
