thumod modulator, slow mode, +150 mV DC
* mean of codes 3 to 12 after reset and warm-up against the input, in % of full scale
* also the common modes at the end of warm-up, and each frame's code, U, X1 and X2 for the loop checks
.param mode=1
.include modulator_dc.inc
.end
