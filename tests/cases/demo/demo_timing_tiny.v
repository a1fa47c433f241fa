// A tiny block of kit standard cells for tests/test_demo_sdc.py: OpenSTA and OpenROAD read the demo
// block's SDC and corners against it. ff0 -> inv0 -> ff1 is one register-to-register path; ff1 drives
// an output port, rst_n and d are inputs, clk the clock.
module demo_timing_tiny (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire q0, q0_n;
  sg13g2_dfrbpq_1 ff0 (.CLK(clk), .RESET_B(rst_n), .D(d), .Q(q0));
  sg13g2_inv_1 inv0 (.A(q0), .Y(q0_n));
  sg13g2_dfrbpq_1 ff1 (.CLK(clk), .RESET_B(rst_n), .D(q0_n), .Q(q));
endmodule
