// Synchronous SAR controller for cicada-sar. A 16-clock frame resets the bottom plates in
// cycle 0, samples in cycles 1 to 3 and takes one decision at each rising edge from cycle 5
// to the next cycle 0. Each decision raises its weight on the side whose top plate was lower,
// so CTRL_N ends the frame holding every decision but the last (a low bit is a 1), and CODE is
// formed once, at the edge into cycle 0, as the weighted sum of those bits and the last
// decision. Everything runs on the rising edge.
//
// Power: only the cycle counter takes every clock. Every other register sits behind one of the
// kit's clock gates and is clocked only in the cycles where it can change: each CTRL pair at its
// own decision and at cycle 0, the CODE register once a frame, the frame flags three times a
// frame and the reset synchroniser until it has released.
`timescale 1ns / 1ps

module sar_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        comp,
    output logic        sample,
    output logic [10:0] ctrl_p,
    output logic [10:0] ctrl_n,
    output logic [9:0]  code,
    output logic        valid
);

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

  // frame counter, the only register on the free-running clock
  always_ff @(posedge clk or negedge run_n)
    if (!run_n) cycle <= 4'd0;
    else        cycle <= cycle + 4'd1;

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

  // CTRL pairs. Both bits are high from cycle 0 to decision k; at decision k the side whose top
  // plate was lower goes low (ctrl_n when comp is 1), so the pair takes comp and its inverse,
  // and at cycle 0 both go high again. The gate of pair k opens for those two edges only.
  for (genvar k = 0; k < 11; k++) begin : pair
    localparam logic [3:0] DECISION = 4'(4 + k);  // the cycle that ends with decision k
    localparam int         BIT      = 10 - k;
    wire  open_gate = to_zero || cycle == DECISION;
    logic pair_clk;
    sky130_fd_sc_hd__dlclkp_1 gate (.GCLK(pair_clk), .GATE(open_gate), .CLK(clk));

    always_ff @(posedge pair_clk or negedge run_n)
      if (!run_n) begin
        ctrl_p[BIT] <= 1'b1;
        ctrl_n[BIT] <= 1'b1;
      end else begin
        ctrl_p[BIT] <= to_zero || comp;
        ctrl_n[BIT] <= to_zero || !comp;
      end
  end

  // CODE from the decisions that CTRL_N holds and the last one, clocked once a frame. The adder
  // sees the decisions only in cycle 15, so that it settles twice a frame rather than at every
  // decision and again at every reset of the plates.
  wire  [10:0] decisions = to_zero ? ~ctrl_n : 11'd0;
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
    else        code <= decided + {9'd0, comp};

endmodule
