thumod modulator, fast mode, +150 mV DC, twelve conversions from reset, for the comparison with the model
* the transistor half of model_agreement (benches/model_agreement.tcl), which runs this deck and the model
* and releases the reset at 2 us (t_release of modulator_stimulus.inc) instead of 6 us
.param mode=0 vdiff=0.15 vstep=0.15 vstep2=0.15 conversions=12 step_after=12 step2_after=13
.include modulator_dc.inc
.end
