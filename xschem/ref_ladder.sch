v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=vcm}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=vcmi}
C {devices/opin.sym} -400 -320 0 0 {name=p5 lab=vrefp}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=vrefn}
T {90 units of 3.5 kOhm, 5.7 uA at tt: vcmi at 28, vrefn at 41, vcm at 45, vrefp at 49. 79 kOhm at the vcm tap holds its DC shift under the switch charge of the plates on vcm within a few mV (vcm_ripple)} -400 -200 0 0 0.2 0.2 {}
T {Each level has its decoupling split between vdd and vss in the ladder's own ratio, so it follows vdd from power-up.} -400 -180 0 0 0.2 0.2 {}
T {ladder units, res_high_po 1.4 x 13 um: a quarter of the first ladder's resistance, 10 uW} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 0 0 0 {name=R2 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l4 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 120 30 0 0 {name=l5 sig_type=std_logic lab=r1}
C {devices/lab_pin.sym} 100 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=R3 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 240 30 0 0 {name=l8 sig_type=std_logic lab=r2}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 0 0 0 {name=R4 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l10 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 360 30 0 0 {name=l11 sig_type=std_logic lab=r3}
C {devices/lab_pin.sym} 340 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 0 0 0 {name=R5 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l13 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 480 30 0 0 {name=l14 sig_type=std_logic lab=r4}
C {devices/lab_pin.sym} 460 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R6 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l16 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 600 30 0 0 {name=l17 sig_type=std_logic lab=r5}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 0 0 0 {name=R7 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l19 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 720 30 0 0 {name=l20 sig_type=std_logic lab=r6}
C {devices/lab_pin.sym} 700 0 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 0 0 0 {name=R8 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l22 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 840 30 0 0 {name=l23 sig_type=std_logic lab=r7}
C {devices/lab_pin.sym} 820 0 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 0 0 0 {name=R9 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 -30 0 0 {name=l25 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 960 30 0 0 {name=l26 sig_type=std_logic lab=r8}
C {devices/lab_pin.sym} 940 0 0 0 {name=l27 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 0 0 0 {name=R10 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 -30 0 0 {name=l28 sig_type=std_logic lab=r10}
C {devices/lab_pin.sym} 1080 30 0 0 {name=l29 sig_type=std_logic lab=r9}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R11 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l31 sig_type=std_logic lab=r11}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l32 sig_type=std_logic lab=r10}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 0 0 0 {name=R12 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 -30 0 0 {name=l34 sig_type=std_logic lab=r12}
C {devices/lab_pin.sym} 1320 30 0 0 {name=l35 sig_type=std_logic lab=r11}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 0 0 0 {name=R13 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 -30 0 0 {name=l37 sig_type=std_logic lab=r13}
C {devices/lab_pin.sym} 1440 30 0 0 {name=l38 sig_type=std_logic lab=r12}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l39 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 0 0 0 {name=R14 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 -30 0 0 {name=l40 sig_type=std_logic lab=r14}
C {devices/lab_pin.sym} 1560 30 0 0 {name=l41 sig_type=std_logic lab=r13}
C {devices/lab_pin.sym} 1540 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 0 0 0 {name=R15 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 -30 0 0 {name=l43 sig_type=std_logic lab=r15}
C {devices/lab_pin.sym} 1680 30 0 0 {name=l44 sig_type=std_logic lab=r14}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l45 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 140 0 0 {name=R16 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 110 0 0 {name=l46 sig_type=std_logic lab=r16}
C {devices/lab_pin.sym} 0 170 0 0 {name=l47 sig_type=std_logic lab=r15}
C {devices/lab_pin.sym} -20 140 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 140 0 0 {name=R17 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 110 0 0 {name=l49 sig_type=std_logic lab=r17}
C {devices/lab_pin.sym} 120 170 0 0 {name=l50 sig_type=std_logic lab=r16}
C {devices/lab_pin.sym} 100 140 0 0 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 140 0 0 {name=R18 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 110 0 0 {name=l52 sig_type=std_logic lab=r18}
C {devices/lab_pin.sym} 240 170 0 0 {name=l53 sig_type=std_logic lab=r17}
C {devices/lab_pin.sym} 220 140 0 0 {name=l54 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 140 0 0 {name=R19 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 110 0 0 {name=l55 sig_type=std_logic lab=r19}
C {devices/lab_pin.sym} 360 170 0 0 {name=l56 sig_type=std_logic lab=r18}
C {devices/lab_pin.sym} 340 140 0 0 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 140 0 0 {name=R20 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 110 0 0 {name=l58 sig_type=std_logic lab=r20}
C {devices/lab_pin.sym} 480 170 0 0 {name=l59 sig_type=std_logic lab=r19}
C {devices/lab_pin.sym} 460 140 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 140 0 0 {name=R21 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 110 0 0 {name=l61 sig_type=std_logic lab=r21}
C {devices/lab_pin.sym} 600 170 0 0 {name=l62 sig_type=std_logic lab=r20}
C {devices/lab_pin.sym} 580 140 0 0 {name=l63 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 140 0 0 {name=R22 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 110 0 0 {name=l64 sig_type=std_logic lab=r22}
C {devices/lab_pin.sym} 720 170 0 0 {name=l65 sig_type=std_logic lab=r21}
C {devices/lab_pin.sym} 700 140 0 0 {name=l66 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 140 0 0 {name=R23 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 110 0 0 {name=l67 sig_type=std_logic lab=r23}
C {devices/lab_pin.sym} 840 170 0 0 {name=l68 sig_type=std_logic lab=r22}
C {devices/lab_pin.sym} 820 140 0 0 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 140 0 0 {name=R24 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 110 0 0 {name=l70 sig_type=std_logic lab=r24}
C {devices/lab_pin.sym} 960 170 0 0 {name=l71 sig_type=std_logic lab=r23}
C {devices/lab_pin.sym} 940 140 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 140 0 0 {name=R25 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 110 0 0 {name=l73 sig_type=std_logic lab=r25}
C {devices/lab_pin.sym} 1080 170 0 0 {name=l74 sig_type=std_logic lab=r24}
C {devices/lab_pin.sym} 1060 140 0 0 {name=l75 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 140 0 0 {name=R26 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 110 0 0 {name=l76 sig_type=std_logic lab=r26}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l77 sig_type=std_logic lab=r25}
C {devices/lab_pin.sym} 1180 140 0 0 {name=l78 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 140 0 0 {name=R27 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 110 0 0 {name=l79 sig_type=std_logic lab=r27}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l80 sig_type=std_logic lab=r26}
C {devices/lab_pin.sym} 1300 140 0 0 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 140 0 0 {name=R28 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 110 0 0 {name=l82 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l83 sig_type=std_logic lab=r27}
C {devices/lab_pin.sym} 1420 140 0 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 140 0 0 {name=R29 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 110 0 0 {name=l85 sig_type=std_logic lab=r29}
C {devices/lab_pin.sym} 1560 170 0 0 {name=l86 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1540 140 0 0 {name=l87 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 140 0 0 {name=R30 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 110 0 0 {name=l88 sig_type=std_logic lab=r30}
C {devices/lab_pin.sym} 1680 170 0 0 {name=l89 sig_type=std_logic lab=r29}
C {devices/lab_pin.sym} 1660 140 0 0 {name=l90 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 280 0 0 {name=R31 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 250 0 0 {name=l91 sig_type=std_logic lab=r31}
C {devices/lab_pin.sym} 0 310 0 0 {name=l92 sig_type=std_logic lab=r30}
C {devices/lab_pin.sym} -20 280 0 0 {name=l93 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 280 0 0 {name=R32 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 250 0 0 {name=l94 sig_type=std_logic lab=r32}
C {devices/lab_pin.sym} 120 310 0 0 {name=l95 sig_type=std_logic lab=r31}
C {devices/lab_pin.sym} 100 280 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 280 0 0 {name=R33 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 250 0 0 {name=l97 sig_type=std_logic lab=r33}
C {devices/lab_pin.sym} 240 310 0 0 {name=l98 sig_type=std_logic lab=r32}
C {devices/lab_pin.sym} 220 280 0 0 {name=l99 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 280 0 0 {name=R34 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 250 0 0 {name=l100 sig_type=std_logic lab=r34}
C {devices/lab_pin.sym} 360 310 0 0 {name=l101 sig_type=std_logic lab=r33}
C {devices/lab_pin.sym} 340 280 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 280 0 0 {name=R35 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 250 0 0 {name=l103 sig_type=std_logic lab=r35}
C {devices/lab_pin.sym} 480 310 0 0 {name=l104 sig_type=std_logic lab=r34}
C {devices/lab_pin.sym} 460 280 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 280 0 0 {name=R36 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 250 0 0 {name=l106 sig_type=std_logic lab=r36}
C {devices/lab_pin.sym} 600 310 0 0 {name=l107 sig_type=std_logic lab=r35}
C {devices/lab_pin.sym} 580 280 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 280 0 0 {name=R37 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 250 0 0 {name=l109 sig_type=std_logic lab=r37}
C {devices/lab_pin.sym} 720 310 0 0 {name=l110 sig_type=std_logic lab=r36}
C {devices/lab_pin.sym} 700 280 0 0 {name=l111 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 280 0 0 {name=R38 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 250 0 0 {name=l112 sig_type=std_logic lab=r38}
C {devices/lab_pin.sym} 840 310 0 0 {name=l113 sig_type=std_logic lab=r37}
C {devices/lab_pin.sym} 820 280 0 0 {name=l114 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 280 0 0 {name=R39 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 250 0 0 {name=l115 sig_type=std_logic lab=r39}
C {devices/lab_pin.sym} 960 310 0 0 {name=l116 sig_type=std_logic lab=r38}
C {devices/lab_pin.sym} 940 280 0 0 {name=l117 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 280 0 0 {name=R40 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 250 0 0 {name=l118 sig_type=std_logic lab=r40}
C {devices/lab_pin.sym} 1080 310 0 0 {name=l119 sig_type=std_logic lab=r39}
C {devices/lab_pin.sym} 1060 280 0 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 280 0 0 {name=R41 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 250 0 0 {name=l121 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1200 310 0 0 {name=l122 sig_type=std_logic lab=r40}
C {devices/lab_pin.sym} 1180 280 0 0 {name=l123 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 280 0 0 {name=R42 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 250 0 0 {name=l124 sig_type=std_logic lab=r42}
C {devices/lab_pin.sym} 1320 310 0 0 {name=l125 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l126 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 280 0 0 {name=R43 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 250 0 0 {name=l127 sig_type=std_logic lab=r43}
C {devices/lab_pin.sym} 1440 310 0 0 {name=l128 sig_type=std_logic lab=r42}
C {devices/lab_pin.sym} 1420 280 0 0 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 280 0 0 {name=R44 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 250 0 0 {name=l130 sig_type=std_logic lab=r44}
C {devices/lab_pin.sym} 1560 310 0 0 {name=l131 sig_type=std_logic lab=r43}
C {devices/lab_pin.sym} 1540 280 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 280 0 0 {name=R45 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 250 0 0 {name=l133 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1680 310 0 0 {name=l134 sig_type=std_logic lab=r44}
C {devices/lab_pin.sym} 1660 280 0 0 {name=l135 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 420 0 0 {name=R46 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 390 0 0 {name=l136 sig_type=std_logic lab=r46}
C {devices/lab_pin.sym} 0 450 0 0 {name=l137 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} -20 420 0 0 {name=l138 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 420 0 0 {name=R47 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 390 0 0 {name=l139 sig_type=std_logic lab=r47}
C {devices/lab_pin.sym} 120 450 0 0 {name=l140 sig_type=std_logic lab=r46}
C {devices/lab_pin.sym} 100 420 0 0 {name=l141 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 420 0 0 {name=R48 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 390 0 0 {name=l142 sig_type=std_logic lab=r48}
C {devices/lab_pin.sym} 240 450 0 0 {name=l143 sig_type=std_logic lab=r47}
C {devices/lab_pin.sym} 220 420 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 420 0 0 {name=R49 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 390 0 0 {name=l145 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 360 450 0 0 {name=l146 sig_type=std_logic lab=r48}
C {devices/lab_pin.sym} 340 420 0 0 {name=l147 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 420 0 0 {name=R50 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 390 0 0 {name=l148 sig_type=std_logic lab=r50}
C {devices/lab_pin.sym} 480 450 0 0 {name=l149 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 460 420 0 0 {name=l150 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 420 0 0 {name=R51 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 390 0 0 {name=l151 sig_type=std_logic lab=r51}
C {devices/lab_pin.sym} 600 450 0 0 {name=l152 sig_type=std_logic lab=r50}
C {devices/lab_pin.sym} 580 420 0 0 {name=l153 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 420 0 0 {name=R52 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 390 0 0 {name=l154 sig_type=std_logic lab=r52}
C {devices/lab_pin.sym} 720 450 0 0 {name=l155 sig_type=std_logic lab=r51}
C {devices/lab_pin.sym} 700 420 0 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 420 0 0 {name=R53 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 390 0 0 {name=l157 sig_type=std_logic lab=r53}
C {devices/lab_pin.sym} 840 450 0 0 {name=l158 sig_type=std_logic lab=r52}
C {devices/lab_pin.sym} 820 420 0 0 {name=l159 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 420 0 0 {name=R54 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 390 0 0 {name=l160 sig_type=std_logic lab=r54}
C {devices/lab_pin.sym} 960 450 0 0 {name=l161 sig_type=std_logic lab=r53}
C {devices/lab_pin.sym} 940 420 0 0 {name=l162 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 420 0 0 {name=R55 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 390 0 0 {name=l163 sig_type=std_logic lab=r55}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l164 sig_type=std_logic lab=r54}
C {devices/lab_pin.sym} 1060 420 0 0 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 420 0 0 {name=R56 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 390 0 0 {name=l166 sig_type=std_logic lab=r56}
C {devices/lab_pin.sym} 1200 450 0 0 {name=l167 sig_type=std_logic lab=r55}
C {devices/lab_pin.sym} 1180 420 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 420 0 0 {name=R57 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 390 0 0 {name=l169 sig_type=std_logic lab=r57}
C {devices/lab_pin.sym} 1320 450 0 0 {name=l170 sig_type=std_logic lab=r56}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l171 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 420 0 0 {name=R58 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 390 0 0 {name=l172 sig_type=std_logic lab=r58}
C {devices/lab_pin.sym} 1440 450 0 0 {name=l173 sig_type=std_logic lab=r57}
C {devices/lab_pin.sym} 1420 420 0 0 {name=l174 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 420 0 0 {name=R59 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 390 0 0 {name=l175 sig_type=std_logic lab=r59}
C {devices/lab_pin.sym} 1560 450 0 0 {name=l176 sig_type=std_logic lab=r58}
C {devices/lab_pin.sym} 1540 420 0 0 {name=l177 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 420 0 0 {name=R60 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 390 0 0 {name=l178 sig_type=std_logic lab=r60}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l179 sig_type=std_logic lab=r59}
C {devices/lab_pin.sym} 1660 420 0 0 {name=l180 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 560 0 0 {name=R61 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 530 0 0 {name=l181 sig_type=std_logic lab=r61}
C {devices/lab_pin.sym} 0 590 0 0 {name=l182 sig_type=std_logic lab=r60}
C {devices/lab_pin.sym} -20 560 0 0 {name=l183 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 560 0 0 {name=R62 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 530 0 0 {name=l184 sig_type=std_logic lab=r62}
C {devices/lab_pin.sym} 120 590 0 0 {name=l185 sig_type=std_logic lab=r61}
C {devices/lab_pin.sym} 100 560 0 0 {name=l186 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 560 0 0 {name=R63 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 530 0 0 {name=l187 sig_type=std_logic lab=r63}
C {devices/lab_pin.sym} 240 590 0 0 {name=l188 sig_type=std_logic lab=r62}
C {devices/lab_pin.sym} 220 560 0 0 {name=l189 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 560 0 0 {name=R64 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 530 0 0 {name=l190 sig_type=std_logic lab=r64}
C {devices/lab_pin.sym} 360 590 0 0 {name=l191 sig_type=std_logic lab=r63}
C {devices/lab_pin.sym} 340 560 0 0 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 560 0 0 {name=R65 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 530 0 0 {name=l193 sig_type=std_logic lab=r65}
C {devices/lab_pin.sym} 480 590 0 0 {name=l194 sig_type=std_logic lab=r64}
C {devices/lab_pin.sym} 460 560 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 560 0 0 {name=R66 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 530 0 0 {name=l196 sig_type=std_logic lab=r66}
C {devices/lab_pin.sym} 600 590 0 0 {name=l197 sig_type=std_logic lab=r65}
C {devices/lab_pin.sym} 580 560 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 560 0 0 {name=R67 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 530 0 0 {name=l199 sig_type=std_logic lab=r67}
C {devices/lab_pin.sym} 720 590 0 0 {name=l200 sig_type=std_logic lab=r66}
C {devices/lab_pin.sym} 700 560 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 560 0 0 {name=R68 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 530 0 0 {name=l202 sig_type=std_logic lab=r68}
C {devices/lab_pin.sym} 840 590 0 0 {name=l203 sig_type=std_logic lab=r67}
C {devices/lab_pin.sym} 820 560 0 0 {name=l204 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 560 0 0 {name=R69 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 530 0 0 {name=l205 sig_type=std_logic lab=r69}
C {devices/lab_pin.sym} 960 590 0 0 {name=l206 sig_type=std_logic lab=r68}
C {devices/lab_pin.sym} 940 560 0 0 {name=l207 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 560 0 0 {name=R70 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 530 0 0 {name=l208 sig_type=std_logic lab=r70}
C {devices/lab_pin.sym} 1080 590 0 0 {name=l209 sig_type=std_logic lab=r69}
C {devices/lab_pin.sym} 1060 560 0 0 {name=l210 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 560 0 0 {name=R71 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l211 sig_type=std_logic lab=r71}
C {devices/lab_pin.sym} 1200 590 0 0 {name=l212 sig_type=std_logic lab=r70}
C {devices/lab_pin.sym} 1180 560 0 0 {name=l213 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 560 0 0 {name=R72 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 530 0 0 {name=l214 sig_type=std_logic lab=r72}
C {devices/lab_pin.sym} 1320 590 0 0 {name=l215 sig_type=std_logic lab=r71}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 560 0 0 {name=R73 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 530 0 0 {name=l217 sig_type=std_logic lab=r73}
C {devices/lab_pin.sym} 1440 590 0 0 {name=l218 sig_type=std_logic lab=r72}
C {devices/lab_pin.sym} 1420 560 0 0 {name=l219 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 560 0 0 {name=R74 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 530 0 0 {name=l220 sig_type=std_logic lab=r74}
C {devices/lab_pin.sym} 1560 590 0 0 {name=l221 sig_type=std_logic lab=r73}
C {devices/lab_pin.sym} 1540 560 0 0 {name=l222 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 560 0 0 {name=R75 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 530 0 0 {name=l223 sig_type=std_logic lab=r75}
C {devices/lab_pin.sym} 1680 590 0 0 {name=l224 sig_type=std_logic lab=r74}
C {devices/lab_pin.sym} 1660 560 0 0 {name=l225 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 700 0 0 {name=R76 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l226 sig_type=std_logic lab=r76}
C {devices/lab_pin.sym} 0 730 0 0 {name=l227 sig_type=std_logic lab=r75}
C {devices/lab_pin.sym} -20 700 0 0 {name=l228 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 120 700 0 0 {name=R77 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 120 670 0 0 {name=l229 sig_type=std_logic lab=r77}
C {devices/lab_pin.sym} 120 730 0 0 {name=l230 sig_type=std_logic lab=r76}
C {devices/lab_pin.sym} 100 700 0 0 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 700 0 0 {name=R78 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 670 0 0 {name=l232 sig_type=std_logic lab=r78}
C {devices/lab_pin.sym} 240 730 0 0 {name=l233 sig_type=std_logic lab=r77}
C {devices/lab_pin.sym} 220 700 0 0 {name=l234 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 360 700 0 0 {name=R79 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 360 670 0 0 {name=l235 sig_type=std_logic lab=r79}
C {devices/lab_pin.sym} 360 730 0 0 {name=l236 sig_type=std_logic lab=r78}
C {devices/lab_pin.sym} 340 700 0 0 {name=l237 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 700 0 0 {name=R80 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 670 0 0 {name=l238 sig_type=std_logic lab=r80}
C {devices/lab_pin.sym} 480 730 0 0 {name=l239 sig_type=std_logic lab=r79}
C {devices/lab_pin.sym} 460 700 0 0 {name=l240 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=R81 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l241 sig_type=std_logic lab=r81}
C {devices/lab_pin.sym} 600 730 0 0 {name=l242 sig_type=std_logic lab=r80}
C {devices/lab_pin.sym} 580 700 0 0 {name=l243 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 720 700 0 0 {name=R82 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 720 670 0 0 {name=l244 sig_type=std_logic lab=r82}
C {devices/lab_pin.sym} 720 730 0 0 {name=l245 sig_type=std_logic lab=r81}
C {devices/lab_pin.sym} 700 700 0 0 {name=l246 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 840 700 0 0 {name=R83 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 840 670 0 0 {name=l247 sig_type=std_logic lab=r83}
C {devices/lab_pin.sym} 840 730 0 0 {name=l248 sig_type=std_logic lab=r82}
C {devices/lab_pin.sym} 820 700 0 0 {name=l249 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 960 700 0 0 {name=R84 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 960 670 0 0 {name=l250 sig_type=std_logic lab=r84}
C {devices/lab_pin.sym} 960 730 0 0 {name=l251 sig_type=std_logic lab=r83}
C {devices/lab_pin.sym} 940 700 0 0 {name=l252 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 700 0 0 {name=R85 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 670 0 0 {name=l253 sig_type=std_logic lab=r85}
C {devices/lab_pin.sym} 1080 730 0 0 {name=l254 sig_type=std_logic lab=r84}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l255 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=R86 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l256 sig_type=std_logic lab=r86}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l257 sig_type=std_logic lab=r85}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l258 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 700 0 0 {name=R87 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1320 670 0 0 {name=l259 sig_type=std_logic lab=r87}
C {devices/lab_pin.sym} 1320 730 0 0 {name=l260 sig_type=std_logic lab=r86}
C {devices/lab_pin.sym} 1300 700 0 0 {name=l261 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 700 0 0 {name=R88 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1440 670 0 0 {name=l262 sig_type=std_logic lab=r88}
C {devices/lab_pin.sym} 1440 730 0 0 {name=l263 sig_type=std_logic lab=r87}
C {devices/lab_pin.sym} 1420 700 0 0 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 700 0 0 {name=R89 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1560 670 0 0 {name=l265 sig_type=std_logic lab=r89}
C {devices/lab_pin.sym} 1560 730 0 0 {name=l266 sig_type=std_logic lab=r88}
C {devices/lab_pin.sym} 1540 700 0 0 {name=l267 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 700 0 0 {name=R90 W=1.4 L=13 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1680 670 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1680 730 0 0 {name=l269 sig_type=std_logic lab=r89}
C {devices/lab_pin.sym} 1660 700 0 0 {name=l270 sig_type=std_logic lab=vss}
T {decoupling, cap_mim_m3_1} -40 910 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=C1 model=cap_mim_m3_1 W=25 L=29.67 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 0 {name=l271 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l272 sig_type=std_logic lab=vss}
T {3 pF each side: vcm holds through Cs and DAC plate switching} 60 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1000 0 0 {name=C2 model=cap_mim_m3_1 W=25 L=29.67 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l273 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l274 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1000 0 0 {name=C3 model=cap_mim_m3_1 W=25 L=39.61 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 840 970 0 0 {name=l275 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 840 1030 0 0 {name=l276 sig_type=std_logic lab=vrefn}
T {4 pF across: SAR moves draw from vrefp into vrefn} 900 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1000 0 0 {name=C4 model=cap_mim_m3_1 W=25 L=12.84 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 970 0 0 {name=l277 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1260 1030 0 0 {name=l278 sig_type=std_logic lab=vdd}
T {1.2 pF, 49 : 41 between vdd and vss} 1320 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1160 0 0 {name=C5 model=cap_mim_m3_1 W=25 L=10.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l279 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 0 1190 0 0 {name=l280 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 1160 0 0 {name=C6 model=cap_mim_m3_1 W=25 L=10.72 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l281 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 420 1190 0 0 {name=l282 sig_type=std_logic lab=vdd}
T {1.2 pF, 41 : 49 between vdd and vss} 480 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1160 0 0 {name=C7 model=cap_mim_m3_1 W=25 L=12.84 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1130 0 0 {name=l283 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 840 1190 0 0 {name=l284 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1160 0 0 {name=C8 model=cap_mim_m3_1 W=25 L=18.41 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1130 0 0 {name=l285 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 1260 1190 0 0 {name=l286 sig_type=std_logic lab=vdd}
T {3 pF, 28 : 62 between vdd and vss} 1320 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1320 0 0 {name=C9 model=cap_mim_m3_1 W=25 L=40.94 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1290 0 0 {name=l287 sig_type=std_logic lab=vcmi}
C {devices/lab_pin.sym} 0 1350 0 0 {name=l288 sig_type=std_logic lab=vss}
