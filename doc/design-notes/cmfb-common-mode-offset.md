# Output common-mode offset of the SC CMFB

The switched-capacitor CMFB settles where the output common mode minus vcm equals vcmc minus vbn. Any imbalance between the folding sinks (gated by vcmc) and the PMOS currents therefore appears one for one at the outputs, together with the charge that the CMFB switches inject each frame divided by the refresh capacitance.

`ota1_startup` at ff_hot printed 20.9 mV in slow mode against the 20 mV limit, and 17.5 mV in fast mode. The common mode had converged by then, so this was a steady-state offset, not slow start-up. A DC run of the leaves with an ideal CM loop, made after attempt 2 below, showed vcmc 7.0 mV above vbn at tt and 9.5 mV at ff_hot. The vbp branch carried 1.11 µA instead of 1 µA, because its NMOS mirror ran at V_DS ≈ 0.7 to 1 V while the reference and the OTA sinks sat at 0.18 V. In weak inversion DIBL turns that difference into an 11 to 14 % current error on the whole PMOS side. A transient at tt split the remaining 5.5 mV of common-mode error off as switch charge.

Three changes were tried in turn, each on `ota1_startup` at ff_hot in slow mode:

| attempt | change | cm_error_mv |
|---|---|---|
| 1 | refresh caps 25 fF to 50 fF | 18.2 |
| 2 | reference diode and vbp diode cascoded, so both references see the OTA's V_DS | 19.8 |
| 3 | vbp-branch NMOS cascoded by an LVT device gated from vbn | 10.4 |

Attempt 2 alone made things worse: it matched the reference to the sinks but left the vbp branch's own NMOS at a high V_DS. Attempt 3 holds that NMOS near 0.15 V without a bias loop through vbnc, so there is no zero-current state to start from. The ideal-loop DC run then gives vcmc within ±1.8 mV of vbn at all four corners. All three changes are kept.

The refresh caps were later raised to 100 fF, so that the common mode converges to a third of its error each frame and is within 20 mV by the end of the four warm-up frames after a start at either rail. With 50 fF, `ota1_startup` left up to 125 mV at that point (ff_hot, outputs starting at vss). The larger caps also halve the switch-charge part of the offset.
