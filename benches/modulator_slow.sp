thumod modulator, slow mode, +150 mV DC
* mean of codes 3 to 12 after reset and warm-up against the input, in % of full scale
* also the common modes at the end of warm-up, and each frame's code, U, X1 and X2 for the loop checks
.param mode=1 vdiff=0.15 vstep=0.15 vstep2=0.15 conversions=12 step_after=12 step2_after=13
.include modulator_dc.inc
.end
