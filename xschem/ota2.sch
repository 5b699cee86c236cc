v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota2: folded cascode, lvt pmos pair, outputs at vcm by the CMFB on vcmc} -420 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -170 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -110 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -400 -50 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -20 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 10 0 0 {name=p7 lab=vcmc}
C {devices/ipin.sym} -400 40 0 0 {name=p8 lab=vbn}
C {devices/ipin.sym} -400 70 0 0 {name=p9 lab=vbp}
C {devices/ipin.sym} -400 100 0 0 {name=p10 lab=vbpc}
C {devices/ipin.sym} -400 130 0 0 {name=p11 lab=vbnc}
T {tail, 4 uA} -60 -90 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mtail0 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {4 units: 4 uA: at 2 uA the loaded UGBW on the drawn adder (201 fF a side on X2 in phi1) was 4.9 MHz at ss_hot against 5 MHz (ota2-drawn-load.md)} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mtail1 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {unit} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mtail2 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {unit} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mtail3 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {unit} 860 45 0 0 0.2 0.2 {}
T {input pair} -60 170 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 260 0 0 {name=Minp L=0.5 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l17 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 260 0 0 {name=l18 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 290 0 1 {name=l19 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 20 260 0 1 {name=l20 sig_type=std_logic lab=tail}
T {lvt 30/0.5: gm about 36 uS at 2 uA, source 1.05 V at ss_cold} -40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 260 0 0 {name=Minn L=0.5 W=30 nf=1 mult=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 nrd=0.0097 nrs=0.0097 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l21 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 260 0 0 {name=l22 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 290 0 1 {name=l23 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 320 260 0 1 {name=l24 sig_type=std_logic lab=tail}
T {own well at the tail} 260 305 0 0 0.2 0.2 {}
T {folding sinks on vcmc, 3 uA a side} -60 430 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=Msinkn0 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l25 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l26 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 20 550 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 520 0 1 {name=l28 sig_type=std_logic lab=vss}
T {3 units: pair 2 + cascode 1 uA} -40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=Msinkn1 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l29 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 280 520 0 0 {name=l30 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 320 550 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 520 0 1 {name=l32 sig_type=std_logic lab=vss}
T {unit} 260 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=Msinkn2 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l33 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 580 520 0 0 {name=l34 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 620 550 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 520 0 1 {name=l36 sig_type=std_logic lab=vss}
T {unit} 560 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=Msinkp0 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l37 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 880 520 0 0 {name=l38 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 920 550 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 520 0 1 {name=l40 sig_type=std_logic lab=vss}
T {unit} 860 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=Msinkp1 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l41 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l42 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l43 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {unit} 1160 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 520 0 0 {name=Msinkp2 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l45 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l46 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {unit} 1460 565 0 0 0.2 0.2 {}
T {nmos cascodes} -60 690 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Mcasn_n L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l49 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 780 0 0 {name=l50 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 810 0 1 {name=l51 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 20 780 0 1 {name=l52 sig_type=std_logic lab=vss}
T {2/0.5: 1 uA, pole at the folding node} -40 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=Mcasn_p L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l53 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 780 0 0 {name=l54 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 320 810 0 1 {name=l55 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 320 780 0 1 {name=l56 sig_type=std_logic lab=vss}
T {pmos cascodes and top sources} -60 950 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Mcasp_n L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l57 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l58 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l59 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {2/0.5: 1 uA} -40 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=Mcasp_p L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l61 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l62 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l63 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=Mtopn0 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l66 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l67 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {1 units: 1 uA} 560 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1040 0 0 {name=Mtopp0 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l70 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l71 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {unit} 860 1085 0 0 0.2 0.2 {}
T {estimated wire loads} -60 1210 0 0 0.4 0.4 {layer=4}
C {devices/capa.sym} 0 1300 0 0 {name=cw_outp m=1 value=5f}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l74 sig_type=std_logic lab=vss}
T {estimated wire load} -40 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 1300 0 0 {name=cw_outn m=1 value=5f}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l75 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l76 sig_type=std_logic lab=vss}
T {estimated wire load} 260 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1300 0 0 {name=cw_foldp m=1 value=2f}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l77 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l78 sig_type=std_logic lab=vss}
T {estimated wire load} 560 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 1300 0 0 {name=cw_foldn m=1 value=2f}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l79 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l80 sig_type=std_logic lab=vss}
T {estimated wire load} 860 1345 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1300 0 0 {name=cw_tail m=1 value=2f}
C {devices/lab_pin.sym} 1200 1270 0 0 {name=l81 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1200 1330 0 0 {name=l82 sig_type=std_logic lab=vss}
T {estimated wire load} 1160 1345 0 0 0.2 0.2 {}
