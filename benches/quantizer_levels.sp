quantizer core levels
* codes of the whole quantizer core for DC levels of U, X1 and X2 across the range, against floor(Y / LSB) + 8
* and the worst threshold error, from the comparator input before each strobe; LSB is 80 mV at 1.8 V;
* also where each of the 15 thresholds lies (every one is tested by at least one case)
.param mode=0 start_rail=0
.options num_threads=1
.include ../spice/quantizer_core.sp
.param half={mode ? 250n : 62.5n} frame={16 * half} t0=4u nwarm=3
.param vcm={vdd / 2} lsb={0.08 * vdd / 1.8} ncase=17
.csparam half={half} frame={frame} tcase={t0 + nwarm * frame} lsb={lsb} ncase={ncase} vmax={vdd}

* supply ramp
vdd vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0

* references, in the mode's conversion state (no integrator reset here)
vslow slow 0 {mode * vdd}
xladder vdd vss vcm vcmi vrefp vrefn slow vdd ref_ladder

* input through 1 kOhm a side
vinp sinp 0 pwl(
+ 0 {vcm + 0.1 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half} {vcm + 0.1 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half + 100p} {vcm - 0.1 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half} {vcm - 0.1 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half + 100p} {vcm + 3 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half} {vcm + 3 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half + 100p} {vcm + 2 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half} {vcm + 2 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half + 100p} {vcm - 6.5 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half} {vcm - 6.5 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half + 100p} {vcm - 7.5 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half} {vcm - 7.5 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half + 100p} {vcm + 7.5 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half} {vcm + 7.5 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half + 100p} {vcm + 6 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half} {vcm + 6 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half + 100p} {vcm + 6.5 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half} {vcm + 6.5 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half + 100p} {vcm - 1 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half} {vcm - 1 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half + 100p} {vcm - 2 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half} {vcm - 2 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half + 100p} {vcm + 1.5 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half} {vcm + 1.5 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half + 100p} {vcm - 4 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half} {vcm - 4 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half + 100p} {vcm + 2.5 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half} {vcm + 2.5 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half + 100p} {vcm - 3 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half} {vcm - 3 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half + 100p} {vcm + 4.5 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half} {vcm + 4.5 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half + 100p} {vcm + 3 * lsb / 2})
vinn sinn 0 pwl(
+ 0 {vcm - 0.1 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half} {vcm - 0.1 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half + 100p} {vcm + 0.1 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half} {vcm + 0.1 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half + 100p} {vcm - 3 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half} {vcm - 3 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half + 100p} {vcm - 2 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half} {vcm - 2 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half + 100p} {vcm + 6.5 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half} {vcm + 6.5 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half + 100p} {vcm + 7.5 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half} {vcm + 7.5 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half + 100p} {vcm - 7.5 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half} {vcm - 7.5 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half + 100p} {vcm - 6 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half} {vcm - 6 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half + 100p} {vcm - 6.5 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half} {vcm - 6.5 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half + 100p} {vcm + 1 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half} {vcm + 1 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half + 100p} {vcm + 2 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half} {vcm + 2 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half + 100p} {vcm - 1.5 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half} {vcm - 1.5 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half + 100p} {vcm + 4 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half} {vcm + 4 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half + 100p} {vcm - 2.5 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half} {vcm - 2.5 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half + 100p} {vcm + 3 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half} {vcm + 3 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half + 100p} {vcm - 4.5 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half} {vcm - 4.5 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half + 100p} {vcm - 3 * lsb / 2})
rinp sinp inp 1k
rinn sinn inn 1k

* integrator outputs through an OTA's output resistance
vx1p sx1p 0 pwl(
+ 0 {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half} {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half + 100p} {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half} {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half + 100p} {vcm + 0.45 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half} {vcm + 0.45 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half + 100p} {vcm + 1 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half} {vcm + 1 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half + 100p} {vcm - 0.2 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half} {vcm - 0.2 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half + 100p} {vcm - 0.5 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half} {vcm - 0.5 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half + 100p} {vcm + 0.5 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half} {vcm + 0.5 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half + 100p} {vcm + 0.25 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half} {vcm + 0.25 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half + 100p} {vcm + 0.2 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half} {vcm + 0.2 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half + 100p} {vcm - 0.75 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half} {vcm - 0.75 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half + 100p} {vcm + 0.2 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half} {vcm + 0.2 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half + 100p} {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half} {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half + 100p} {vcm - 0.8 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half} {vcm - 0.8 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half + 100p} {vcm - 0.6 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half} {vcm - 0.6 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half + 100p} {vcm + 0.3 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half} {vcm + 0.3 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half + 100p} {vcm + 0.6 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half} {vcm + 0.6 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half + 100p} {vcm + 0.2 * lsb / 2})
vx1n sx1n 0 pwl(
+ 0 {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half} {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half + 100p} {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half} {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half + 100p} {vcm - 0.45 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half} {vcm - 0.45 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half + 100p} {vcm - 1 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half} {vcm - 1 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half + 100p} {vcm + 0.2 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half} {vcm + 0.2 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half + 100p} {vcm + 0.5 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half} {vcm + 0.5 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half + 100p} {vcm - 0.5 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half} {vcm - 0.5 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half + 100p} {vcm - 0.25 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half} {vcm - 0.25 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half + 100p} {vcm - 0.2 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half} {vcm - 0.2 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half + 100p} {vcm + 0.75 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half} {vcm + 0.75 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half + 100p} {vcm - 0.2 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half} {vcm - 0.2 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half + 100p} {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half} {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half + 100p} {vcm + 0.8 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half} {vcm + 0.8 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half + 100p} {vcm + 0.6 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half} {vcm + 0.6 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half + 100p} {vcm - 0.3 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half} {vcm - 0.3 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half + 100p} {vcm - 0.6 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half} {vcm - 0.6 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half + 100p} {vcm - 0.2 * lsb / 2})
vx2p sx2p 0 pwl(
+ 0 {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half} {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half + 100p} {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half} {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half + 100p} {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half} {vcm + 0 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half + 100p} {vcm + 0.1 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half} {vcm + 0.1 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half + 100p} {vcm - 0.4 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half} {vcm - 0.4 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half + 100p} {vcm - 0.1 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half} {vcm - 0.1 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half + 100p} {vcm + 0.4 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half} {vcm + 0.4 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half + 100p} {vcm + 0.4 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half} {vcm + 0.4 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half + 100p} {vcm + 0.2 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half} {vcm + 0.2 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half + 100p} {vcm + 0.4 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half} {vcm + 0.4 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half + 100p} {vcm - 0.3 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half} {vcm - 0.3 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half + 100p} {vcm - 0.4 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half} {vcm - 0.4 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half + 100p} {vcm + 0.5 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half} {vcm + 0.5 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half + 100p} {vcm + 0.5 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half} {vcm + 0.5 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half + 100p} {vcm + 0.1 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half} {vcm + 0.1 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half + 100p} {vcm - 0.3 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half} {vcm - 0.3 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half + 100p} {vcm + 0.1 * lsb / 2})
vx2n sx2n 0 pwl(
+ 0 {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half} {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 1) * frame - 2 * half + 100p} {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half} {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 2) * frame - 2 * half + 100p} {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half} {vcm - 0 * lsb / 2}
+ {t0 + (nwarm + 3) * frame - 2 * half + 100p} {vcm - 0.1 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half} {vcm - 0.1 * lsb / 2}
+ {t0 + (nwarm + 4) * frame - 2 * half + 100p} {vcm + 0.4 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half} {vcm + 0.4 * lsb / 2}
+ {t0 + (nwarm + 5) * frame - 2 * half + 100p} {vcm + 0.1 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half} {vcm + 0.1 * lsb / 2}
+ {t0 + (nwarm + 6) * frame - 2 * half + 100p} {vcm - 0.4 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half} {vcm - 0.4 * lsb / 2}
+ {t0 + (nwarm + 7) * frame - 2 * half + 100p} {vcm - 0.4 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half} {vcm - 0.4 * lsb / 2}
+ {t0 + (nwarm + 8) * frame - 2 * half + 100p} {vcm - 0.2 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half} {vcm - 0.2 * lsb / 2}
+ {t0 + (nwarm + 9) * frame - 2 * half + 100p} {vcm - 0.4 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half} {vcm - 0.4 * lsb / 2}
+ {t0 + (nwarm + 10) * frame - 2 * half + 100p} {vcm + 0.3 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half} {vcm + 0.3 * lsb / 2}
+ {t0 + (nwarm + 11) * frame - 2 * half + 100p} {vcm + 0.4 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half} {vcm + 0.4 * lsb / 2}
+ {t0 + (nwarm + 12) * frame - 2 * half + 100p} {vcm - 0.5 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half} {vcm - 0.5 * lsb / 2}
+ {t0 + (nwarm + 13) * frame - 2 * half + 100p} {vcm - 0.5 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half} {vcm - 0.5 * lsb / 2}
+ {t0 + (nwarm + 14) * frame - 2 * half + 100p} {vcm - 0.1 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half} {vcm - 0.1 * lsb / 2}
+ {t0 + (nwarm + 15) * frame - 2 * half + 100p} {vcm + 0.3 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half} {vcm + 0.3 * lsb / 2}
+ {t0 + (nwarm + 16) * frame - 2 * half + 100p} {vcm - 0.1 * lsb / 2})
rx1p sx1p x1p 10k
rx1n sx1n x1n 10k
rx2p sx2p x2p 10k
rx2n sx2n x2n 10k

* first integrator's Cs: bottom plate on csp and csn, right plate at vcmi, left plate to vcm in phi2d
xcsp csp vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xcsn csn vcmi sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
ccsp csp 0 30f
ccsn csn 0 30f
scsp csp vcm phi2d 0 swcs
scsn csn vcm phi2d 0 swcs
.model swcs sw(vt={vdd / 2} vh=0.1 ron=5k roff=1g)

* frame from t0, three warm-up frames first, logic edges of 100 ps
vphi1 phi1 0 pulse(0 {vdd} {t0 + half} 100p 100p {3 * half - 100p} {frame})
vphi1e phi1e 0 pulse(0 {vdd} {t0 + half} 100p 100p {2 * half - 100p} {frame})
vhold hold 0 pulse(0 {vdd} {t0 + 5 * half} 100p 100p {8 * half - 100p} {frame})
vphi2d phi2d 0 pulse(0 {vdd} {t0 + 14 * half} 100p 100p {2 * half - 200p} {frame})
vstrobe strobe 0 pwl(0 0 {6 * half} 0 {6 * half + 100p} {vdd} {7 * half} {vdd} {7 * half + 100p} 0
+ {8 * half} 0 {8 * half + 100p} {vdd} {9 * half} {vdd} {9 * half + 100p} 0
+ {10 * half} 0 {10 * half + 100p} {vdd} {11 * half} {vdd} {11 * half + 100p} 0
+ {12 * half} 0 {12 * half + 100p} {vdd} {13 * half} {vdd} {13 * half + 100p} 0 {frame} 0) r=0 td={t0}
bphi1 phi1_b 0 v={vdd} - v(phi1)
bphi1e phi1e_b 0 v={vdd} - v(phi1e)
bhold hold_b 0 v={vdd} - v(hold)
bstrobe strobe_b 0 v={vdd} - v(strobe)

* SAR register: decisions taken on the strobe's falling edges e7, e9, e11, e13, cleared at e0
vtake2 take2 0 pulse(0 {vdd} {t0 + 7 * half} 100p 100p 10n {frame})
vtake1 take1 0 pulse(0 {vdd} {t0 + 9 * half} 100p 100p 10n {frame})
vtake0 take0 0 pulse(0 {vdd} {t0 + 11 * half} 100p 100p 10n {frame})
vtakel takel 0 pulse(0 {vdd} {t0 + 13 * half} 100p 100p 10n {frame})
vclear clear 0 pulse(0 {vdd} {t0 + frame - 5n} 100p 100p 5n {frame})
aadc [q take2 take1 take0 takel clear hold vdd vss] [qd t2 t1 t0d tl clr holdd one zero] tologic
.model tologic adc_bridge(in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p)
ad2 qd t2 zero clr d2 d2b dff
av2 one t2 zero clr v2 v2b dff
ad1 qd t1 zero clr d1 d1b dff
av1 one t1 zero clr v1 v1b dff
ad0 qd t0d zero clr d0 d0b dff
av0 one t0d zero clr v0 v0b dff
adl qd tl zero clr dl dlb dff
.model dff d_dff(clk_delay=100p set_delay=100p reset_delay=100p rise_delay=100p fall_delay=100p)
aup2 [d2 v2] u2d and2
adn2 [d2b v2] n2d and2
amid2 [holdd v2b] m2d and2
aup1 [d1 v1] u1d and2
adn1 [d1b v1] n1d and2
amid1 [holdd v1b] m1d and2
aup0 [d0 v0] u0d and2
adn0 [d0b v0] n0d and2
amid0 [holdd v0b] m0d and2
.model and2 d_and(rise_delay=100p fall_delay=100p)
adac [u2d n2d m2d u1d n1d m1d u0d n0d m0d d2 d1 d0 dl] [up2 dn2 mid2 up1 dn1 mid1 up0 dn0 mid0 bit3 bit2 bit1 bit0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
bup2 up2_b 0 v={vdd} - v(up2)
bdn2 dn2_b 0 v={vdd} - v(dn2)
bmid2 mid2_b 0 v={vdd} - v(mid2)
bup1 up1_b 0 v={vdd} - v(up1)
bdn1 dn1_b 0 v={vdd} - v(dn1)
bmid1 mid1_b 0 v={vdd} - v(mid1)
bup0 up0_b 0 v={vdd} - v(up0)
bdn0 dn0_b 0 v={vdd} - v(dn0)
bmid0 mid0_b 0 v={vdd} - v(mid0)

xdut vdd vdd vdd vss inp inn csp csn x1p x1n x2p x2n vcm vrefp vrefn phi1 phi1_b phi1e phi1e_b hold hold_b
+ strobe strobe_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1
+ mid1_b mid0 mid0_b q qb quantizer_core

* comparator output into one logic input
cq q 0 5f
cqb qb 0 5f

.save v(bit3) v(bit2) v(bit1) v(bit0) v(xdut.topp) v(xdut.topn) v(sinp) v(sinn) v(sx1p) v(sx1n) v(sx2p) v(sx2n)
.tran 0.5n {t0 + (nwarm + ncase) * frame} 0 2n

.control
run
let ud = v(sinp) - v(sinn)
let x1d = v(sx1p) - v(sx1n)
let x2d = v(sx2p) - v(sx2n)
let topd = v(xdut.topn) - v(xdut.topp)

* Y of each case, the code after e13, the comparator input 1 ns before each strobe
let y = vector(ncase)
let code = vector(ncase)
let vd = vector(4 * ncase)
let k = 0
while k < ncase
  let ts = tcase + k * frame + 2 * half
  meas tran u find ud at=$&ts
  meas tran x1 find x1d at=$&ts
  meas tran x2 find x2d at=$&ts
  let y[k] = (u + 2 * x1 + x2) / lsb
  let tc = tcase + k * frame + 14 * half
  meas tran b3 find v(bit3) at=$&tc
  meas tran b2 find v(bit2) at=$&tc
  meas tran b1 find v(bit1) at=$&tc
  meas tran b0 find v(bit0) at=$&tc
  let code[k] = 8 * (b3 gt vmax / 2) + 4 * (b2 gt vmax / 2) + 2 * (b1 gt vmax / 2) + (b0 gt vmax / 2)
  let j = 0
  while j < 4
    let tv = tcase + k * frame + (6 + 2 * j) * half - 1n
    meas tran vdj find topd at=$&tv
    let vd[4 * k + j] = vdj
    let j = j + 1
  end
  let k = k + 1
end

* codes against the ideal, leaving out cases within 5 mV of a threshold
let code_errors = 0
let k = 0
while k < ncase
  let ideal = floor(y[k]) + 8
  if ideal < 0
    let ideal = 0
  end
  if ideal > 15
    let ideal = 15
  end
  let near = abs(y[k] - floor(y[k] + 0.5)) * lsb lt 0.005
  let inside = abs(y[k]) lt 7.5
  let y_k = y[k]
  let code_k = code[k]
  echo "case $&k y_lsb $&y_k code $&code_k ideal $&ideal"
  if (code[k] ne ideal) and ((near eq 0) or (inside eq 0))
    let code_errors = code_errors + 1
  end
  let k = k + 1
end

* gain at the first strobe (threshold 0) by least squares, then each tested threshold
let vd0 = vector(ncase)
let k = 0
while k < ncase
  let vd0[k] = vd[4 * k]
  let k = k + 1
end
let ym = mean(y)
let vm = mean(vd0)
let gain = mean((y - ym) * (vd0 - vm)) / mean((y - ym) * (y - ym))
let threshold_error_lsb = 0
* where each tested threshold lies, in LSB of Y (ideal -7 to 7), the mean over the cases that test it
let th_sum = vector(15) * 0
let th_count = vector(15) * 0
let k = 0
while k < ncase
  let c = code[k]
  let s2 = 2 * floor(c / 8) - 1
  let s1 = 2 * (floor(c / 4) - 2 * floor(c / 8)) - 1
  let s0 = 2 * (floor(c / 2) - 2 * floor(c / 4)) - 1
  let t = vector(4)
  let t[1] = 4 * s2
  let t[2] = 4 * s2 + 2 * s1
  let t[3] = 4 * s2 + 2 * s1 + s0
  let j = 0
  while j < 4
    let err = abs(y[k] - vd[4 * k + j] / gain - t[j])
    if err > threshold_error_lsb
      let threshold_error_lsb = err
    end
    let ti = t[j] + 7
    let th_sum[ti] = th_sum[ti] + y[k] - vd[4 * k + j] / gain
    let th_count[ti] = th_count[ti] + 1
    let j = j + 1
  end
  let k = k + 1
end
let gain_mv_per_lsb = 1000 * gain
echo "code_errors = $&code_errors"
echo "threshold_error_lsb = $&threshold_error_lsb"
echo "gain_mv_per_lsb = $&gain_mv_per_lsb"
let ti = 0
foreach name m7 m6 m5 m4 m3 m2 m1 0 p1 p2 p3 p4 p5 p6 p7
  if th_count[ti] > 0
    let th = th_sum[ti] / th_count[ti]
    echo "threshold_lsb_$name = $&th"
  end
  let ti = ti + 1
end
.endc
.end
