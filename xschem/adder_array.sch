v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/opin.sym} -400 -360 0 0 {name=p3 lab=topp}
C {devices/opin.sym} -400 -340 0 0 {name=p4 lab=topn}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=up_p}
C {devices/iopin.sym} -400 -300 0 0 {name=p6 lab=up_n}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=x1p}
C {devices/ipin.sym} -400 -260 0 0 {name=p8 lab=x1n}
C {devices/ipin.sym} -400 -240 0 0 {name=p9 lab=x2p}
C {devices/ipin.sym} -400 -220 0 0 {name=p10 lab=x2n}
C {devices/ipin.sym} -400 -200 0 0 {name=p11 lab=vcm}
C {devices/ipin.sym} -400 -180 0 0 {name=p12 lab=vrefp}
C {devices/ipin.sym} -400 -160 0 0 {name=p13 lab=vrefn}
C {devices/ipin.sym} -400 -140 0 0 {name=p14 lab=phi1}
C {devices/ipin.sym} -400 -120 0 0 {name=p15 lab=phi1_b}
C {devices/ipin.sym} -400 -100 0 0 {name=p16 lab=phi1e}
C {devices/ipin.sym} -400 -80 0 0 {name=p17 lab=phi1e_b}
C {devices/ipin.sym} -400 -60 0 0 {name=p18 lab=hold}
C {devices/ipin.sym} -400 -40 0 0 {name=p19 lab=hold_b}
C {devices/ipin.sym} -400 -20 0 0 {name=p20 lab=up2}
C {devices/ipin.sym} -400 0 0 0 {name=p21 lab=up2_b}
C {devices/ipin.sym} -400 20 0 0 {name=p22 lab=up1}
C {devices/ipin.sym} -400 40 0 0 {name=p23 lab=up1_b}
C {devices/ipin.sym} -400 60 0 0 {name=p24 lab=up0}
C {devices/ipin.sym} -400 80 0 0 {name=p25 lab=up0_b}
C {devices/ipin.sym} -400 100 0 0 {name=p26 lab=dn2}
C {devices/ipin.sym} -400 120 0 0 {name=p27 lab=dn2_b}
C {devices/ipin.sym} -400 140 0 0 {name=p28 lab=dn1}
C {devices/ipin.sym} -400 160 0 0 {name=p29 lab=dn1_b}
C {devices/ipin.sym} -400 180 0 0 {name=p30 lab=dn0}
C {devices/ipin.sym} -400 200 0 0 {name=p31 lab=dn0_b}
C {devices/ipin.sym} -400 220 0 0 {name=p32 lab=mid2}
C {devices/ipin.sym} -400 240 0 0 {name=p33 lab=mid2_b}
C {devices/ipin.sym} -400 260 0 0 {name=p34 lab=mid1}
C {devices/ipin.sym} -400 280 0 0 {name=p35 lab=mid1_b}
C {devices/ipin.sym} -400 300 0 0 {name=p36 lab=mid0}
C {devices/ipin.sym} -400 320 0 0 {name=p37 lab=mid0_b}
T {Each side samples its own signals, so topp - topn = -(4U + 8X1 + 4X2) C / C_T after the bottom plates go to vcm.} -400 300 0 0 0.2 0.2 {}
T {up<b> moves the p side to vrefp and the n side to vrefn; the comparator reads topn against topp.} -400 320 0 0 0.2 0.2 {}
T {p side: 16 units of 20 fF (3 x 3 um), X1 on 8, U on 4, X2 on 2 + 1 + 1} -40 510 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=Cp1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 570 0 0 {name=l1 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 0 630 0 0 {name=l2 sig_type=std_logic lab=b2p}
T {X1} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=Cp2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 570 0 0 {name=l3 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 200 630 0 0 {name=l4 sig_type=std_logic lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 600 0 0 {name=Cp3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 570 0 0 {name=l5 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 400 630 0 0 {name=l6 sig_type=std_logic lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=Cp4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 570 0 0 {name=l7 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 600 630 0 0 {name=l8 sig_type=std_logic lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=Cp5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 570 0 0 {name=l9 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 800 630 0 0 {name=l10 sig_type=std_logic lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=Cp6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l11 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l12 sig_type=std_logic lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=Cp7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l13 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l14 sig_type=std_logic lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 600 0 0 {name=Cp8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 570 0 0 {name=l15 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1400 630 0 0 {name=l16 sig_type=std_logic lab=b2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=Cp9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 0 {name=l17 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1600 630 0 0 {name=l18 sig_type=std_logic lab=up_p}
T {U} 1660 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 600 0 0 {name=Cp10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 570 0 0 {name=l19 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 1800 630 0 0 {name=l20 sig_type=std_logic lab=up_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=Cp11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l21 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l22 sig_type=std_logic lab=up_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 600 0 0 {name=Cp12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 570 0 0 {name=l23 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 2200 630 0 0 {name=l24 sig_type=std_logic lab=up_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 600 0 0 {name=Cp13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l25 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l26 sig_type=std_logic lab=b0p}
T {X2} 2460 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 600 0 0 {name=Cp14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 570 0 0 {name=l27 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 2600 630 0 0 {name=l28 sig_type=std_logic lab=b0p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 600 0 0 {name=Cp15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 570 0 0 {name=l29 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 2800 630 0 0 {name=l30 sig_type=std_logic lab=bhp}
T {X2 fixed} 2860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 600 0 0 {name=Cp16 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l31 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l32 sig_type=std_logic lab=bhp}
T {Wire loads are not estimated here: the layout (layout/adder_array.tcl) is extracted; see doc/design-notes/adder-array-layout.md} -40 760 0 0 0.4 0.4 {}
T {p side: top plate to vcm and sampling switches} -40 1010 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MNtopp L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l43 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l44 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l45 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l46 sig_type=std_logic lab=vss}
T {Wn/Wp = 3/1: 28 kOhm at ss_cold, 380 fF in 11 ns} 60 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1100 0 0 {name=MPtopp L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1130 0 0 {name=l47 sig_type=std_logic lab=topp}
C {devices/lab_pin.sym} 400 1100 0 0 {name=l48 sig_type=std_logic lab=phi1e_b}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l49 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 440 1100 0 0 {name=l50 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1100 0 0 {name=MNx1p L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1070 0 0 {name=l51 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l52 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 860 1130 0 0 {name=l53 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 860 1100 0 0 {name=l54 sig_type=std_logic lab=vss}
T {Wn/Wp = 2/3: 86 kOhm worst at ss_cold, 170 fF in 15 ns} 900 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1100 0 0 {name=MPx1p L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1130 0 0 {name=l55 sig_type=std_logic lab=x1p}
C {devices/lab_pin.sym} 1240 1100 0 0 {name=l56 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1280 1070 0 0 {name=l57 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 1280 1100 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1100 0 0 {name=MNx2p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1070 0 0 {name=l59 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 1660 1100 0 0 {name=l60 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1700 1130 0 0 {name=l61 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 1700 1100 0 0 {name=l62 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/1.5: 140 kOhm worst, 45 fF in 6 ns} 1740 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1100 0 0 {name=MPx2p L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1130 0 0 {name=l63 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l64 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 2120 1070 0 0 {name=l65 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 2120 1100 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1260 0 0 {name=MNx2hp L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l67 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} -20 1260 0 0 {name=l68 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 20 1290 0 0 {name=l69 sig_type=std_logic lab=bhp}
C {devices/lab_pin.sym} 20 1260 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1260 0 0 {name=MPx2hp L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1290 0 0 {name=l71 sig_type=std_logic lab=x2p}
C {devices/lab_pin.sym} 400 1260 0 0 {name=l72 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 440 1230 0 0 {name=l73 sig_type=std_logic lab=bhp}
C {devices/lab_pin.sym} 440 1260 0 0 {name=l74 sig_type=std_logic lab=vdd}
T {p side: bottom plates to vcm} -40 1410 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MNholdp L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l75 sig_type=std_logic lab=bhp}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l76 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l77 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l78 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/1: 130 kOhm at vcm, 45 fF in 6 ns} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1500 0 0 {name=MPholdp L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1530 0 0 {name=l79 sig_type=std_logic lab=bhp}
C {devices/lab_pin.sym} 400 1500 0 0 {name=l80 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 440 1470 0 0 {name=l81 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l82 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1500 0 0 {name=MNmid2p L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1470 0 0 {name=l83 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l84 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 860 1530 0 0 {name=l85 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 860 1500 0 0 {name=l86 sig_type=std_logic lab=vss}
T {Wn/Wp = 3/1: 28 kOhm at vcm, 170 fF in 5 ns} 900 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1500 0 0 {name=MPmid2p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1530 0 0 {name=l87 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 1240 1500 0 0 {name=l88 sig_type=std_logic lab=mid2_b}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l89 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1280 1500 0 0 {name=l90 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1500 0 0 {name=MNmid1p L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1470 0 0 {name=l91 sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 1660 1500 0 0 {name=l92 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 1700 1530 0 0 {name=l93 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1700 1500 0 0 {name=l94 sig_type=std_logic lab=vss}
T {Wn/Wp = 1.5/1: 70 kOhm at vcm, 88 fF in 6 ns} 1740 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1500 0 0 {name=MPmid1p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1530 0 0 {name=l95 sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l96 sig_type=std_logic lab=mid1_b}
C {devices/lab_pin.sym} 2120 1470 0 0 {name=l97 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 1500 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1660 0 0 {name=MNmid0p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l99 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} -20 1660 0 0 {name=l100 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 20 1690 0 0 {name=l101 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 1660 0 0 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 1660 0 0 {name=MPmid0p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1690 0 0 {name=l103 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 400 1660 0 0 {name=l104 sig_type=std_logic lab=mid0_b}
C {devices/lab_pin.sym} 440 1630 0 0 {name=l105 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 440 1660 0 0 {name=l106 sig_type=std_logic lab=vdd}
T {p side: SAR moves, up to vrefp and down to vrefn} -40 1810 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1900 0 0 {name=MNup2p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1870 0 0 {name=l107 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} -20 1900 0 0 {name=l108 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l109 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 20 1900 0 0 {name=l110 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/10: PMOS carries vrefp: 57 kOhm at ss_cold, 8C in 10 ns} 60 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 1900 0 0 {name=MPup2p L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 1930 0 0 {name=l111 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 400 1900 0 0 {name=l112 sig_type=std_logic lab=up2_b}
C {devices/lab_pin.sym} 440 1870 0 0 {name=l113 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 440 1900 0 0 {name=l114 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 1900 0 0 {name=MNdn2p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 1870 0 0 {name=l115 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 820 1900 0 0 {name=l116 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 860 1930 0 0 {name=l117 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 860 1900 0 0 {name=l118 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/1: NMOS carries vrefn: 31 kOhm at ss_cold, 8C in 5 ns} 900 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 1900 0 0 {name=MPdn2p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 1930 0 0 {name=l119 sig_type=std_logic lab=b2p}
C {devices/lab_pin.sym} 1240 1900 0 0 {name=l120 sig_type=std_logic lab=dn2_b}
C {devices/lab_pin.sym} 1280 1870 0 0 {name=l121 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1280 1900 0 0 {name=l122 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 1900 0 0 {name=MNup1p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 1870 0 0 {name=l123 sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 1660 1900 0 0 {name=l124 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 1700 1930 0 0 {name=l125 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1700 1900 0 0 {name=l126 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/5} 1740 1880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 1900 0 0 {name=MPup1p L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 1930 0 0 {name=l127 sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 2080 1900 0 0 {name=l128 sig_type=std_logic lab=up1_b}
C {devices/lab_pin.sym} 2120 1870 0 0 {name=l129 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2120 1900 0 0 {name=l130 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2060 0 0 {name=MNdn1p L=0.15 W=0.55 nf=1 mult=1 ad=0.1595 pd=1.68 as=0.1595 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l131 sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} -20 2060 0 0 {name=l132 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 20 2090 0 0 {name=l133 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 20 2060 0 0 {name=l134 sig_type=std_logic lab=vss}
T {Wn/Wp = 0.55/1} 60 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2060 0 0 {name=MPdn1p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2090 0 0 {name=l135 sig_type=std_logic lab=up_p}
C {devices/lab_pin.sym} 400 2060 0 0 {name=l136 sig_type=std_logic lab=dn1_b}
C {devices/lab_pin.sym} 440 2030 0 0 {name=l137 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 440 2060 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 2060 0 0 {name=MNup0p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2030 0 0 {name=l139 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 820 2060 0 0 {name=l140 sig_type=std_logic lab=up0}
C {devices/lab_pin.sym} 860 2090 0 0 {name=l141 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 860 2060 0 0 {name=l142 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/3.5} 900 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2060 0 0 {name=MPup0p L=0.15 W=3.5 nf=1 mult=1 ad=1.015 pd=7.58 as=1.015 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2090 0 0 {name=l143 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 1240 2060 0 0 {name=l144 sig_type=std_logic lab=up0_b}
C {devices/lab_pin.sym} 1280 2030 0 0 {name=l145 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1280 2060 0 0 {name=l146 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2060 0 0 {name=MNdn0p L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2030 0 0 {name=l147 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 1660 2060 0 0 {name=l148 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 1700 2090 0 0 {name=l149 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1700 2060 0 0 {name=l150 sig_type=std_logic lab=vss}
T {Wn/Wp = 0.42/1} 1740 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2060 0 0 {name=MPdn0p L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2090 0 0 {name=l151 sig_type=std_logic lab=b0p}
C {devices/lab_pin.sym} 2080 2060 0 0 {name=l152 sig_type=std_logic lab=dn0_b}
C {devices/lab_pin.sym} 2120 2030 0 0 {name=l153 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2120 2060 0 0 {name=l154 sig_type=std_logic lab=vdd}
T {n side: 16 units of 20 fF (3 x 3 um), X1 on 8, U on 4, X2 on 2 + 1 + 1} -40 2310 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2400 0 0 {name=Cn1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l155 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l156 sig_type=std_logic lab=b2n}
T {X1} 60 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2400 0 0 {name=Cn2 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l157 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l158 sig_type=std_logic lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 2400 0 0 {name=Cn3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l159 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l160 sig_type=std_logic lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 2400 0 0 {name=Cn4 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l161 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l162 sig_type=std_logic lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 2400 0 0 {name=Cn5 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l163 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l164 sig_type=std_logic lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2400 0 0 {name=Cn6 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l165 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l166 sig_type=std_logic lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 2400 0 0 {name=Cn7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l167 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l168 sig_type=std_logic lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 2400 0 0 {name=Cn8 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l169 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l170 sig_type=std_logic lab=b2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 2400 0 0 {name=Cn9 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 2370 0 0 {name=l171 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1600 2430 0 0 {name=l172 sig_type=std_logic lab=up_n}
T {U} 1660 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2400 0 0 {name=Cn10 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2370 0 0 {name=l173 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 1800 2430 0 0 {name=l174 sig_type=std_logic lab=up_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2400 0 0 {name=Cn11 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2000 2370 0 0 {name=l175 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 2000 2430 0 0 {name=l176 sig_type=std_logic lab=up_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 2400 0 0 {name=Cn12 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 2370 0 0 {name=l177 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 2200 2430 0 0 {name=l178 sig_type=std_logic lab=up_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2400 0 0 {name=Cn13 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 2370 0 0 {name=l179 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 2400 2430 0 0 {name=l180 sig_type=std_logic lab=b0n}
T {X2} 2460 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 2400 0 0 {name=Cn14 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2600 2370 0 0 {name=l181 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 2600 2430 0 0 {name=l182 sig_type=std_logic lab=b0n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2400 0 0 {name=Cn15 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2370 0 0 {name=l183 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 2800 2430 0 0 {name=l184 sig_type=std_logic lab=bhn}
T {X2 fixed} 2860 2380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 2400 0 0 {name=Cn16 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3000 2370 0 0 {name=l185 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 3000 2430 0 0 {name=l186 sig_type=std_logic lab=bhn}
T {n side: top plate to vcm and sampling switches} -40 2810 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2900 0 0 {name=MNtopn L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l197 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l198 sig_type=std_logic lab=phi1e}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l199 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l200 sig_type=std_logic lab=vss}
T {Wn/Wp = 3/1: 28 kOhm at ss_cold, 380 fF in 11 ns} 60 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 2900 0 0 {name=MPtopn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 2930 0 0 {name=l201 sig_type=std_logic lab=topn}
C {devices/lab_pin.sym} 400 2900 0 0 {name=l202 sig_type=std_logic lab=phi1e_b}
C {devices/lab_pin.sym} 440 2870 0 0 {name=l203 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 440 2900 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 2900 0 0 {name=MNx1n L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 2870 0 0 {name=l205 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 820 2900 0 0 {name=l206 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 860 2930 0 0 {name=l207 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 860 2900 0 0 {name=l208 sig_type=std_logic lab=vss}
T {Wn/Wp = 2/3: 86 kOhm worst at ss_cold, 170 fF in 15 ns} 900 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 2900 0 0 {name=MPx1n L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2930 0 0 {name=l209 sig_type=std_logic lab=x1n}
C {devices/lab_pin.sym} 1240 2900 0 0 {name=l210 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 1280 2870 0 0 {name=l211 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 1280 2900 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 2900 0 0 {name=MNx2n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 2870 0 0 {name=l213 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 1660 2900 0 0 {name=l214 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 1700 2930 0 0 {name=l215 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1700 2900 0 0 {name=l216 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/1.5: 140 kOhm worst, 45 fF in 6 ns} 1740 2880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 2900 0 0 {name=MPx2n L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 2930 0 0 {name=l217 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 2080 2900 0 0 {name=l218 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 2120 2870 0 0 {name=l219 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 2120 2900 0 0 {name=l220 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3060 0 0 {name=MNx2hn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3030 0 0 {name=l221 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} -20 3060 0 0 {name=l222 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 20 3090 0 0 {name=l223 sig_type=std_logic lab=bhn}
C {devices/lab_pin.sym} 20 3060 0 0 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 3060 0 0 {name=MPx2hn L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3090 0 0 {name=l225 sig_type=std_logic lab=x2n}
C {devices/lab_pin.sym} 400 3060 0 0 {name=l226 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 440 3030 0 0 {name=l227 sig_type=std_logic lab=bhn}
C {devices/lab_pin.sym} 440 3060 0 0 {name=l228 sig_type=std_logic lab=vdd}
T {n side: bottom plates to vcm} -40 3210 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3300 0 0 {name=MNholdn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3270 0 0 {name=l229 sig_type=std_logic lab=bhn}
C {devices/lab_pin.sym} -20 3300 0 0 {name=l230 sig_type=std_logic lab=hold}
C {devices/lab_pin.sym} 20 3330 0 0 {name=l231 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 3300 0 0 {name=l232 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/1: 130 kOhm at vcm, 45 fF in 6 ns} 60 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3300 0 0 {name=MPholdn L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3330 0 0 {name=l233 sig_type=std_logic lab=bhn}
C {devices/lab_pin.sym} 400 3300 0 0 {name=l234 sig_type=std_logic lab=hold_b}
C {devices/lab_pin.sym} 440 3270 0 0 {name=l235 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 440 3300 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 3300 0 0 {name=MNmid2n L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3270 0 0 {name=l237 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 820 3300 0 0 {name=l238 sig_type=std_logic lab=mid2}
C {devices/lab_pin.sym} 860 3330 0 0 {name=l239 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 860 3300 0 0 {name=l240 sig_type=std_logic lab=vss}
T {Wn/Wp = 3/1: 28 kOhm at vcm, 170 fF in 5 ns} 900 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3300 0 0 {name=MPmid2n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3330 0 0 {name=l241 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 1240 3300 0 0 {name=l242 sig_type=std_logic lab=mid2_b}
C {devices/lab_pin.sym} 1280 3270 0 0 {name=l243 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1280 3300 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3300 0 0 {name=MNmid1n L=0.15 W=1.5 nf=1 mult=1 ad=0.435 pd=3.58 as=0.435 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3270 0 0 {name=l245 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1660 3300 0 0 {name=l246 sig_type=std_logic lab=mid1}
C {devices/lab_pin.sym} 1700 3330 0 0 {name=l247 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1700 3300 0 0 {name=l248 sig_type=std_logic lab=vss}
T {Wn/Wp = 1.5/1: 70 kOhm at vcm, 88 fF in 6 ns} 1740 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3300 0 0 {name=MPmid1n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3330 0 0 {name=l249 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 2080 3300 0 0 {name=l250 sig_type=std_logic lab=mid1_b}
C {devices/lab_pin.sym} 2120 3270 0 0 {name=l251 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 2120 3300 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3460 0 0 {name=MNmid0n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3430 0 0 {name=l253 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} -20 3460 0 0 {name=l254 sig_type=std_logic lab=mid0}
C {devices/lab_pin.sym} 20 3490 0 0 {name=l255 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 3460 0 0 {name=l256 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 420 3460 0 0 {name=MPmid0n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3490 0 0 {name=l257 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 400 3460 0 0 {name=l258 sig_type=std_logic lab=mid0_b}
C {devices/lab_pin.sym} 440 3430 0 0 {name=l259 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 440 3460 0 0 {name=l260 sig_type=std_logic lab=vdd}
T {n side: SAR moves, up to vrefn and down to vrefp} -40 3610 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3700 0 0 {name=MNup2n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3670 0 0 {name=l261 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} -20 3700 0 0 {name=l262 sig_type=std_logic lab=up2}
C {devices/lab_pin.sym} 20 3730 0 0 {name=l263 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 20 3700 0 0 {name=l264 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/1: NMOS carries vrefn: 31 kOhm at ss_cold, 8C in 5 ns} 60 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3700 0 0 {name=MPup2n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3730 0 0 {name=l265 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 400 3700 0 0 {name=l266 sig_type=std_logic lab=up2_b}
C {devices/lab_pin.sym} 440 3670 0 0 {name=l267 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 440 3700 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 3700 0 0 {name=MNdn2n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3670 0 0 {name=l269 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 820 3700 0 0 {name=l270 sig_type=std_logic lab=dn2}
C {devices/lab_pin.sym} 860 3730 0 0 {name=l271 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 860 3700 0 0 {name=l272 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/10: PMOS carries vrefp: 57 kOhm at ss_cold, 8C in 10 ns} 900 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3700 0 0 {name=MPdn2n L=0.15 W=10 nf=1 mult=1 ad=2.9 pd=20.58 as=2.9 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3730 0 0 {name=l273 sig_type=std_logic lab=b2n}
C {devices/lab_pin.sym} 1240 3700 0 0 {name=l274 sig_type=std_logic lab=dn2_b}
C {devices/lab_pin.sym} 1280 3670 0 0 {name=l275 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1280 3700 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3700 0 0 {name=MNup1n L=0.15 W=0.55 nf=1 mult=1 ad=0.1595 pd=1.68 as=0.1595 ps=1.68 nrd=0.5273 nrs=0.5273 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3670 0 0 {name=l277 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 1660 3700 0 0 {name=l278 sig_type=std_logic lab=up1}
C {devices/lab_pin.sym} 1700 3730 0 0 {name=l279 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1700 3700 0 0 {name=l280 sig_type=std_logic lab=vss}
T {Wn/Wp = 0.55/1} 1740 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3700 0 0 {name=MPup1n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3730 0 0 {name=l281 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 2080 3700 0 0 {name=l282 sig_type=std_logic lab=up1_b}
C {devices/lab_pin.sym} 2120 3670 0 0 {name=l283 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 2120 3700 0 0 {name=l284 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 3860 0 0 {name=MNdn1n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 3830 0 0 {name=l285 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} -20 3860 0 0 {name=l286 sig_type=std_logic lab=dn1}
C {devices/lab_pin.sym} 20 3890 0 0 {name=l287 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 20 3860 0 0 {name=l288 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/5} 60 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 3860 0 0 {name=MPdn1n L=0.15 W=5 nf=1 mult=1 ad=1.45 pd=10.58 as=1.45 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 3890 0 0 {name=l289 sig_type=std_logic lab=up_n}
C {devices/lab_pin.sym} 400 3860 0 0 {name=l290 sig_type=std_logic lab=dn1_b}
C {devices/lab_pin.sym} 440 3830 0 0 {name=l291 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 440 3860 0 0 {name=l292 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 840 3860 0 0 {name=MNup0n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 3830 0 0 {name=l293 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 820 3860 0 0 {name=l294 sig_type=std_logic lab=up0}
C {devices/lab_pin.sym} 860 3890 0 0 {name=l295 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 860 3860 0 0 {name=l296 sig_type=std_logic lab=vss}
T {Wn/Wp = 0.42/1} 900 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1260 3860 0 0 {name=MPup0n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 3890 0 0 {name=l297 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1240 3860 0 0 {name=l298 sig_type=std_logic lab=up0_b}
C {devices/lab_pin.sym} 1280 3830 0 0 {name=l299 sig_type=std_logic lab=vrefn}
C {devices/lab_pin.sym} 1280 3860 0 0 {name=l300 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 3860 0 0 {name=MNdn0n L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 3830 0 0 {name=l301 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 1660 3860 0 0 {name=l302 sig_type=std_logic lab=dn0}
C {devices/lab_pin.sym} 1700 3890 0 0 {name=l303 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 1700 3860 0 0 {name=l304 sig_type=std_logic lab=vss}
T {Wn/Wp = 1/3.5} 1740 3840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 3860 0 0 {name=MPdn0n L=0.15 W=3.5 nf=1 mult=1 ad=1.015 pd=7.58 as=1.015 ps=7.58 nrd=0.0829 nrs=0.0829 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 3890 0 0 {name=l305 sig_type=std_logic lab=b0n}
C {devices/lab_pin.sym} 2080 3860 0 0 {name=l306 sig_type=std_logic lab=dn0_b}
C {devices/lab_pin.sym} 2120 3830 0 0 {name=l307 sig_type=std_logic lab=vrefp}
C {devices/lab_pin.sym} 2120 3860 0 0 {name=l308 sig_type=std_logic lab=vdd}
