* quantizer core: bootstrapped input switches, passive adder array and comparator
* supplies: vdd_boot the bootstrapped switches, vdd_sw the adder switches' n-wells, vdd_comp the
* comparator, each on its own pin so that a bench can read each block's current

.subckt quantizer_core vdd_boot vdd_sw vdd_comp vss inp inn csp csn x1p x1n x2p x2n vcm vrefp vrefn
+ phi1 phi1_b phi1e phi1e_b hold hold_b strobe strobe_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1
+ dn1_b dn0 dn0_b mid2 mid2_b mid1 mid1_b mid0 mid0_b q qb

* input onto Cs and the adder's U sub-array, one switch a side
xbootp vdd_boot vss inp csp up_p phi1 phi1_b bootstrap_switch
xbootn vdd_boot vss inn csn up_n phi1 phi1_b bootstrap_switch

* adder: each side samples its own signals, so topp - topn falls as Y rises
xadder vdd_sw vss topp topn up_p up_n x1p x1n x2p x2n vcm vrefp vrefn phi1 phi1_b phi1e phi1e_b hold
+ hold_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1 mid1_b mid0
+ mid0_b adder_array

* comparator reads the top plates crossed: q is high when Y is above the threshold
xcomp vdd_comp vss topn topp strobe q qb comparator
.ends quantizer_core
