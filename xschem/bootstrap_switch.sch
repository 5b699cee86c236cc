v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -360 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} -400 -340 0 0 {name=p4 lab=cs}
C {devices/iopin.sym} -400 -320 0 0 {name=p5 lab=add}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=phi1}
C {devices/ipin.sym} -400 -280 0 0 {name=p7 lab=phi1_b}
T {phi1: g = vin + 0.95 vdd. No two terminals of any device are more than vdd apart, bulks included: the NMOS devices} -400 -220 0 0 0 0.2 0.2 {}
T {whose gate is g sit in a p-well in deep n-well on cbot (vin in phi1, vss off), the cascode M3 in one on gm.} -400 -200 0 0 0 0.2 0.2 {}
T {Turn-off: the gate pair M9n, M9p cuts M9 from vin with phi1 itself, so whatever C1, ctop and g do while g falls} -400 -180 0 0 0 0.2 0.2 {}
T {is no longer tied to vin; M2 then takes cbot to vss at once, g follows it to vdd through C1, and M3, M4 finish g into cbot.} -400 -160 0 0 0 0.2 0.2 {}
T {bootstrap capacitor} -40 -90 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=15.65 L=15.65 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=ctop}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=cbot}
T {0.5 pF: gate boost 0.95 vdd against about 25 fF on g} 60 -20 0 0 0 0.2 0.2 {}
T {edge ballast} -40 60 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 130 0 0 {name=C2 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 100 0 0 {name=l11 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 840 160 0 0 {name=l12 sig_type=std_logic lab=vss}
T {10 fF on x: holds x under vdd when phi1 rises through M6, M7; 20 fF, its charge dumped into cbot at turn-on, lifted ctop 2.12 V over g at ss, 0 C, 1.98 V} 900 110 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1680 130 0 0 {name=C3 model=cap_mim_m3_1 W=3.1 L=3.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l13 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 1680 160 0 0 {name=l14 sig_type=std_logic lab=vss}
T {20 fF on gm: holds gm under vdd when phi1_b rises through M12, M4 at turn-off; 10 fF left 2.015 V at ff_hot} 1740 110 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 130 0 0 {name=C4 model=cap_mim_m3_1 W=2.1 L=2.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2520 100 0 0 {name=l15 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 2520 160 0 0 {name=l16 sig_type=std_logic lab=vss}
T {10 fF on n9: holds n9 above vss when phi1_b falls through M9p} 2580 110 0 0 0 0.2 0.2 {}
T {charge in the off phase} -40 210 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 sig_type=std_logic lab=ctop}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 sig_type=std_logic lab=ctop}
T {W/L = 1/0.15: ctop to vdd while g is low; well on ctop} 60 280 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 300 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 270 0 0 {name=l21 sig_type=std_logic lab=cbot}
C {devices/lab_pin.sym} 400 300 0 0 {name=l22 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 440 330 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 440 300 0 0 {name=l24 sig_type=std_logic lab=vss}
T {W/L = 1/0.15: cbot to vss; at turn-off it also brings g from vin + vdd to vdd} 480 280 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 840 300 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 270 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 300 0 0 {name=l26 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 860 330 0 0 {name=l27 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 860 300 0 0 {name=l28 sig_type=std_logic lab=vdd}
T {W/L = 0.42/0.15: gm to vdd in phi1, so M3 holds g - gm = vin} 900 280 0 0 0 0.2 0.2 {}
T {bottom plate onto vin in phi1 only} -40 370 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 460 0 0 {name=M9n L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 430 0 0 {name=l29 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 460 0 0 {name=l30 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 20 490 0 0 {name=l31 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 20 460 0 0 {name=l32 sig_type=std_logic lab=vss}
T {W/L = 0.5/0.15: with M9p, vin to M9 in phi1 only} 60 440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 460 0 0 {name=M9p L=0.15 W=1.0 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 430 0 0 {name=l33 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 400 460 0 0 {name=l34 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 440 490 0 0 {name=l35 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 440 460 0 0 {name=l36 sig_type=std_logic lab=vdd}
T {W/L = 1/0.15: opens with phi1, before g starts to fall} 480 440 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 460 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 430 0 0 {name=l37 sig_type=std_logic lab=n9}
C {devices/lab_pin.sym} 820 460 0 0 {name=l38 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 860 490 0 0 {name=l39 sig_type=std_logic lab=cbot}
C {devices/lab_pin.sym} 860 460 0 0 {name=l40 sig_type=std_logic lab=cbot}
T {W/L = 2/0.15: cbot follows g up to vin at turn-on; p-well on cbot} 900 440 0 0 0 0.2 0.2 {}
T {boost in phi1} -40 530 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 620 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 ad=0.58 pd=4.58 as=0.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l41 sig_type=std_logic lab=ctop}
C {devices/lab_pin.sym} -20 620 0 0 {name=l42 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 650 0 0 {name=l43 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 620 0 0 {name=l44 sig_type=std_logic lab=ctop}
T {W/L = 2/0.15: ctop onto g; well on ctop} 60 600 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 420 620 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 590 0 0 {name=l45 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 620 0 0 {name=l46 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 440 650 0 0 {name=l47 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 440 620 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {W/L = 0.5/0.15: holds M5 off} 480 600 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 840 620 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 590 0 0 {name=l49 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 820 620 0 0 {name=l50 sig_type=std_logic lab=phi1}
C {devices/lab_pin.sym} 860 650 0 0 {name=l51 sig_type=std_logic lab=cbot}
C {devices/lab_pin.sym} 860 620 0 0 {name=l52 sig_type=std_logic lab=vss}
T {W/L = 1/0.15: starts M5} 900 600 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1260 620 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 pd=1.58 as=0.145 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 590 0 0 {name=l53 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1240 620 0 0 {name=l54 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 1280 650 0 0 {name=l55 sig_type=std_logic lab=cbot}
C {devices/lab_pin.sym} 1280 620 0 0 {name=l56 sig_type=std_logic lab=cbot}
T {W/L = 0.5/0.15: keeps x at vin, M5 on; p-well on cbot} 1320 600 0 0 0 0.2 0.2 {}
T {discharge of g at turn-off} -40 690 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 0 {name=l57 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} -20 780 0 0 {name=l58 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 810 0 0 {name=l59 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 20 780 0 0 {name=l60 sig_type=std_logic lab=gm}
T {W/L = 1/0.15: cascode, keeps M4 under vdd; p-well on gm} 60 760 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 780 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 750 0 0 {name=l61 sig_type=std_logic lab=gm}
C {devices/lab_pin.sym} 400 780 0 0 {name=l62 sig_type=std_logic lab=phi1_b}
C {devices/lab_pin.sym} 440 810 0 0 {name=l63 sig_type=std_logic lab=cbot}
C {devices/lab_pin.sym} 440 780 0 0 {name=l64 sig_type=std_logic lab=vss}
T {W/L = 0.42/0.15: gm into cbot, which M2 takes down with g, so g - gm never exceeds the C1 voltage} 480 760 0 0 0 0.2 0.2 {}
T {sampling switches} -40 850 0 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 940 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 ad=0.87 pd=6.58 as=0.87 ps=6.58 nrd=0.0967 nrs=0.0967 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 910 0 0 {name=l65 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} -20 940 0 0 {name=l66 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 20 970 0 0 {name=l67 sig_type=std_logic lab=cs}
C {devices/lab_pin.sym} 20 940 0 0 {name=l68 sig_type=std_logic lab=cbot}
T {W/L = 3/0.15: 0.4 kOhm, Cs 1 pF settles in 2 ns with 1 kOhm source; p-well on cbot} 60 920 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 940 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad=0.29 pd=2.58 as=0.29 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 440 910 0 0 {name=l69 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 400 940 0 0 {name=l70 sig_type=std_logic lab=g}
C {devices/lab_pin.sym} 440 970 0 0 {name=l71 sig_type=std_logic lab=add}
C {devices/lab_pin.sym} 440 940 0 0 {name=l72 sig_type=std_logic lab=cbot}
T {W/L = 1/0.15: 1.2 kOhm into the 80 fF U sub-array; p-well on cbot} 480 920 0 0 0 0.2 0.2 {}
