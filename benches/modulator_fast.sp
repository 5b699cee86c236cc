thumod modulator, fast mode, +150 mV DC, then +450 mV, then -450 mV
* mean of codes 3 to 12 after reset and warm-up against +150 mV, in % of full scale, and the loop checks
* of those twelve conversions; then the input steps to +450 mV (about -2.5 dBFS) for six more conversions,
* whose loop checks exercise the quantizer's upper thresholds, and to -450 mV for four, which swing the
* codes from the top of the range to the bottom; also the common modes at the end of warm-up, and vcm
* against half the supply over every conversion
.param mode=0 vdiff=0.15 vstep=0.45 vstep2=-0.45 conversions=22 step_after=12 step2_after=18
.include modulator_dc.inc
.end
