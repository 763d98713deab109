// ngspice d_cosim shell around sar_ctrl. The code model connects ports by position, so it gets
// one input and one output vector. Its output vector must stay within 32 bits, because ngspice 45
// hangs at the first time step with 33 or more, so CODE is logged rather than bridged.
`timescale 1ns / 1ps

module sar_ctrl_cosim (
    input  logic [4:0]  digital_in,   // clk rst_n comp async strobe
    output logic [26:0] digital_out   // sample ctrl_p[10:0] ctrl_n[10:0] valid self_timed loop step
);

  logic        sample, valid, self_timed, loop, step;
  logic [10:0] ctrl_p, ctrl_n;
  logic [9:0]  code;

  sar_ctrl controller (
      .clk       (digital_in[4]),
      .rst_n     (digital_in[3]),
      .comp      (digital_in[2]),
      .async     (digital_in[1]),
      .strobe    (digital_in[0]),
      .sample    (sample),
      .ctrl_p    (ctrl_p),
      .ctrl_n    (ctrl_n),
      .code      (code),
      .valid     (valid),
      .self_timed(self_timed),
      .loop      (loop),
      .step      (step)
  );

  assign digital_out = {sample, ctrl_p, ctrl_n, valid, self_timed, loop, step};

  // code log for the benches' post scripts, written at the end of the time step, after CODE and
  // VALID (clocked through different clock gates) have both been updated
  always @(posedge valid) $strobe("sar_ctrl: time_ns=%0.3f code=%0d", $realtime, code);

endmodule
