// Synchronous SAR controller for cicada-sar. A 16-clock frame resets the bottom plates in
// cycle 0, samples in cycles 1 to 3 and takes one decision at each rising edge from cycle 5
// to the next cycle 0. Each decision raises its weight on the side whose top plate was lower,
// and the accumulator adds the weights of the decisions that were 1, so CODE is the plain
// weighted sum. Everything runs on the rising edge.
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

  // reset synchroniser
  logic [1:0] reset_sync;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  wire run_n = reset_sync[1];

  logic [3:0] cycle;
  logic [9:0] sum;
  logic       converting;

  wire [3:0] next_cycle = cycle + 4'd1;
  wire [3:0] step = next_cycle - 4'd5;  // decision index 0 to 10 in cycles 5 to 15

  always_ff @(posedge clk or negedge run_n) begin
    if (!run_n) begin
      cycle      <= 4'd0;
      sample     <= 1'b0;
      ctrl_p     <= '1;
      ctrl_n     <= '1;
      sum        <= '0;
      converting <= 1'b0;
      code       <= '0;
      valid      <= 1'b0;
    end else begin
      cycle <= next_cycle;
      valid <= 1'b0;

      case (next_cycle)
        4'd0: begin
          // last decision, then bottom plates back to VSS
          ctrl_p <= '1;
          ctrl_n <= '1;
          if (converting) begin
            code  <= sum + {9'd0, comp};
            valid <= 1'b1;
          end
          converting <= 1'b0;
        end
        4'd1: begin
          sample <= 1'b1;
          sum    <= '0;
        end
        4'd2, 4'd3: ;
        4'd4: begin
          sample     <= 1'b0;
          converting <= 1'b1;
        end
        default: begin
          if (comp) begin
            sum <= sum + weight(step);
            ctrl_n[10 - step] <= 1'b0;
          end else begin
            ctrl_p[10 - step] <= 1'b0;
          end
        end
      endcase
    end
  end

endmodule
