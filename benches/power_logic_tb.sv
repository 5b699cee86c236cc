// Switching activity of the synthesised logic for its power in OpenSTA (benches/power_logic.tcl).
// The gate netlist behind its clock and reset buffers (thumod_ctrl_power) runs at the clock period
// given by +period_ns; reset is held 300 ns and released between edges, and the decision q toggles
// every clock, as in the transistor-level deck benches/power_logic.inc. The VCD (+vcd=FILE) holds
// +frames=N whole frames from the first rising edge of valid, after the four warm-up frames.
`timescale 1ns / 1ps

module power_logic_tb;

  real period_ns;
  int frames;
  string vcd;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic q = 1'b0;
  wire valid;

  thumod_ctrl_power dut (.clk(clk), .rst_n(rst_n), .q(q), .valid(valid));

  initial begin
    if (!$value$plusargs("period_ns=%f", period_ns) || !$value$plusargs("frames=%d", frames)
        || !$value$plusargs("vcd=%s", vcd) || period_ns <= 0.0 || frames < 1) begin
      $display("power_logic_tb: needs +period_ns=P +frames=N +vcd=FILE");
      $fatal(1);
    end
    #20;
    forever begin
      clk = 1'b1;
      #(period_ns / 2.0) clk = 1'b0;
      #(period_ns / 2.0);
    end
  end

  // reset released a quarter clock after a rising edge, q moving a quarter clock after each rising edge
  initial begin
    #300;
    @(posedge clk) #(period_ns / 4.0) rst_n = 1'b1;
  end
  always @(posedge clk) #(period_ns / 4.0) q = ~q;

  // the window: whole frames from the first conversion on; a run that never converts fails
  initial begin
    fork
      begin
        @(posedge valid);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        #(frames * 8 * period_ns);
        $dumpflush;
        $finish;
      end
      begin
        #(300.0 + 20 * 8 * period_ns);
        $display("power_logic_tb: valid never rose");
        $fatal(1);
      end
    join
  end

endmodule
