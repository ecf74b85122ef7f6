// Simulation model of the function of the kit cell sg13g2_lgcp_1, for Verilator.
module sg13g2_lgcp_1 (
  output logic GCLK,
  input  logic CLK,
  input  logic GATE
);

  // Gate latch, open while the clock is low
  logic gate_latched;

  always_latch
    if (!CLK) gate_latched = GATE;

  assign GCLK = CLK & gate_latched;

endmodule
