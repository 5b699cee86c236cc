thumod modulator, slow mode, reset and warm-up
* the common modes of both OTAs at the end of warm-up, just before the first conversion, and vcm over
* warm-up and the first conversion; the slow-mode DC run itself (modulator_slow) is held at tt alone
.param mode=1 vdiff=0.15 vstep=0.15 vstep2=0.15 conversions=1 step_after=1 step2_after=2
.include modulator_dc.inc
.end
