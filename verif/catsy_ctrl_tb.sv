// Self-checking testbench of the control block against its reference model.
`timescale 1ns / 1ps

module catsy_ctrl_tb;

  localparam int SETTLE_NS = 5;

  logic [3:0] inputs;  // {CODE2, CODE1, CODE0, EN}
  logic       ena, enb;
  logic [2:0] sw;
  logic       expected_ena, expected_enb;
  logic [2:0] expected_sw;
  int         steps = 0;
  int         failures = 0;

  catsy_ctrl dut (
    .EN(inputs[0]), .CODE0(inputs[1]), .CODE1(inputs[2]), .CODE2(inputs[3]),
    .ENA(ena), .ENB(enb), .SW0(sw[0]), .SW1(sw[1]), .SW2(sw[2])
  );

  catsy_ctrl_ref reference (
    .en(inputs[0]), .code(inputs[3:1]),
    .ena(expected_ena), .enb(expected_enb), .sw(expected_sw)
  );

  // APPLY AND CHECK
  task automatic apply(input logic [3:0] value);
    inputs = value;
    #SETTLE_NS;
    steps++;
    if (ena !== expected_ena) begin
      failures++;
      $display("mismatch at inputs %b: ENA %b, expected %b", value, ena, expected_ena);
    end
    if (enb !== expected_enb) begin
      failures++;
      $display("mismatch at inputs %b: ENB %b, expected %b", value, enb, expected_enb);
    end
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if (sw[bit_index] !== expected_sw[bit_index]) begin
        failures++;
        $display("mismatch at inputs %b: SW%0d %b, expected %b", value, bit_index, sw[bit_index],
                 expected_sw[bit_index]);
      end
  endtask

  // Orders are taken as permutations of all four inputs. Only the one that puts the unchanged
  // inputs last, in ascending order, is used, so each order of the changed inputs runs once.
  function automatic bit canonical_order(input logic [3:0][1:0] order, input logic [3:0] changed);
    int count = $countones(changed);
    for (int position = 0; position < 4; position++) begin
      if (changed[order[position]] != (position < count))
        return 0;
      if (position > count && order[position] < order[position - 1])
        return 0;
    end
    return 1;
  endfunction

  // EVERY VECTOR TO EVERY OTHER
  initial begin
    logic [3:0][1:0] order;  // input index by position
    logic [3:0]      changed, value;

    for (int from = 0; from < 16; from++)
      for (int to = 0; to < 16; to++) begin
        if (to == from)
          continue;
        changed = from ^ to;

        // all at once
        apply(from);
        apply(to);

        // one at a time, in every order
        for (int a = 0; a < 4; a++)
          for (int b = 0; b < 4; b++)
            for (int c = 0; c < 4; c++)
              for (int d = 0; d < 4; d++) begin
                if (a == b || a == c || a == d || b == c || b == d || c == d)
                  continue;
                order = {2'(d), 2'(c), 2'(b), 2'(a)};
                if (!canonical_order(order, changed))
                  continue;
                apply(from);
                value = from;
                for (int position = 0; position < $countones(changed); position++) begin
                  value[order[position]] = ~value[order[position]];
                  apply(value);
                end
              end
      end

    $display("steps = %0d", steps);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
