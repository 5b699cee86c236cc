// Reset test of thumod_ctrl: no output may be x or z once rst_n has been asserted.
`timescale 1ns / 1ps

module thumod_ctrl_reset;

  localparam real HALF_PERIOD = 62.5;
  localparam int  OUTPUTS = 54;

  logic clk = 1'b0;
  logic clock_on = 1'b0;
  logic rst_n = 1'b1;
  logic q = 1'b0;
  logic checking = 1'b0;

  logic        phi1, phi1e, hold, strobe, phi2b, phi2, phi2d, cma, cmb, rsti, valid;
  logic [2:0]  up, dn, mid;
  logic [14:0] dac_up, dac_dn;
  logic [3:0]  code;

  thumod_ctrl dut (.*);

  wire [OUTPUTS-1:0] outputs = {phi1, phi1e, hold, strobe, phi2b, phi2, phi2d, cma, cmb, rsti,
                                up, dn, mid, dac_up, dac_dn, code, valid};

  // clock, stopped until the reset has been asserted
  always #(HALF_PERIOD) if (clock_on) clk = ~clk;

  // comparator decisions from a fixed-seed sequence, changing while strobe is high
  int seed = 12345;
  always @(posedge strobe) #5 q = $random(seed);

  int conversions = 0;
  always @(posedge valid) conversions++;

  // every output bit that is ever unknown while checking
  logic [OUTPUTS-1:0] unknown = '0;

  always @(outputs or checking)
    if (checking)
      for (int i = 0; i < OUTPUTS; i++)
        if ($isunknown(outputs[i])) unknown[i] = 1'b1;

  always #1 if (checking)
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(outputs[i])) unknown[i] = 1'b1;

  initial begin
    // The state is unknown from power-up until rst_n falls with the clock stopped.
    #10 rst_n = 1'b0;
    #0.001 checking = 1'b1;

    // clock running in reset, release between edges
    #20 clock_on = 1'b1;
    #(5 * 2 * HALF_PERIOD + 17) rst_n = 1'b1;

    // warm-up and a dozen conversions
    #(16 * 8 * 2 * HALF_PERIOD);

    // a second reset in the middle of a frame, released again
    #(3 * 2 * HALF_PERIOD + 40) rst_n = 1'b0;
    #(2 * 2 * HALF_PERIOD) rst_n = 1'b1;
    #(8 * 8 * 2 * HALF_PERIOD);

    $display("valid pulses seen: %0d", conversions);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
