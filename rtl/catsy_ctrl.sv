// Enable and cap-code drive for the Catsy analog blocks.
module catsy_ctrl (
  input  logic EN,
  input  logic CODE0,
  input  logic CODE1,
  input  logic CODE2,
  output logic ENA,
  output logic ENB,
  output logic SW0,
  output logic SW1,
  output logic SW2
);

  // ENABLES
  assign ENA = EN;
  assign ENB = ~EN;

  // CAP SWITCHES
  assign SW0 = CODE0;
  assign SW1 = CODE1;
  assign SW2 = CODE2;

endmodule
