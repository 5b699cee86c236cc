// Self-checking bench of thumod_ctrl: the conversion logic as written, closed around the ideal loop of
// thumod_analog (+ideal: lossless, noiseless), checked edge by edge against the bench's own reading of the
// block contract (doc/blocks.md): the frame table, the reset levels and release, the SAR thresholds, code
// and valid, the thermometer code and the data-weighted selection. One run is one mode (+mode=0: 8 MHz,
// +mode=1: 2 MHz, which the model reads too); it prints the first failures, then "checks = N" and
// "failures = N". Everything is counted in frames, and a run is deterministic for its seed.
// Two states only, in Verilator: the flops start from random levels, not unknown ones (--x-initial unique,
// +verilator+rand+reset+2), and the reset checks see every output at its level from the assertion on. The
// test for unknown levels as such is logic_reset, in Icarus.
`timescale 1ns / 1ps

module logic_bench;

  // ---- the contract (doc/blocks.md), as the bench reads it ----

  localparam int ELEMENTS = 15;        // DAC unit elements
  localparam int WARMUP_FRAMES = 4;    // frames with rsti high after the release
  localparam int RELEASE_RISES = 3;    // e0 of the first frame is the third rising edge after rst_n rises
  localparam int CODE_EDGE = 14;       // code and valid change, and the DAC takes its selection
  localparam real LSB_AT_1V8 = 0.080;  // code k stands for (k - 7.5) LSB

  // the falling edges at which the SAR takes q, in order: e7 decides sub-array 2 (4 LSB), e9 sub-array 1,
  // e11 sub-array 0, e13 the last bit
  localparam int DECISION_EDGE[4] = '{7, 9, 11, 13};

  // the control table: a net is high from edge `from` to edge `to` of the frame (e16 is the next e0)
  function automatic bit high(int e, int from, int to);
    return e >= from && e < to;
  endfunction

  typedef struct packed {
    logic        phi1, phi1e, hold, strobe, phi2b, phi2, phi2d, cma, cmb, rsti;
    logic [2:0]  up, dn, mid;
    logic [14:0] dac_up, dac_dn;
    logic [3:0]  code;
    logic        valid;
  } outputs_t;

  // phase levels after edge e of a running frame
  function automatic outputs_t frame_phases(int e);
    outputs_t w = '0;
    w.phi1   = high(e, 1, 4);
    w.phi1e  = high(e, 1, 3);
    w.hold   = high(e, 5, 13);
    w.strobe = high(e, 6, 7) || high(e, 8, 9) || high(e, 10, 11) || high(e, 12, 13);
    w.phi2b  = high(e, 5, 15);
    w.phi2   = high(e, 13, 16);
    w.phi2d  = high(e, 14, 16);
    w.cma    = high(e, 1, 4);
    w.cmb    = high(e, 6, 12);
    return w;
  endfunction

  // levels while rst_n is low: every plate on a reference; cma and cmb follow the clock
  function automatic outputs_t reset_levels(logic clock);
    outputs_t w = '0;
    w.phi1e  = 1'b1;
    w.hold   = 1'b1;
    w.phi2b  = 1'b1;
    w.phi2d  = 1'b1;
    w.rsti   = 1'b1;
    w.mid    = 3'b111;
    w.dac_up = '1;
    w.cma    = clock;
    w.cmb    = !clock;
    return w;
  endfunction

  // sub-array b (weight 2^b LSB) is decided by the strobe 2 - b
  function automatic int decider(int b);
    return 2 - b;
  endfunction

  // the data-weighted selection: k elements, from the pointer on, around the ring of 15
  function automatic logic [14:0] rotation(int from, int k);
    logic [14:0] s = '0;
    for (int j = 0; j < k; j++) s[(from + j) % ELEMENTS] = 1'b1;
    return s;
  endfunction

  // ---- the loop ----

  int  mode;
  real vdd, lsb, half_ns;

  logic clk = 1'b0, rst_n = 1'b1, q;
  real  u = 0.0;
  outputs_t seen;                      // every output of the logic, as the bench sees it

  thumod_ctrl ctrl (
      .clk, .rst_n, .q,
      .phi1(seen.phi1), .phi1e(seen.phi1e), .hold(seen.hold), .strobe(seen.strobe), .phi2b(seen.phi2b),
      .phi2(seen.phi2), .phi2d(seen.phi2d), .cma(seen.cma), .cmb(seen.cmb), .rsti(seen.rsti),
      .up(seen.up), .dn(seen.dn), .mid(seen.mid), .dac_up(seen.dac_up), .dac_dn(seen.dac_dn),
      .code(seen.code), .valid(seen.valid));

  // the model takes every control net that moves a capacitor, and gives the decision
  thumod_analog analog (
      .phi1(seen.phi1), .phi1e(seen.phi1e), .hold(seen.hold), .strobe(seen.strobe), .phi2b(seen.phi2b),
      .phi2(seen.phi2), .phi2d(seen.phi2d), .rsti(seen.rsti), .up(seen.up), .dn(seen.dn), .mid(seen.mid),
      .dac_up(seen.dac_up), .dac_dn(seen.dac_dn), .u, .q);

  // ---- failures, counted by kind ----

  typedef enum int {PHASE, RESET, SAR, VALID, THERMOMETER, POINTER, LOOP, COVERAGE, KINDS} kind_t;
  localparam int SHOWN = 12;           // failures printed in full

  int checks = 0, failures = 0;
  int kind_checks[KINDS];
  int kind_failures[KINDS];

  typedef enum int {IN_RESET, RELEASED, RUNNING} stage_t;
  stage_t stage = IN_RESET;
  int frame = 0;                       // frames since the release, the first is 1
  int e = 0;                           // the latest edge of the frame

  function automatic string where();
    if (stage == RUNNING) return $sformatf("frame %0d e%0d", frame, e);
    return stage == IN_RESET ? "in reset" : "after the release";
  endfunction

  function automatic void check(kind_t kind, bit ok, string what);
    checks++;
    kind_checks[kind]++;
    if (ok) return;
    failures++;
    kind_failures[kind]++;
    if (failures <= SHOWN)
      $display("FAIL %0s at %0.3f ns, %0s: %0s", kind.name(), $realtime, where(), what);
  endfunction

  // ---- the bench's reference state, moved by its own count of clock edges ----

  logic clock_level = 1'b0;            // clk after the latest edge
  bit  before_frame_fall;              // the falling edge before e0 has passed
  int  rises;                          // rising edges since the release
  logic taken[4];                      // q at each decision edge of this frame
  int  lo, hi;                         // the binary search: the code lies in [lo, hi)
  logic [3:0] code_want;
  logic [14:0] selection_want;
  int  selection_from;
  int  pointer;
  int  uses[ELEMENTS];
  bit  code_seen[16];
  bit  pointer_seen[ELEMENTS];
  int  converted = 0;                  // converting frames, by the bench's count
  int  valid_pulses = 0;               // rising edges of valid
  int  frames_run = 0;
  bit  monitoring = 1'b0;              // after the first assertion of rst_n
  realtime last_event = 0.0;           // the latest clock or rst_n edge
  realtime release_time = 0.0, first_phi1_rise = -1.0, first_valid_rise = -1.0;
  realtime rise_time[RELEASE_RISES + 1];
  event frame_start;

  function automatic bit converting();
    return stage == RUNNING && frame > WARMUP_FRAMES;
  endfunction

  function automatic logic [3:0] decisions();
    return {taken[0], taken[1], taken[2], taken[3]};
  endfunction

  function automatic outputs_t expected();
    outputs_t w;
    if (stage != RUNNING) begin
      w = reset_levels(clock_level);
      if (stage == RELEASED) begin
        // from the release to the frame cma is high and cmb low; the falling-edge nets take their
        // frame levels (after e15) at the falling edge before e0, the rising-edge nets at e0
        outputs_t last = frame_phases(15);
        w.cma = 1'b1;
        w.cmb = 1'b0;
        if (before_frame_fall) begin
          w.phi1e = last.phi1e;
          w.hold  = last.hold;
          w.phi2b = last.phi2b;
          w.mid   = '0;                  // each mid is high from e5 to its decision only
          w.cma   = last.cma;
        end
      end
      w.code = '0;
      return w;
    end
    w = frame_phases(e);
    w.rsti = frame <= WARMUP_FRAMES;
    for (int b = 0; b < 3; b++) begin
      int s = decider(b);
      w.mid[b] = high(e, 5, DECISION_EDGE[s]);
      w.up[b] = e >= DECISION_EDGE[s] && taken[s];
      w.dn[b] = e >= DECISION_EDGE[s] && !taken[s];
    end
    w.dac_up = e >= CODE_EDGE ? selection_want : '0;
    w.dac_dn = e >= CODE_EDGE ? ~selection_want : '0;
    w.code = code_want;
    w.valid = converting() && e >= CODE_EDGE;
    return w;
  endfunction

  function automatic void start_reset();
    stage = IN_RESET;
    frame = 0;
    e = 0;
    before_frame_fall = 1'b0;
    code_want = '0;
    pointer = 0;
    foreach (uses[i]) uses[i] = 0;
  endfunction

  function automatic void start_frame();
    frame++;
    frames_run++;
    e = 0;
    foreach (taken[i]) taken[i] = 1'b0;
    lo = 0;
    hi = 16;
  endfunction

  // the edge just taken: move the reference on, and take q where the SAR does
  function automatic void on_edge(logic rising);
    if (stage == RELEASED) begin
      if (rising) begin
        rises++;
        rise_time[rises] = $realtime;
        if (rises == RELEASE_RISES) begin
          stage = RUNNING;
          frame = 0;
          start_frame();
        end
      end else if (rises == RELEASE_RISES - 1)
        before_frame_fall = 1'b1;
    end else if (stage == RUNNING) begin
      if (e == 15) start_frame();
      else e++;
      for (int s = 0; s < 4; s++)
        if (e == DECISION_EDGE[s]) begin
          int m = (lo + hi) / 2;
          taken[s] = q;
          if (q) lo = m;
          else hi = m;
        end
      if (e == CODE_EDGE) begin
        if (converting()) code_want = decisions();
        // warm-up frames run the DAC too, with their decisions, from the pointer held at its reset value
        selection_from = pointer;
        selection_want = rotation(pointer, int'(decisions()));
      end
    end
  endfunction

  // ---- the checks ----

  // the nets of outputs_t in order: their widths, and the kind of check each belongs to while running
  localparam int NETS = 17;
  localparam int NET_WIDTH[NETS] = '{1, 1, 1, 1, 1, 1, 1, 1, 1, 1, 3, 3, 3, 15, 15, 4, 1};
  localparam kind_t NET_KIND[NETS] = '{PHASE, PHASE, PHASE, PHASE, PHASE, PHASE, PHASE, PHASE, PHASE, RESET,
                                       SAR, SAR, SAR, THERMOMETER, THERMOMETER, VALID, VALID};

  localparam string NET_NAME[NETS] = '{"phi1", "phi1e", "hold", "strobe", "phi2b", "phi2", "phi2d", "cma", "cmb",
                                       "rsti", "up", "dn", "mid", "dac_up", "dac_dn", "code", "valid"};

  function automatic string bits(logic [14:0] value, int width);
    string text = "";
    for (int i = width - 1; i >= 0; i--) text = {text, value[i] ? "1" : "0"};
    return text;
  endfunction

  task automatic check_levels();
    outputs_t w = expected();
    int at = $bits(outputs_t);
    // every net but the DAC's, one check each, in the order of outputs_t
    for (int n = 0; n < NETS; n++) begin
      logic [14:0] mask = 15'((1 << NET_WIDTH[n]) - 1);
      logic [14:0] seen_net, want;
      at -= NET_WIDTH[n];
      seen_net = 15'(seen >> at) & mask;
      want = 15'(w >> at) & mask;
      if (NET_KIND[n] != THERMOMETER)
        check(stage == RUNNING ? NET_KIND[n] : RESET, seen_net === want,
              $sformatf("%0s %0s, wanted %0s (clk %b)", NET_NAME[n], bits(seen_net, NET_WIDTH[n]),
                        bits(want, NET_WIDTH[n]), clock_level));
    end
    if (stage != RUNNING) begin
      check(RESET, seen.dac_up === w.dac_up && seen.dac_dn === w.dac_dn,
            $sformatf("dac_up %h dac_dn %h, reset levels %h %h", seen.dac_up, seen.dac_dn, w.dac_up, w.dac_dn));
    end else if (e >= CODE_EDGE) begin
      int k = converting() ? int'(seen.code) : int'(decisions());
      check(THERMOMETER, $countones(seen.dac_up) == k,
            $sformatf("%0d elements up for %0s %0d", $countones(seen.dac_up),
                      converting() ? "code" : "decisions", k));
      check(THERMOMETER, seen.dac_dn === ~seen.dac_up,
            $sformatf("dac_dn %h is not the complement of dac_up %h", seen.dac_dn, seen.dac_up));
      check(POINTER, seen.dac_up === w.dac_up,
            $sformatf("selection %h, wanted %h (%0d from element %0d)", seen.dac_up, w.dac_up, k,
                      selection_from));
    end else begin
      check(THERMOMETER, seen.dac_up === '0 && seen.dac_dn === '0,
            $sformatf("dac_up %h dac_dn %h outside e14 to e16", seen.dac_up, seen.dac_dn));
    end
  endtask

  // at each strobe: the threshold that the up/dn/mid pattern sets (up<b> raises it by 2^b LSB, dn<b>
  // lowers it, mid<b> leaves it) against the one the binary search on the decisions so far asks for
  task automatic check_threshold();
    int threshold = 0;
    bit formed = 1'b1;
    for (int b = 0; b < 3; b++) begin
      formed &= int'(seen.up[b]) + int'(seen.dn[b]) + int'(seen.mid[b]) == 1;
      threshold += seen.up[b] ? 1 << b : seen.dn[b] ? -(1 << b) : 0;
    end
    check(SAR, formed && threshold == (lo + hi) / 2 - 8,
          formed ? $sformatf("up %b dn %b mid %b set %0d LSB, the search asks for %0d", seen.up, seen.dn,
                             seen.mid, threshold, (lo + hi) / 2 - 8)
                 : $sformatf("up %b dn %b mid %b: a sub-array with other than one of the three high",
                             seen.up, seen.dn, seen.mid));
  endtask

  // at e14: the code against the decisions and against the quantizer input of the ideal loop, Y in LSB as
  // the model sampled it at e3 (q is high when Y is above the threshold, and the thresholds sit at -7 to
  // +7 LSB)
  task automatic check_code();
    int above = 0;
    for (int t = -7; t <= 7; t++) if (analog.y_lsb > real'(t)) above++;
    check(SAR, lo == int'(decisions()) && hi == lo + 1,
          $sformatf("binary search ends at [%0d, %0d), decisions %b", lo, hi, decisions()));
    check(SAR, int'(decisions()) == above,
          $sformatf("decisions %0d, Y %0.3f LSB lies above %0d thresholds", decisions(), analog.y_lsb, above));
    if (converting())
      check(VALID, seen.code === decisions(), $sformatf("code %0d, decisions %0d", seen.code, decisions()));
  endtask

  // after e14 of a converting frame: each element's use, and the pointer's move
  task automatic count_uses();
    int most = 0, least = 1 << 30;
    for (int i = 0; i < ELEMENTS; i++) begin
      uses[i] += int'(seen.dac_up[i]);
      if (uses[i] > most) most = uses[i];
      if (uses[i] < least) least = uses[i];
    end
    check(POINTER, most - least <= 1, $sformatf("element uses differ by %0d since the release", most - least));
    code_seen[code_want] = 1'b1;
    pointer_seen[pointer] = 1'b1;
    converted++;
    pointer = (pointer + int'(code_want)) % ELEMENTS;
  endtask

  localparam realtime SETTLE = 1.0;    // ns after an edge before the outputs are read

  always @(clk) begin
    clock_level = clk;
    on_edge(clock_level);
    if (stage == RUNNING && e == 0) -> frame_start;
    #(SETTLE);
    if (monitoring) begin
      check_levels();
      if (stage == RUNNING && e > 0 && frame_phases(e).strobe && !frame_phases(e - 1).strobe)
        check_threshold();
      if (stage == RUNNING && e == CODE_EDGE) begin
        check_code();
        if (converting()) count_uses();
      end
    end
  end

  // an assertion clears at once; the release leaves cma high and cmb low until the frame
  always @(negedge rst_n) begin
    start_reset();
    monitoring = 1'b1;
    #0.001;
    check_levels();
  end

  always @(posedge rst_n) begin
    stage = RELEASED;
    rises = 0;
    release_time = $realtime;
    first_phi1_rise = -1.0;
    first_valid_rise = -1.0;
    #0.001;
    check_levels();
  end

  // outputs move only at a clock or reset edge
  always @(seen)
    if (monitoring)
      check(stage == RUNNING ? PHASE : RESET, $realtime == last_event,
            $sformatf("outputs moved %0.3f ns after the last clock or reset edge", $realtime - last_event));

  // e0 of the first frame is the third rising edge after the release: phi1 first rises half a clock
  // later; valid first rises at e14 of the first frame after the warm-up
  always @(posedge seen.phi1)
    if (monitoring && stage != IN_RESET && first_phi1_rise < 0.0) begin
      first_phi1_rise = $realtime;
      check(RESET, rises >= RELEASE_RISES && ($realtime - rise_time[RELEASE_RISES] - half_ns) ** 2 < 1e-6,
            $sformatf("first phi1 %0.3f ns after the release, third rising edge at %0.3f ns",
                      $realtime - release_time, rise_time[RELEASE_RISES] - release_time));
    end

  always @(posedge seen.valid)
    if (monitoring) begin
      #0.001;
      valid_pulses++;
      if (first_valid_rise < 0.0) begin
        first_valid_rise = $realtime;
        check(RESET, stage == RUNNING && frame == WARMUP_FRAMES + 1 && e == CODE_EDGE,
              "first valid is not at e14 of the first frame after the warm-up");
      end
    end

  // ---- stimulus: DC levels, a full-scale sine and a full-scale ramp, with resets between ----

  localparam int DC_LEVELS = 31;       // -7.4 to +7.4 LSB, steps of 0.49 LSB: every code, off the code
  localparam real DC_PEAK_LSB = 7.4;   // centres and off the thresholds
  localparam int DC_FRAMES = 48;
  localparam int DC_SKIP = 16;         // frames for the loop to settle on a new level
  localparam real DC_TOLERANCE = 0.15; // LSB; the ideal loop's mean is off by its first integrator's
                                       // change over the frames (a few LSB at most) over their number
  localparam int SINE_PERIOD_FRAMES = 1000;
  localparam int SINE_FRAMES = 3000;
  localparam real SINE_PEAK_LSB = 7.4; // 0.6 V is 7.5 LSB at 1.8 V
  localparam int RAMP_FRAMES = 1500;
  localparam real RAMP_PEAK_LSB = 7.45;
  localparam int TAIL_FRAMES = 8;
  localparam int PLANNED_FRAMES = 3 * WARMUP_FRAMES + DC_LEVELS * DC_FRAMES + SINE_FRAMES + RAMP_FRAMES
                                  + TAIL_FRAMES;

  typedef enum int {DC, SINE, RAMP} shape_t;
  shape_t shape = DC;
  real dc_lsb = 0.0;
  realtime shape_start = 0.0;
  real worst_dc_error = 0.0;

  function automatic real magnitude(real x);
    return x < 0.0 ? -x : x;
  endfunction

  function automatic real frames_since(realtime t);
    return (t - shape_start) / (16.0 * half_ns);
  endfunction

  // the input at every clock edge; the model samples it at the fall of phi1e
  always @(clk)
    case (shape)
      DC:   u = dc_lsb * lsb;
      SINE: u = SINE_PEAK_LSB * lsb * $sin(6.283185307179586 * frames_since($realtime) / SINE_PERIOD_FRAMES);
      RAMP: u = RAMP_PEAK_LSB * lsb * (2.0 * frames_since($realtime) / RAMP_FRAMES - 1.0);
      default: u = 0.0;
    endcase

  task automatic set_reset(logic level);
    last_event = $realtime;
    rst_n = level;
  endtask

  initial begin
    if (!$value$plusargs("mode=%d", mode) || !(mode inside {0, 1}) || !$value$plusargs("vdd=%f", vdd))
      $fatal(1, "logic_bench: needs +mode=0|1 and +vdd=V (and +ideal for the model)");
    if (!$test$plusargs("ideal")) $fatal(1, "logic_bench: the loop must be ideal (+ideal)");
    lsb = LSB_AT_1V8 * vdd / 1.8;
    half_ns = mode == 1 ? 250.0 : 62.5;
    foreach (kind_checks[i]) begin
      kind_checks[i] = 0;
      kind_failures[i] = 0;
    end
    foreach (code_seen[k]) code_seen[k] = 1'b0;
    foreach (pointer_seen[p]) pointer_seen[p] = 1'b0;
    forever begin
      #(half_ns);
      last_event = $realtime;
      clk = ~clk;
    end
  end

  // rst_n low from `from` half clocks after now for `length` half clocks, then the warm-up to the first
  // conversion
  task automatic reset_for(real from, real length);
    #(from * half_ns);
    set_reset(1'b0);
    #(length * half_ns);
    set_reset(1'b1);
    repeat (WARMUP_FRAMES + 1) @(frame_start);
  endtask

  task automatic run_shape(shape_t s, int frames);
    shape = s;
    shape_start = $realtime;
    repeat (frames) @(frame_start);
  endtask

  initial begin
    // the flops start from random levels; reset asserted with the clock running (4.6 half clocks from the
    // start), released a quarter clock after the fifth rising edge in reset
    shape = DC;
    dc_lsb = -DC_PEAK_LSB;
    reset_for(4.6, 8.9);

    // DC levels from -7.4 to +7.4 LSB, each for DC_FRAMES frames
    for (int level = 0; level < DC_LEVELS; level++) begin
      real mean;
      mean = 0.0;
      dc_lsb = DC_PEAK_LSB * (2.0 * level / (DC_LEVELS - 1) - 1.0);
      // the level is sampled from this frame on; at each e0 code holds the frame before's
      repeat (DC_SKIP) @(frame_start);
      repeat (DC_FRAMES - DC_SKIP) begin
        @(frame_start);
        mean += (real'(seen.code) - 7.5) / (DC_FRAMES - DC_SKIP);
      end
      if (magnitude(mean - dc_lsb) > worst_dc_error) worst_dc_error = magnitude(mean - dc_lsb);
      check(LOOP, magnitude(mean - dc_lsb) <= DC_TOLERANCE,
            $sformatf("mean level %0.3f LSB over %0d frames at %0.2f LSB", mean, DC_FRAMES - DC_SKIP, dc_lsb));
    end

    // a reset in the middle of a frame, from e9.4 over two rising edges, released while clk is low (e13.3);
    // then a slow full-scale sine
    reset_for(9.4, 3.9);
    run_shape(SINE, SINE_FRAMES);

    // a reset shorter than half a clock, e4.3 to e4.7 while clk is high: no clock edge while it is low;
    // then a full-scale ramp, and a few frames past its end
    reset_for(4.3, 0.4);
    run_shape(RAMP, RAMP_FRAMES + TAIL_FRAMES);
    #(SETTLE);
    finish_run();
  end

  // every code and every pointer position is met; valid pulsed once each converting frame; the plan ran
  task automatic finish_run();
    for (int k = 0; k < 16; k++) check(COVERAGE, code_seen[k], $sformatf("code %0d never converted", k));
    for (int p = 0; p < ELEMENTS; p++)
      check(COVERAGE, pointer_seen[p], $sformatf("the pointer never started at element %0d", p));
    check(VALID, valid_pulses == converted,
          $sformatf("%0d valid pulses for %0d conversions", valid_pulses, converted));
    check(COVERAGE, frames_run >= PLANNED_FRAMES && checks >= 16 * PLANNED_FRAMES,
          $sformatf("%0d frames and %0d checks, short of the plan of %0d frames", frames_run, checks,
                    PLANNED_FRAMES));

    $display("logic_bench: %0s mode, %0.1f MHz clock, %0d frames, %0d conversions",
             mode == 1 ? "slow" : "fast", 500.0 / half_ns, frames_run, converted);
    $display("  worst mean of a DC level: %0.3f LSB off (tolerance %0.2f LSB)", worst_dc_error, DC_TOLERANCE);
    for (kind_t k = PHASE; k < KINDS; k = kind_t'(k + 1))
      $display("  %-12s %9d checks %7d failed", k.name(), kind_checks[k], kind_failures[k]);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  endtask

endmodule
