// Real-number model of the thumod loop around thumod_ctrl: the sampled input with its kT/C and folded noise,
// two delaying integrators with finite DC gain, settling and slew in their phases, OTA offset and noise with
// its flicker part, the passive adder, the SAR thresholds as the quantizer bench measures them, the
// comparator's offset and noise, and the 15-element DAC with each element's mismatch. Every level follows
// VDD, as the circuit's rail-switched DAC and ladder references do.
// The analog state moves on the control nets' edges, read a picosecond late so that nets moved by the same
// clock edge have settled. Parameters come as plusargs (+name=value); +ideal sets a lossless, noiseless loop.

`timescale 1ns / 1ps

module thumod_analog (
    input  logic        phi1,
    input  logic        phi1e,
    input  logic        hold,
    input  logic        strobe,
    input  logic        phi2b,
    input  logic        phi2,
    input  logic        phi2d,
    input  logic        rsti,
    input  logic [2:0]  up,
    input  logic [2:0]  dn,
    input  logic [2:0]  mid,
    input  logic [14:0] dac_up,
    input  logic [14:0] dac_dn,
    input  real         u,
    output logic        q
);

  import thumod_noise::*;

  // capacitors, in units of 22.2 fF (integrator 1) and of Cs2 (integrator 2)
  localparam real CS = 45.0;
  localparam real CI = 45.0;
  localparam real CDAC = 15.0;
  localparam real CS2 = 1.0;
  localparam real CI2 = 1.0;
  localparam real OSR = 50.0;
  localparam real LSB_AT_1V8 = 0.080;
  localparam real TWO_PI = 6.283185307179586;

  // parameters
  bit  ideal;
  int  mode;
  real vdd, lsb, half_clock, fs;
  real ota1_gain = 0.0, ota1_tau = 0.0, ota1_slew = 0.0, ota1_offset = 0.0;
  real ota2_gain = 0.0, ota2_tau = 0.0, ota2_slew = 0.0, ota2_offset = 0.0;
  real ota1_white = 0.0, ota1_flicker_1hz = 0.0, ota2_white = 0.0, ota2_flicker_1hz = 0.0;
  real sample_noise = 0.0, folded_noise = 0.0;
  real comparator_offset_lsb = 0.0, comparator_noise_lsb = 0.0;
  real threshold[15];
  real dac_weight[15];
  real adder_u, adder_x1, adder_x2;

  function automatic real get(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "thumod_analog: parameter +%s is missing", name);
    return value;
  endfunction

  function automatic string suffix();
    return mode == 1 ? "_slow" : "_fast";
  endfunction

  function automatic string threshold_name(int t);
    if (t < 0) return $sformatf("threshold_lsb_m%0d", -t);
    if (t > 0) return $sformatf("threshold_lsb_p%0d", t);
    return "threshold_lsb_0";
  endfunction

  function automatic real db_to_gain(real db);
    return 10.0 ** (db / 20.0);
  endfunction

  // settling time constant of a loop whose gain crosses unity at f_mhz
  function automatic real tau_of(real f_mhz);
    return 1.0 / (TWO_PI * f_mhz * 1e6);
  endfunction

  initial begin
    ideal = $test$plusargs("ideal");
    mode = int'(get("mode"));
    vdd = get("vdd");
    lsb = LSB_AT_1V8 * vdd / 1.8;
    half_clock = mode == 1 ? 250e-9 : 62.5e-9;
    fs = 1.0 / (16.0 * half_clock);
    for (int t = -7; t <= 7; t++) threshold[t + 7] = t;
    for (int i = 0; i < 15; i++) dac_weight[i] = 1.0;
    adder_u = 1.0;
    adder_x1 = 2.0;
    adder_x2 = 1.0;
    if (!ideal) read_parameters();
    start_noise();
  end

  task automatic read_parameters();
    real gain_mv_per_lsb;
    string s = suffix();

    ota1_gain = db_to_gain(get({"ota1_gain_db", s}));
    ota1_tau = tau_of(get({"ota1_crossover_mhz", s}));
    ota1_slew = get({"ota1_slew_v_us", s}) * 1e6;
    ota1_offset = get({"ota1_offset_mv", s}) * 1e-3;
    ota2_gain = db_to_gain(get({"ota2_gain_db", s}));
    ota2_tau = tau_of(get({"ota2_crossover_mhz", s}));
    ota2_slew = get({"ota2_slew_v_us", s}) * 1e6;
    ota2_offset = get({"ota2_offset_mv", s}) * 1e-3;

    gain_mv_per_lsb = get("gain_mv_per_lsb");
    for (int t = -7; t <= 7; t++) threshold[t + 7] = get(threshold_name(t));

    // noise and mismatch stay out of the comparison with the transistor run, which has neither
    if ($test$plusargs("deterministic")) return;

    ota1_white = get({"ota1_noise_white_nv", s}) * 1e-9;
    ota1_flicker_1hz = ota1_flicker_in_band(get({"ota1_inband_uv", s}) * 1e-6);
    ota2_white = get({"ota2_noise_white_nv", s}) * 1e-9;
    ota2_flicker_1hz = get({"ota2_noise_flicker_nv", s}) * 1e-9;
    sample_noise = get("sample_noise_uv") * 1e-6;
    // sampled_uv is the in-band share (1/OSR) of a white sequence a frame
    folded_noise = get({"ota1_sampled_uv", s}) * 1e-6 * $sqrt(OSR);
    comparator_offset_lsb = get("comparator_offset_mv") / gain_mv_per_lsb;
    comparator_noise_lsb = get("comparator_noise_uv") * 1e-3 / gain_mv_per_lsb;
    for (int i = 0; i < 15; i++) dac_weight[i] = 1.0 + get($sformatf("dac_unit_error_pct_%0d", i + 1)) / 100.0;
    adder_u = 1.0 + get("adder_u_error_pct") / 100.0;
    adder_x1 = 2.0 * (1.0 + get("adder_x1_error_pct") / 100.0);
    adder_x2 = 1.0 + get("adder_x2_error_pct") / 100.0;
  endtask

  // OTA1's 1/f density at 1 Hz such that thermal and 1/f noise from 1 Hz to the band edge, referred to U
  // by (Cs + Cdac) / Cs, hold exactly the in-band noise that ota1_noise integrates: the kit's flicker
  // falls slower than 1/f, so a fit to the spot densities alone reads about 20 % low in the band
  function automatic real ota1_flicker_in_band(real inband_u);
    real band = fs / (2.0 * OSR);
    real referral = (CS + CDAC) / CS;
    real flicker2 = (inband_u * inband_u / (referral * referral) - ota1_white * ota1_white * (band - 1.0))
                  / $ln(band);
    if (flicker2 <= 0.0)
      $fatal(1, "thumod_analog: the thermal floor alone exceeds OTA1's in-band noise");
    return $sqrt(flicker2);
  endfunction

  // random sources, one seed each
  gaussian frame_noise, decision_noise;
  flicker ota1_flicker, ota2_flicker;

  task automatic start_noise();
    int seed;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    frame_noise = new(longint'(seed) * 4 + 1);
    decision_noise = new(longint'(seed) * 4 + 2);
    ota1_flicker = new(longint'(seed) * 4 + 3, ota1_flicker_1hz, fs, 1.0);
    ota2_flicker = new(longint'(seed) * 4 + 4, ota2_flicker_1hz, fs, 1.0);
  endtask

  // OTA input-referred white noise as a sequence a frame: density W^2 up to fs/2
  function automatic real white(real density);
    return density * $sqrt(fs / 2.0) * frame_noise.normal();
  endfunction

  // Charge transfer of a switched-capacitor integrator with an OTA of DC gain a: the summing node stays
  // -x/a off virtual ground, so the old output leaks (pole) and the input step shrinks (gain).
  function automatic real pole_of(real a, real ci, real c_total);
    if (a <= 0.0) return 1.0;
    return ci * (1.0 + 1.0 / a) / (ci * (1.0 + 1.0 / a) + c_total / a);
  endfunction

  function automatic real gain_of(real a, real cs, real ci, real c_total);
    if (a <= 0.0) return cs / ci;
    return cs / (ci * (1.0 + 1.0 / a) + c_total / a);
  endfunction

  // Linear settling with time constant tau after slewing at rate slew, for time t
  function automatic real settle(real start, real target, real t, real tau, real slew);
    real step = target - start;
    real size = step < 0.0 ? -step : step;
    real direction = step < 0.0 ? -1.0 : 1.0;
    real t_slew;
    if (tau <= 0.0) return target;
    if (slew <= 0.0 || size <= slew * tau) return target - step * $exp(-t / tau);
    t_slew = size / slew - tau;
    if (t_slew >= t) return start + direction * slew * t;
    return target - direction * slew * tau * $exp(-(t - t_slew) / tau);
  endfunction

  // loop state: integrator outputs, the frame's samples and the DAC level, all differential, V
  real x1 = 0.0, x2 = 0.0;
  real u_sample, x1_sample, y_lsb;
  real v_dac = 0.0;
  bit  int1_reset = 1;

  initial q = 1'b0;

  // reset shorts both integrators at once
  always @(posedge rsti) begin
    x1 = 0.0;
    x2 = 0.0;
  end

  // e3: the adder's top plates and the integrators' sampling switches open
  always @(negedge phi1e) begin
    #0.001;
    u_sample = u + sample_noise * frame_noise.normal() + folded_noise * frame_noise.normal();
    x1_sample = x1;
    y_lsb = (adder_u * u + adder_x1 * x1 + adder_x2 * x2) / lsb;
  end

  // strobes: q is high when Y lies above the threshold that the moved sub-arrays set
  always @(posedge strobe) begin
    int t;
    #0.001;
    t = 0;
    for (int b = 0; b < 3; b++) t += (up[b] ? 1 : dn[b] ? -1 : 0) << b;
    q = y_lsb - threshold[t + 7] + comparator_offset_lsb + comparator_noise_lsb * decision_noise.normal() > 0.0;
  end

  // e14: the DAC bottom plates take the selection; each element up sends vdd/45 of Cs's input, scaled by its size
  always @(posedge phi2d) begin
    #0.001;
    v_dac = 0.0;
    for (int i = 0; i < 15; i++)
      v_dac += (dac_up[i] ? 1.0 : dac_dn[i] ? -1.0 : 0.0) * dac_weight[i] * vdd * CDAC / CS / 15.0;
    int1_reset = rsti;
  end

  // e15: integrator 2 has integrated X1 on Cs2 since e5
  always @(negedge phi2b) begin
    real vn, target;
    #0.001;
    vn = ota2_offset + white(ota2_white) + ota2_flicker.next();
    target = pole_of(ota2_gain, CI2, CS2) * x2 + gain_of(ota2_gain, CS2, CI2, CS2) * (x1_sample + vn);
    x2 = rsti ? 0.0 : settle(x2, target, 10.0 * half_clock, ota2_tau, ota2_slew);
  end

  // e16: integrator 1 has settled for the two half clocks since the DAC moved; the OTA's input error moves
  // Cs and the DAC's charge, so it is referred to U by (Cs + Cdac) / Cs
  always @(negedge phi2) begin
    real vn, target;
    #0.001;
    vn = ota1_offset + white(ota1_white) + ota1_flicker.next();
    target = pole_of(ota1_gain, CI, CS + CDAC) * x1
           + gain_of(ota1_gain, CS, CI, CS + CDAC) * (u_sample - v_dac + vn * (CS + CDAC) / CS);
    x1 = int1_reset ? 0.0 : settle(x1, target, 2.0 * half_clock, ota1_tau, ota1_slew);
  end

endmodule
