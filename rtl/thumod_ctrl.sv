// thumod conversion control: frame phases, the SAR register and the data-weighted DAC selection.
// A counter on the rising edge of clk marks the eight clocks of a frame, and every control net is
// recomputed on both edges from it: a net that moves on one kind of edge comes straight from a flop,
// and one that moves on both is the XOR of a rising-edge and a falling-edge flop, so no output glitches.
// While rst_n is low every capacitor plate is held on a reference, and the CMFB keeps refreshing: cma follows
// clk and cmb its complement, so the OTA outputs settle at the common mode the CMFB holds before warm-up.
// After reset four warm-up frames run with rsti high, and each later frame converts and drives the DAC
// with the result's thermometer code rotated from the pointer, which then advances by the code.
// For power, the registers that change on a few edges of a frame take their clock through the kit's
// latch-based gate (thumod_clock_gate), so that they are clocked only on the edges where they may change.

`timescale 1ns / 1ps

module thumod_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        q,
    output logic        phi1,
    output logic        phi1e,
    output logic        hold,
    output logic        strobe,
    output logic        phi2b,
    output logic        phi2,
    output logic        phi2d,
    output logic        cma,
    output logic        cmb,
    output logic        rsti,
    output logic [2:0]  up,
    output logic [2:0]  dn,
    output logic [2:0]  mid,
    output logic [14:0] dac_up,
    output logic [14:0] dac_dn,
    output logic [3:0]  code,
    output logic        valid
);

  localparam int WARMUP_FRAMES = 4;

  typedef struct packed {
    logic phi1, phi1e, hold, strobe, phi2b, phi2, phi2d, cma, cmb;
  } phases_t;

  // Levels after edge e of a frame (e0 rising, e15 falling)
  function automatic phases_t phases_after(input logic [3:0] e);
    phases_t p;
    p.phi1   = e >= 1 && e <= 3;
    p.phi1e  = e == 1 || e == 2;
    p.hold   = e >= 5 && e <= 12;
    p.strobe = e == 6 || e == 8 || e == 10 || e == 12;
    p.phi2b  = e >= 5 && e <= 14;
    p.phi2   = e >= 13;
    p.phi2d  = e >= 14;
    p.cma    = e >= 1 && e <= 3;
    p.cmb    = e >= 6 && e <= 11;
    return p;
  endfunction

  // Levels in reset and until the frame starts: every plate on a reference. phi1e holds the Cs, DAC and
  // adder top plates, phi2d the Cs left plates, phi2b the Cs2 plates, hold the adder's fixed X2 units,
  // cma the CMFB refresh caps on vcm and vbn. phi1 stays low, so that the bootstrapped switches charge
  // their capacitors. While rst_n itself is low, cma and cmb follow the clock instead (below).
  function automatic phases_t reset_phases();
    phases_t p;
    p       = '0;
    p.phi1e = 1'b1;
    p.hold  = 1'b1;
    p.phi2b = 1'b1;
    p.phi2d = 1'b1;
    p.cma   = 1'b1;
    return p;
  endfunction

  // Edge at which sub-array b takes its decision: e7 for b = 2, e9 for 1, e11 for 0
  function automatic logic [3:0] decision_edge(input int b);
    return 4'(7 + 2 * (2 - b));
  endfunction

  // Reset release, frame count and warm-up.
  // rst_n sets every flop at once to its reset value; its release passes two flops before the frame starts,
  // and until then every other flop loads its own reset value, so the release itself needs no timing.
  // The reset levels end in two steps: the falling-edge nets at the falling edge before e0 (the frame's
  // e15), the rising-edge nets at e0, so no reset level overlaps phi1, which rises at e1.
  logic [1:0] release_sync;
  logic       running;
  logic [2:0] cycle;
  logic [2:0] warmup;
  logic       go;
  logic [2:0] cycle_next;
  logic [3:0] rise_edge, fall_edge;
  logic       converting;

  assign go         = release_sync[1];
  assign cycle_next = cycle + 3'd1;
  assign rise_edge  = {cycle_next, 1'b0};
  assign fall_edge  = {cycle, 1'b1};
  assign converting = warmup == 3'(WARMUP_FRAMES);

  logic [2:0] warmup_next;
  assign warmup_next = go && running && rise_edge == 4'd0 && !converting ? warmup + 3'd1 : warmup;

  // SAR register and DWA pointer
  logic [3:0]  decision;
  logic [3:0]  pointer;
  logic [14:0] selection;
  logic [3:0]  pointer_next;

  logic [15:0] ones;
  logic [29:0] rotated;
  logic [4:0]  sum;

  assign ones         = (16'd1 << decision) - 16'd1;
  assign rotated      = {ones[14:0], ones[14:0]} << pointer;
  assign selection    = rotated[29:15];
  assign sum          = {1'b0, pointer} + {1'b0, decision};
  assign pointer_next = sum >= 5'd15 ? 4'(sum - 5'd15) : sum[3:0];

  // Clock gating. A gate's latch is open while clk is low and holds from the rising edge, so it passes
  // (or blocks) one whole high half of clk: its rising edge and the falling edge that ends it.
  // frame_clk, rising edges: the DAC selection, valid, code, pointer, phi2d and the rising-edge halves of
  // up, dn and phi2 move only at e14 and e0 of a frame (and load their reset levels until go).
  // start_clk, rising edges: the release synchroniser, running, the warm-up count and rsti settle before
  // the first conversion and then hold until the next reset; the gate is shut from then on.
  // decide_clk, falling edges: the SAR register, mid, hold and the falling-edge halves of strobe, phi2, up
  // and dn move only at e5 to e13 of a frame (and load their reset levels until the frame runs). The kit has
  // no gate whose output stays high while shut, so these flops sit behind the same gate as the others: a
  // falling edge passes only if the high half before it was let through, and its enable is formed in the
  // low half before the rising edge that opens it, from the state that edge will set (cycle_next and go
  // for cycle and running). The enable is then a whole-clock path from the rising-edge flops.
  logic frame_clk, start_clk, decide_clk;
  logic frame_enable, start_enable, decide_enable;
  logic running_after;
  logic [3:0] fall_after;

  assign frame_enable  = !go || rise_edge == 4'd14 || rise_edge == 4'd0;
  assign start_enable  = !converting;
  assign running_after = running || go;
  assign fall_after    = {go ? cycle_next : cycle, 1'b1};
  assign decide_enable = !running_after || (fall_after >= 4'd5 && fall_after <= 4'd13);

  thumod_clock_gate frame_gate  (.clk(clk), .enable(frame_enable),  .gclk(frame_clk));
  thumod_clock_gate start_gate  (.clk(clk), .enable(start_enable),  .gclk(start_clk));
  thumod_clock_gate decide_gate (.clk(clk), .enable(decide_enable), .gclk(decide_clk));

  // Levels wanted after the coming rising edge and after the present falling edge
  phases_t rise_want, fall_want;
  logic [2:0] up_rise, dn_rise, up_fall, dn_fall;

  always_comb begin
    rise_want = go ? phases_after(rise_edge) : reset_phases();
    fall_want = running ? phases_after(fall_edge) : go ? '0 : reset_phases();
    for (int b = 0; b < 3; b++) begin
      up_rise[b] = go && rise_edge > decision_edge(b) && decision[b + 1];
      dn_rise[b] = go && rise_edge > decision_edge(b) && !decision[b + 1];
      if (running && fall_edge == decision_edge(b)) begin
        up_fall[b] = q;
        dn_fall[b] = !q;
      end else begin
        up_fall[b] = running && fall_edge > decision_edge(b) && decision[b + 1];
        dn_fall[b] = running && fall_edge > decision_edge(b) && !decision[b + 1];
      end
    end
  end

  // Rising-edge halves of the nets that move on both edges, and their falling-edge halves
  logic phi1_r, strobe_r, phi2_r, cma_r;
  logic phi1_f, strobe_f, phi2_f, cma_f;
  logic [2:0] up_r, dn_r, up_f, dn_f;

  assign phi1   = phi1_r ^ phi1_f;
  assign strobe = strobe_r ^ strobe_f;
  assign phi2   = phi2_r ^ phi2_f;

  // CMFB refresh: from the frame, or from the clock while rst_n is low, so that the OTA common mode settles
  // through reset (cma in the high half of clk, cmb in the low half). A release while clk is high changes
  // neither net, since the flops then give cma high and cmb low.
  // In synthesis the two selections are kit cells of fixed names, so that the constraints can cut their
  // clock arcs: the clock reaches cma and cmb only while rst_n is low, and gets no clock tree for it.
  logic cmb_frame;
`ifdef SYNTHESIS
  sky130_fd_sc_hd__mux2_1  cma_reset_mux (.A0(clk), .A1(cma_r ^ cma_f), .S(rst_n), .X(cma));
  sky130_fd_sc_hd__mux2i_1 cmb_reset_mux (.A0(clk), .A1(!cmb_frame), .S(rst_n), .Y(cmb));
`else
  assign cma = rst_n ? cma_r ^ cma_f : clk;
  assign cmb = rst_n ? cmb_frame : !clk;
`endif
  assign up     = up_r ^ up_f;
  assign dn     = dn_r ^ dn_f;

  // Rising edges, every clock: the frame count and the rising-edge halves that move mid-frame
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cycle     <= 3'd7;
      cmb_frame <= 1'b0;
      phi1_r    <= 1'b0;
      strobe_r  <= 1'b0;
      cma_r     <= 1'b1;
    end else begin
      if (go)
        cycle <= cycle_next;
      cmb_frame <= rise_want.cmb;
      phi1_r    <= rise_want.phi1 ^ phi1_f;
      strobe_r  <= rise_want.strobe ^ strobe_f;
      cma_r     <= rise_want.cma ^ cma_f;
    end
  end

  // Rising edges until the first conversion
  always_ff @(posedge start_clk or negedge rst_n) begin
    if (!rst_n) begin
      release_sync <= '0;
      running      <= 1'b0;
      warmup       <= '0;
      rsti         <= 1'b1;
    end else begin
      release_sync <= {release_sync[0], 1'b1};
      if (go)
        running <= 1'b1;
      warmup <= warmup_next;
      rsti   <= warmup_next != 3'(WARMUP_FRAMES);
    end
  end

  // Rising edges e14 and e0
  always_ff @(posedge frame_clk or negedge rst_n) begin
    if (!rst_n) begin
      pointer <= '0;
      phi2d   <= 1'b1;
      dac_up  <= '1;
      dac_dn  <= '0;
      code    <= '0;
      valid   <= 1'b0;
      phi2_r  <= 1'b0;
      up_r    <= '0;
      dn_r    <= '0;
    end else begin
      phi2d <= rise_want.phi2d;

      if (go && rise_edge == 4'd14) begin
        dac_up <= selection;
        dac_dn <= ~selection;
      end else if (!go) begin
        // in reset every p-side DAC plate sits at vdd and every n-side one at vss, so that the first phi1
        // takes as much charge from vcm on one side as it gives on the other
        dac_up <= '1;
        dac_dn <= '0;
      end else begin
        dac_up <= '0;
        dac_dn <= '0;
      end

      valid <= go && converting && rise_edge == 4'd14;
      if (go && converting && rise_edge == 4'd14) begin
        code    <= decision;
        pointer <= pointer_next;
      end

      phi2_r <= rise_want.phi2 ^ phi2_f;
      up_r   <= up_rise ^ up_f;
      dn_r   <= dn_rise ^ dn_f;
    end
  end

  // Falling edges, every clock: the nets that move at e1, e3 and e15
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phi1e  <= 1'b1;
      phi2b  <= 1'b1;
      phi1_f <= 1'b0;
      cma_f  <= 1'b0;
    end else begin
      phi1e  <= fall_want.phi1e;
      phi2b  <= fall_want.phi2b;
      phi1_f <= fall_want.phi1 ^ phi1_r;
      cma_f  <= fall_want.cma ^ cma_r;
    end
  end

  // Falling edges e5 to e13
  always_ff @(negedge decide_clk or negedge rst_n) begin
    if (!rst_n) begin
      decision <= '0;
      hold     <= 1'b1;
      mid      <= '1;
      strobe_f <= 1'b0;
      phi2_f   <= 1'b0;
      up_f     <= '0;
      dn_f     <= '0;
    end else begin
      if (running)
        case (fall_edge)
          4'd7:  decision[3] <= q;
          4'd9:  decision[2] <= q;
          4'd11: decision[1] <= q;
          4'd13: decision[0] <= q;
          default: ;
        endcase

      hold <= fall_want.hold;
      for (int b = 0; b < 3; b++)
        mid[b] <= running ? fall_edge >= 4'd5 && fall_edge < decision_edge(b) : !go;

      strobe_f <= fall_want.strobe ^ strobe_r;
      phi2_f   <= fall_want.phi2 ^ phi2_r;
      up_f     <= up_fall ^ up_r;
      dn_f     <= dn_fall ^ dn_r;
    end
  end

endmodule

// Clock gate: gclk follows clk through the high halves for which enable was high while clk was low
// before them. In synthesis it is the kit's latch-based, glitch-free sky130_fd_sc_hd__dlclkp; in
// simulation the same latch and AND.
module thumod_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
  logic open_half;
  always_latch
    if (!clk) open_half = enable;
  assign gclk = clk && open_half;
`endif
endmodule
