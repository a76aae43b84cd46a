// Power-up test of the control block: no output may stay unknown once its inputs settle.
`timescale 1ns / 1ps

module catsy_ctrl_reset_tb;

  localparam int SETTLE_NS = 5;

  // One copy for each input vector, each starting from power-up with its inputs unknown
  logic [15:0][3:0] inputs;  // {CODE2, CODE1, CODE0, EN}
  logic [15:0][4:0] outputs;  // {SW2, SW1, SW0, ENB, ENA}
  int               cases = 0;
  int               unknowns = 0;

  function automatic string output_name(input int bit_index);
    case (bit_index)
      0: return "ENA";
      1: return "ENB";
      default: return $sformatf("SW%0d", bit_index - 2);
    endcase
  endfunction

  for (genvar vector = 0; vector < 16; vector++) begin : copy
    catsy_ctrl dut (
      .EN(inputs[vector][0]), .CODE0(inputs[vector][1]), .CODE1(inputs[vector][2]),
      .CODE2(inputs[vector][3]),
      .ENA(outputs[vector][0]), .ENB(outputs[vector][1]),
      .SW0(outputs[vector][2]), .SW1(outputs[vector][3]), .SW2(outputs[vector][4])
    );
  end

  initial begin
    logic [3:0] applied;
    logic [4:0] settled;

    for (int vector = 0; vector < 16; vector++)
      inputs[vector] = 4'bxxxx;
    #SETTLE_NS;

    for (int vector = 0; vector < 16; vector++)
      inputs[vector] = vector;
    #SETTLE_NS;

    for (int vector = 0; vector < 16; vector++) begin
      applied = inputs[vector];
      settled = outputs[vector];
      cases++;
      for (int bit_index = 0; bit_index < 5; bit_index++)
        if ($isunknown(settled[bit_index])) begin
          unknowns++;
          $display("unknown output %s with EN %b and CODE %0d", output_name(bit_index), applied[0], applied[3:1]);
        end
    end

    $display("cases = %0d", cases);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
