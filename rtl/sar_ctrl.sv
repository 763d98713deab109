// SAR controller for cicada-sar. The clock frames every conversion: the bottom plates are reset
// at the edge into cycle 0, the input is sampled in cycles 1 to 3, and CODE is formed once, at the
// edge into the next cycle 0, from CTRL_N (a low bit is a decision of 1) and the last decision.
// In the synchronous mode the frame is 16 clocks and one decision is registered at each rising
// edge from cycle 5 to the next cycle 0. In the self-timed mode, chosen by ASYNC while reset is
// held, the frame is FRAME_ASYNC clocks and the twelve decisions are registered on the rising
// edges of STROBE from the core's own comparison loop, which runs while LOOP is high.
//
// Power: only the cycle counter takes every clock. Every other register sits behind one of the
// kit's clock gates and is clocked only when it can change: each CTRL pair at its own decision
// (and at cycle 0 in the synchronous mode), the CODE register once a frame, the frame flags
// three times a frame, the self-timed loop's state at its strobes and the reset synchroniser
// until it has released.
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp,
    input  logic        async,
    input  logic        strobe,
    output logic        sample,
    output logic [10:0] ctrl_p,
    output logic [10:0] ctrl_n,
    output logic [9:0]  code,
    output logic        valid,
    output logic        self_timed,
    output logic        loop,
    output logic        step
);

  // Clocks per frame in the self-timed mode, 5 to 16. The frame must end at least a fifth of
  // itself after the slowest corner's twelfth decision, because the crossings below rely on that.
  localparam int         FRAME_ASYNC = 10;
  localparam logic [3:0] SKIP_TO     = 4'(20 - FRAME_ASYNC);

  // switched weights in units, largest first; the unit weight 1 is never switched
  function automatic logic [9:0] weight(input logic [3:0] index);
    case (index)
      4'd0:    weight = 10'd423;
      4'd1:    weight = 10'd256;
      4'd2:    weight = 10'd148;
      4'd3:    weight = 10'd84;
      4'd4:    weight = 10'd48;
      4'd5:    weight = 10'd28;
      4'd6:    weight = 10'd16;
      4'd7:    weight = 10'd9;
      4'd8:    weight = 10'd5;
      4'd9:    weight = 10'd3;
      4'd10:   weight = 10'd2;
      default: weight = 10'd0;
    endcase
  endfunction

  logic [3:0] cycle;
  logic       converting;
  logic [1:0] reset_sync;
  wire        run_n = reset_sync[1];

  // mode, taken from ASYNC while rst_n is low and held once it rises
  sky130_fd_sc_hd__dlxtn_1 mode_latch (.Q(self_timed), .D(async), .GATE_N(rst_n));

  // the edge that ends each cycle: into cycle 0 (last decision, plates back to VSS), into
  // cycle 1 (sampling starts), into cycle 4 (sampling ends), into cycle 5 + k (decision k)
  wire        to_zero   = cycle == 4'd15;
  wire        to_sample = cycle == 4'd0;
  wire        to_hold   = cycle == 4'd3;

  // reset synchroniser, clocked until it has released
  logic sync_clk;
  sky130_fd_sc_hd__dlclkp_1 sync_gate (.GCLK(sync_clk), .GATE(!run_n), .CLK(clk));

  always_ff @(posedge sync_clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  // Frame counter, the only register on the free-running clock. In the self-timed mode it skips
  // from cycle 3 to SKIP_TO, so that the shorter frame still ends with cycle 15 and the decodes
  // on the clock stay those of the 16-clock frame; the decision cycles are then not numbered
  // from 4, but this mode does not use them.
  always_ff @(posedge clk or negedge run_n)
    if (!run_n)                     cycle <= 4'd0;
    else if (self_timed && to_hold) cycle <= SKIP_TO;
    else                            cycle <= cycle + 4'd1;

  // frame flags
  logic frame_clk;
  sky130_fd_sc_hd__dlclkp_1 frame_gate (.GCLK(frame_clk), .GATE(to_zero || to_sample || to_hold), .CLK(clk));

  always_ff @(posedge frame_clk or negedge run_n)
    if (!run_n) begin
      sample     <= 1'b0;
      converting <= 1'b0;
      valid      <= 1'b0;
    end else if (to_zero) begin
      valid      <= converting;
      converting <= 1'b0;
    end else if (to_sample) begin
      sample <= 1'b1;
      valid  <= 1'b0;
    end else begin  // to_hold, the gate's third cycle
      sample     <= 1'b0;
      converting <= 1'b1;
    end

  // Self-timed loop state, clocked by the strobes that come while LOOP is high.
  //
  // Crossings. The clk domain clears this state and sets the CTRL pairs (CONVERTING low), and
  // reads LAST and CTRL_N into CODE, only while the core's loop is stopped, and the strobe domain
  // reads CONVERTING and TO_ZERO only while they are steady. CONVERTING rises with LOOP at the
  // edge out of cycle 3, a settling delay before the first strobe, and falls at the edge into
  // cycle 0, at least a fifth of the frame after the twelfth strobe. A frame whose twelfth strobe
  // has not come by then is closed with what was registered (undecided bits count as 0), and no
  // synchroniser is placed on that path.
  logic [3:0] taken;
  logic       done, last;
  assign loop = self_timed && converting && !done;

  logic loop_clk;
  sky130_fd_sc_hd__dlclkp_1 loop_gate (.GCLK(loop_clk), .GATE(loop), .CLK(strobe));

  always_ff @(posedge loop_clk or negedge converting)
    if (!converting) begin
      taken <= 4'd0;
      done  <= 1'b0;
      last  <= 1'b0;
    end else begin
      taken <= taken + 4'd1;
      if (taken == 4'd11) begin
        done <= 1'b1;
        last <= comp;
      end
    end

  // STEP toggles at decisions 1 to 11 and is never cleared between frames, so that it changes
  // exactly once per raised weight. Its clock passes through a gate and mux like a pair's, the
  // mux's clk input tied low, so that STEP leaves with the raised CTRL bit rather than one cell
  // ahead of it; the core starts its settling delay from STEP.
  logic step_pulse, step_clk;
  sky130_fd_sc_hd__dlclkp_1 step_gate (.GCLK(step_pulse), .GATE(loop && taken != 4'd11), .CLK(strobe));
  sky130_fd_sc_hd__mux2_1 step_mux (.X(step_clk), .A0(1'b0), .A1(step_pulse), .S(self_timed));

  always_ff @(posedge step_clk or negedge run_n)
    if (!run_n) step <= 1'b0;
    else        step <= !step;

  // In the self-timed mode no clock reaches the pairs at cycle 0, so they are set while
  // CONVERTING is low instead, from the edge into cycle 0 to the end of sampling.
  wire plates_n = run_n && (converting || !self_timed);

  // CTRL pairs. Both bits are high from cycle 0 to decision k; at decision k the side whose top
  // plate was lower goes low (ctrl_n when comp is 1), so the pair takes comp and its inverse,
  // and at cycle 0 both go high again. Each pair has a gate on clk that opens for those two
  // edges, as if the mode were synchronous, and a gate on strobe that opens for its decision
  // while LOOP is high. A mux picks one of them by the mode; the mode only changes while rst_n
  // is low, so the plain mux never switches in operation and cannot glitch.
  for (genvar k = 0; k < 11; k++) begin : pair
    localparam logic [3:0] DECISION = 4'(4 + k);  // the cycle that ends with decision k
    localparam logic [3:0] TAKEN    = 4'(k);      // decisions taken before decision k
    localparam int         BIT      = 10 - k;
    wire  open_clock  = to_zero || cycle == DECISION;
    wire  open_strobe = loop && taken == TAKEN;
    logic clock_pulse, strobe_pulse, pair_clk;
    sky130_fd_sc_hd__dlclkp_1 gate (.GCLK(clock_pulse), .GATE(open_clock), .CLK(clk));
    sky130_fd_sc_hd__dlclkp_1 strobe_gate (.GCLK(strobe_pulse), .GATE(open_strobe), .CLK(strobe));
    sky130_fd_sc_hd__mux2_1 mode_mux (.X(pair_clk), .A0(clock_pulse), .A1(strobe_pulse), .S(self_timed));

    always_ff @(posedge pair_clk or negedge plates_n)
      if (!plates_n) begin
        ctrl_p[BIT] <= 1'b1;
        ctrl_n[BIT] <= 1'b1;
      end else begin
        ctrl_p[BIT] <= to_zero || comp;
        ctrl_n[BIT] <= to_zero || !comp;
      end
  end

  // CODE from the decisions that CTRL_N holds and the last one, clocked once a frame. The adder
  // sees the decisions, and COMP, only in the frame's last cycle, so that it settles twice a
  // frame rather than at every decision and again at every reset of the plates.
  wire  [10:0] decisions = to_zero ? ~ctrl_n : 11'd0;
  wire         final_decision = self_timed ? last : to_zero && comp;
  logic [9:0]  decided;
  always_comb begin
    decided = 10'd0;
    for (int k = 0; k < 11; k++)
      if (decisions[10 - k]) decided = decided + weight(4'(k));
  end

  logic code_clk;
  sky130_fd_sc_hd__dlclkp_1 code_gate (.GCLK(code_clk), .GATE(to_zero && converting), .CLK(clk));

  always_ff @(posedge code_clk or negedge run_n)
    if (!run_n) code <= 10'd0;
    else        code <= decided + {9'd0, final_decision};

endmodule
