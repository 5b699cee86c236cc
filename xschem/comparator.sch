v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -360 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -340 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -320 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 -300 0 0 {name=p6 lab=q}
C {devices/opin.sym} -400 -280 0 0 {name=p7 lab=qb}
T {the latch is clocked by clk alone: precharge while low, evaluate while high} -400 -200 0 0 0.2 0.2 {}
T {input pair and tail} -40 -90 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
T {W/L = 6/0.5: 3.0 um2 for offset sigma under 8 mV} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 0 0 0 {name=M2 L=0.5 W=6 nf=1 mult=1 ad=1.74 pd=12.58 as=1.74 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l5 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 30 0 0 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 440 0 0 0 {name=l8 sig_type=std_logic lab=vss}
T {W/L = 6/0.5: matched to M1} 480 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=M0 L=0.5 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 820 0 0 0 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 860 30 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 860 0 0 0 {name=l12 sig_type=std_logic lab=vss}
T {W/L = 1/0.5: slow enough to integrate over the kickback transient} 900 -20 0 0 0.2 0.2 {}
T {regenerative latch} -40 210 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l13 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} -20 300 0 0 {name=l14 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 330 0 0 {name=l15 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 20 300 0 0 {name=l16 sig_type=std_logic lab=vss}
T {W/L = 2/0.3: cross-coupled NMOS, area for matching} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 0 {name=l17 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 300 0 0 {name=l18 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 440 330 0 0 {name=l19 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 440 300 0 0 {name=l20 sig_type=std_logic lab=vss}
T {W/L = 2/0.3: matched to M3} 480 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 330 0 0 {name=l21 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 820 300 0 0 {name=l22 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 860 270 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 300 0 0 {name=l24 sig_type=std_logic lab=vdd}
T {W/L = 2/0.3: area for matching} 900 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 300 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 330 0 0 {name=l25 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1240 300 0 0 {name=l26 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 1280 270 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {W/L = 2/0.3: matched to M5} 1320 280 0 0 0.2 0.2 {}
T {precharge while clk is low} -40 530 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 650 0 0 {name=l29 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} -20 620 0 0 {name=l30 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 590 0 0 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 620 0 0 {name=l32 sig_type=std_logic lab=vdd}
T {W/L = 1/0.15: outputs to vdd in under 1 ns} 60 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 620 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 650 0 0 {name=l33 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 400 620 0 0 {name=l34 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 440 590 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 620 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 840 620 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 650 0 0 {name=l37 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 820 620 0 0 {name=l38 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 860 590 0 0 {name=l39 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 620 0 0 {name=l40 sig_type=std_logic lab=vdd}
T {W/L = 1/0.15: pair drains reset too, no memory} 900 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 620 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l41 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1240 620 0 0 {name=l42 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1280 590 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {buffers: the latch's state-dependent load stays off the regenerating nodes} -40 850 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 940 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l45 sig_type=std_logic lab=om1}
C {devices/lab_pin.sym} -20 940 0 0 {name=l46 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 20 910 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 940 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {W/L = 1/0.15: the same load on outm and outp in every state} 60 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 940 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 910 0 0 {name=l49 sig_type=std_logic lab=om1}
C {devices/lab_pin.sym} 400 940 0 0 {name=l50 sig_type=std_logic lab=outm}
C {devices/lab_pin.sym} 440 970 0 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 940 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 940 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 970 0 0 {name=l53 sig_type=std_logic lab=om2}
C {devices/lab_pin.sym} 820 940 0 0 {name=l54 sig_type=std_logic lab=om1}
C {devices/lab_pin.sym} 860 910 0 0 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 940 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 940 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 910 0 0 {name=l57 sig_type=std_logic lab=om2}
C {devices/lab_pin.sym} 1240 940 0 0 {name=l58 sig_type=std_logic lab=om1}
C {devices/lab_pin.sym} 1280 970 0 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 940 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1100 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l61 sig_type=std_logic lab=op1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l62 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 420 1100 0 0 {name=M16 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l65 sig_type=std_logic lab=op1}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l66 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 840 1100 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l69 sig_type=std_logic lab=op2}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l70 sig_type=std_logic lab=op1}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1100 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l73 sig_type=std_logic lab=op2}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l74 sig_type=std_logic lab=op1}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l76 sig_type=std_logic lab=vss}
T {NAND set-reset latch: q high when inp is above inn, held through precharge} -40 1170 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1260 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l77 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l78 sig_type=std_logic lab=om2}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l80 sig_type=std_logic lab=vdd}
T {W/L = 1/0.15: logic-sized} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1260 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1290 0 0 {name=l81 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 400 1260 0 0 {name=l82 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1260 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1260 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1230 0 0 {name=l85 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 820 1260 0 0 {name=l86 sig_type=std_logic lab=om2}
C {devices/lab_pin.sym} 860 1290 0 0 {name=l87 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 860 1260 0 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1260 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l89 sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 1240 1260 0 0 {name=l90 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1280 1290 0 0 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1260 0 0 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1420 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1450 0 0 {name=l93 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -20 1420 0 0 {name=l94 sig_type=std_logic lab=op2}
C {devices/lab_pin.sym} 20 1390 0 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1420 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 420 1420 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1450 0 0 {name=l97 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 400 1420 0 0 {name=l98 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 440 1390 0 0 {name=l99 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 440 1420 0 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1420 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1390 0 0 {name=l101 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 820 1420 0 0 {name=l102 sig_type=std_logic lab=op2}
C {devices/lab_pin.sym} 860 1450 0 0 {name=l103 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 860 1420 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1260 1420 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1390 0 0 {name=l105 sig_type=std_logic lab=sqb}
C {devices/lab_pin.sym} 1240 1420 0 0 {name=l106 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1280 1450 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1280 1420 0 0 {name=l108 sig_type=std_logic lab=vss}
T {kickback cancellation} -40 1490 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1580 0 0 {name=M27 L=0.5 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l109 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -20 1580 0 0 {name=l110 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 1610 0 0 {name=l111 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 1580 0 0 {name=l112 sig_type=std_logic lab=vss}
T {W/L = 3/0.5: channel under inp, drain and source on clk; as clk rises it gives back to inp about the charge the pair takes (common-mode kick 1 ns after the strobe 12 to 1 mV at ss_cold)} 60 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1580 0 0 {name=M28 L=0.5 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1550 0 0 {name=l113 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 400 1580 0 0 {name=l114 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 440 1610 0 0 {name=l115 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 440 1580 0 0 {name=l116 sig_type=std_logic lab=vss}
T {W/L = 3/0.5: matched to M27} 480 1560 0 0 0.2 0.2 {}
