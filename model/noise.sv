`timescale 1ns / 1ps

// Random sources of the model: a fixed-seed Gaussian generator and a 1/f generator built from it.
// The 1/f source sums first-order low-pass sections of equal variance with corners two a decade apart,
// whose Lorentzian spectra add up to F^2/f between the lowest and the highest corner.

package thumod_noise;

  class gaussian;
    local longint unsigned state;
    local bit   spare_valid;
    local real  spare;

    function new(longint unsigned seed);
      state = seed * 64'h9E3779B97F4A7C15 + 64'h2545F4914F6CDD1D;
      if (state == 0) state = 64'h2545F4914F6CDD1D;
      spare_valid = 0;
    endfunction

    // xorshift64*, top 53 bits as a uniform number in (0, 1)
    function real uniform();
      longint unsigned x;
      state = state ^ (state >> 12);
      state = state ^ (state << 25);
      state = state ^ (state >> 27);
      x = state * 64'h2545F4914F6CDD1D;
      return (real'(x >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // Box-Muller, unit variance
    function real normal();
      real radius, angle;
      if (spare_valid) begin
        spare_valid = 0;
        return spare;
      end
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = 6.283185307179586 * uniform();
      spare = radius * $sin(angle);
      spare_valid = 1;
      return radius * $cos(angle);
    endfunction
  endclass

  // one sample a frame of noise whose one-sided density is F^2/f (F in V/sqrt(Hz) at 1 Hz)
  class flicker;
    localparam int SECTIONS_MAX = 24;
    local gaussian source;
    local int  sections;
    local real pole[SECTIONS_MAX];
    local real drive[SECTIONS_MAX];
    local real level[SECTIONS_MAX];

    function new(longint unsigned seed, real density_1hz, real fs, real f_low);
      real ratio, variance, corner;
      source = new(seed);
      ratio = $sqrt(10.0);
      // equal-variance Lorentzians spaced by ratio sum to variance / (f ln ratio)
      variance = density_1hz * density_1hz * $ln(ratio);
      sections = 0;
      corner = f_low;
      while (corner < fs / 2.0 && sections < SECTIONS_MAX) begin
        pole[sections] = $exp(-6.283185307179586 * corner / fs);
        drive[sections] = $sqrt(variance * (1.0 - pole[sections] * pole[sections]));
        level[sections] = $sqrt(variance) * source.normal();
        sections++;
        corner = corner * ratio;
      end
    endfunction

    function real next();
      real sum = 0.0;
      for (int k = 0; k < sections; k++) begin
        level[k] = pole[k] * level[k] + drive[k] * source.normal();
        sum += level[k];
      end
      return sum;
    endfunction
  endclass

endpackage
