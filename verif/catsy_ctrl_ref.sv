// Reference model of the control block, written from its function.
`timescale 1ns / 1ps

module catsy_ctrl_ref (
  input  logic       en,
  input  logic [2:0] code,
  output logic       ena,
  output logic       enb,
  output logic [2:0] sw
);

  always_comb begin
    if (en) begin
      ena = 1'b1;
      enb = 1'b0;
    end else begin
      ena = 1'b0;
      enb = 1'b1;
    end
    sw = code;
  end

endmodule
