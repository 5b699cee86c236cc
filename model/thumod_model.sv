// thumod as a real-number model: the conversion logic as written (rtl/thumod_ctrl.sv) around the analog
// loop of thumod_analog, with the bench's clock, reset and input. It writes one code a line from the first
// conversion after `skip` ones; the input is a sine of amp_dbfs (0 dBFS is 1.2 Vppd, whatever the supply)
// at freq_hz on top of dc_v.

`timescale 1ns / 1ps

module thumod_model;

  localparam real FULL_SCALE_PEAK = 0.6;
  localparam real TWO_PI = 6.283185307179586;
  localparam real T_RELEASE_NS = 6000.0;

  int    mode, samples, skip;
  real   vdd, amplitude, freq_hz, dc_v, half_ns;
  string path;
  int    file;

  logic clk = 1'b0, rst_n = 1'b0, q;
  real  u = 0.0;

  logic phi1, phi1e, hold, strobe, phi2b, phi2, phi2d, cma, cmb, rsti, valid;
  logic [2:0] up, dn, mid;
  logic [14:0] dac_up, dac_dn;
  logic [3:0] code;

  thumod_ctrl ctrl (.*);
  thumod_analog analog (.*);

  function automatic real get(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "thumod_model: +%s is missing", name);
    return value;
  endfunction

  initial begin
    mode = int'(get("mode"));
    vdd = get("vdd");
    amplitude = FULL_SCALE_PEAK * 10.0 ** (get("amp_dbfs") / 20.0);
    freq_hz = get("freq_hz");
    dc_v = get("dc_v");
    samples = int'(get("samples"));
    skip = int'(get("skip"));
    if (!$value$plusargs("codes=%s", path)) $fatal(1, "thumod_model: +codes is missing");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "thumod_model: cannot write %s", path);
    $fdisplay(file, "# thumod model codes");
    $fdisplay(file, "# mode %0d", mode);
    $fdisplay(file, "# fs_hz %0.1f", 1e9 / (16.0 * (mode == 1 ? 250.0 : 62.5)));
    $fdisplay(file, "# vdd %0.4f", vdd);
    $fdisplay(file, "# amp_dbfs %0.3f", get("amp_dbfs"));
    $fdisplay(file, "# freq_hz %0.3f", freq_hz);
    $fdisplay(file, "# dc_v %0.6f", dc_v);
    $fdisplay(file, "# samples %0d", samples);
  end

  // clock, and reset released a quarter clock after a rising edge as on the transistor bench
  initial begin
    half_ns = $test$plusargs("mode=1") ? 250.0 : 62.5;
    fork
      forever #(half_ns) clk = ~clk;
      #(T_RELEASE_NS + half_ns / 2.0) rst_n = 1'b1;
    join
  end

  // the input at every clock edge; the analog part reads it a picosecond later
  always @(clk) u = dc_v + amplitude * $sin(TWO_PI * freq_hz * $realtime * 1e-9);

  int conversions = 0;
  always @(posedge valid) begin
    #0.001;
    conversions++;
    if (conversions > skip) $fdisplay(file, "%0d", code);
    if (conversions == skip + samples) begin
      $fclose(file);
      $finish;
    end
  end

endmodule
