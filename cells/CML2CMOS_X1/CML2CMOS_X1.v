// CML2CMOS_X1: Exit-Swing behavioural model, written by exitswing/verilog.py from CML2CMOS_X1__typical.lib.
// Path delays (rise, fall) in ns: cell_rise and cell_fall of each Liberty arc at [liberty]
// verilog_point, transition index 1, load index 1 (a one-dimensional table: transition only);
// written to 6 significant digits as the Liberty. Simulate with specify on (iverilog -gspecify).
// Power pins VDD, VSS only with `define USE_POWER_PINS (the kit's standard cells have none).
`timescale 1ns/1ps
`celldefine
module CML2CMOS_X1 (INP, INN, Y
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
  input INP;
  input INN;
  output Y;
`ifdef USE_POWER_PINS
  inout VDD;
  inout VSS;
`endif

  // Y follows INP while INP and INN are opposite levels; equal legs (or an X or Z
  // leg) are no valid CML level, so X.
  assign Y = (INP === 1'b1 && INN === 1'b0) ? 1'b1 :
      (INP === 1'b0 && INN === 1'b1) ? 1'b0 : 1'bx;

  specify
    // positive_unate, input transition 0.025 ns, load 0.003 pF
    (INP +=> Y) = (0.15937, 0.151129);
    // negative_unate, input transition 0.025 ns, load 0.003 pF
    (INN -=> Y) = (0.15937, 0.151129);
  endspecify
endmodule
`endcelldefine
