// CMOS2CML_X1: Exit-Swing behavioural model, written by exitswing/verilog.py from CMOS2CML_X1__typical.lib.
// Path delays (rise, fall) in ns: cell_rise and cell_fall of each Liberty arc at [liberty]
// verilog_point, transition index 1, load index 1 (a one-dimensional table: transition only);
// written to 6 significant digits as the Liberty. Simulate with specify on (iverilog -gspecify).
// Power pins VDD, VSS only with `define USE_POWER_PINS (the kit's standard cells have none).
`timescale 1ns/1ps
`celldefine
module CMOS2CML_X1 (A, VBN, OUTP, OUTN
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  input A;
  input VBN;  // no arc in the Liberty: an analog input (bias); it affects no output here
  output OUTP;
  output OUTN;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif

  buf (OUTP, A);
  not (OUTN, A);

  specify
    // positive_unate, input transition 0.02 ns
    (A +=> OUTP) = (0.123868, 0.133044);
    // negative_unate, input transition 0.02 ns
    (A -=> OUTN) = (0.133044, 0.123868);
  endspecify
endmodule
`endcelldefine
