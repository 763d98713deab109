// Timeout fixture for the self-timed loop. In each frame it arms the testbench's hold at one
// comparison, so that HOLD closes the switches from OUTP and OUTN to VDD before that comparison
// fires, and disarms it once the core's TIMEOUT has risen. HOLD itself falls a fixed delay after
// TIMEOUT through XSPICE gates in the deck, one path per release. The fixture counts fires and
// strobes and prints one line per frame when the next frame's LOOP rises.
`timescale 1ns / 1ps

module timeout_fixture #(
    parameter      SCHEDULE   = "timeout_schedule.mem",
    parameter int  FRAMES     = 16,
    parameter int  RELEASES   = 2,
    parameter real RAISE_NS   = 1.0,
    parameter real GIVE_UP_NS = 200.0
) (
    input  logic                loop,
    input  logic                clk_cmp,
    input  logic                strobe,
    input  logic                timeout,
    input  logic                comp,
    input  logic                hold,
    output logic [RELEASES-1:0] arm
);

  // Two words per frame: the held comparison (0 for none) and the release path
  logic [31:0] schedule [0:2*FRAMES-1];
  initial $readmemh(SCHEDULE, schedule);

  int          frame = -1;
  int          held;
  int          path;
  int          fires;
  int          strobes;
  logic        held_at_fire;
  logic        forced;
  logic        gave_up;
  logic        held_again;
  logic [11:0] decisions;
  real         timeout_ns;
  real         released_ns;

  initial arm = '0;

  task automatic report();
    $display("timeout_fixture: frame=%0d comparison=%0d fires=%0d strobes=%0d held_at_fire=%0d forced=%0d gave_up=%0d held_again=%0d timeout_ns=%0.3f released_ns=%0.3f decisions=%b",
             frame, held, fires, strobes, held_at_fire, forced, gave_up, held_again, timeout_ns, released_ns,
             decisions);
  endtask

  // Each delayed action names its frame, so one left over from an earlier frame does nothing
  task automatic arm_later(input int for_frame);
    #(RAISE_NS);
    if (frame == for_frame) arm[path] = 1'b1;
  endtask

  task automatic give_up_later(input int for_frame);
    #(GIVE_UP_NS);
    if (frame == for_frame && arm != '0 && !forced) begin
      arm     = '0;
      gave_up = 1'b1;
    end
  endtask

  // frames
  always @(posedge loop) begin
    if (frame >= 0) report();
    frame        = frame + 1;
    held         = frame < FRAMES ? int'(schedule[2*frame]) : 0;
    path         = frame < FRAMES ? int'(schedule[2*frame+1]) : 0;
    fires        = 0;
    strobes      = 0;
    held_at_fire = 1'b0;
    forced       = 1'b0;
    gave_up      = 1'b0;
    held_again   = 1'b0;
    decisions    = '0;
    timeout_ns   = 0.0;
    released_ns  = 0.0;
    arm          = '0;
    if (held == 1) fork arm_later(frame); join_none
  end

  // fires, and the comparator's return to reset before the held one
  always @(negedge clk_cmp) if (frame >= 0) begin
    fires = fires + 1;
    if (fires == held) begin
      held_at_fire = hold;
      fork give_up_later(frame); join_none
    end
  end

  always @(posedge clk_cmp) if (frame >= 0 && held > 1 && fires == held - 1)
    fork arm_later(frame); join_none

  // A timeout counts as forced only while the held comparison is still unregistered
  always @(posedge timeout) if (frame >= 0 && hold && fires == held && strobes == held - 1 && !forced) begin
    forced     = 1'b1;
    timeout_ns = $realtime;
    arm        = '0;
  end

  always @(negedge hold) if (frame >= 0 && forced && released_ns == 0.0) released_ns = $realtime;

  always @(posedge hold) if (frame >= 0 && forced) held_again = 1'b1;

  // A held comparison registered without a timeout leaves the hold, so the frame goes on unheld
  always @(posedge strobe) if (frame >= 0) begin
    strobes = strobes + 1;
    if (strobes <= 12) decisions[12 - strobes] = comp;
    if (strobes == held) arm = '0;
  end

endmodule

// The controller's d_cosim shell and the fixture in one Icarus image, because ngspice 45 cannot
// run a second Icarus instance (both would share one libvvp) nor an Icarus and a Verilator
// instance side by side.
module timeout_cosim #(
    parameter int  FRAMES     = 16,
    parameter real RAISE_NS   = 1.0,
    parameter real GIVE_UP_NS = 200.0
) (
    input  logic [8:0]  digital_in,   // clk rst_n comp async strobe loop clk_cmp timeout hold
    output logic [28:0] digital_out   // the controller's 27 outputs, then arm[1:0]
);

  logic [26:0] controller_out;
  logic [1:0]  arm;

  sar_ctrl_cosim controller (
      .digital_in (digital_in[8:4]),
      .digital_out(controller_out)
  );

  timeout_fixture #(
      .FRAMES    (FRAMES),
      .RELEASES  (2),
      .RAISE_NS  (RAISE_NS),
      .GIVE_UP_NS(GIVE_UP_NS)
  ) fixture (
      .loop   (digital_in[3]),
      .clk_cmp(digital_in[2]),
      .strobe (digital_in[4]),
      .timeout(digital_in[1]),
      .comp   (digital_in[6]),
      .hold   (digital_in[0]),
      .arm    (arm)
  );

  assign digital_out = {controller_out, arm};

endmodule
