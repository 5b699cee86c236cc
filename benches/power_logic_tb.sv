// Switching activity of the routed logic for its power in OpenSTA (benches/power_logic.tcl).
// The stock flow's routed thumod_ctrl (6_final.v: clock tree, hold cells and all, kit cells with a unit
// delay each) runs at the clock period given by +period_ns; reset is held 300 ns and released between
// edges, and the decision q toggles every clock, as in the transistor-level deck benches/power_logic.inc.
// The VCD (+vcd=FILE) holds +frames=N whole frames from the first rising edge of valid, after the four
// warm-up frames; a run whose valid does not rise once a frame in that window fails.
`timescale 1ns / 1ps

module power_logic_tb;

  real period_ns;
  int frames;
  string vcd;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic q = 1'b0;
  wire valid;

  thumod_ctrl dut (.clk(clk), .rst_n(rst_n), .q(q), .valid(valid));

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

  int conversions = 0;
  logic counting = 1'b0;
  always @(posedge valid) begin
    if (counting) conversions++;
    counting = 1'b1;
  end

  // the window: whole frames from the first conversion on; a run that never converts fails
  initial begin
    fork
      begin
        @(posedge valid);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        fork
          #(frames * 8 * period_ns);
          // one valid a frame: the first opened the window, so frames - 1 more before its last half frame
          begin
            #((frames - 0.5) * 8 * period_ns);
            if (conversions != frames - 1) begin
              $display("power_logic_tb: %0d conversions in %0d frames", conversions + 1, frames);
              $fatal(1);
            end
          end
        join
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
