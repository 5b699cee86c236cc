v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_mirror: 1 uA in, four bias voltages, slow divides every branch by four} -420 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -170 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -110 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=slow}
C {devices/opin.sym} -400 -50 0 0 {name=p5 lab=vbn}
C {devices/opin.sym} -400 -20 0 0 {name=p6 lab=vbp}
C {devices/opin.sym} -400 10 0 0 {name=p7 lab=vbpc}
C {devices/opin.sym} -400 40 0 0 {name=p8 lab=vbnc}
T {input: cascoded diode and slow-mode fingers} -60 -90 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mref L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {unit 1.5/1: 1 uA sets vbn} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mslow0 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=gslow}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {unit: on in slow, ibias shared by 4} 260 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mslow1 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=gslow}
C {devices/lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {unit: on in slow, ibias shared by 4} 560 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mslow2 L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=gslow}
C {devices/lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {unit: on in slow, ibias shared by 4} 860 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mref_cas L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=xref}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {2/0.5 as the ota cascodes: Vds of Mref equals the sinks'} 1160 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=Mgon L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=gslow}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=vss}
T {gate switch: fingers on} 1460 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=Mgoff L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l25 sig_type=std_logic lab=gslow}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l26 sig_type=std_logic lab=slow_b}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l28 sig_type=std_logic lab=vss}
T {gate switch: fingers off} 1760 45 0 0 0.2 0.2 {}
T {slow inverter} -60 170 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=Minvp L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 260 0 0 {name=l30 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 20 290 0 1 {name=l31 sig_type=std_logic lab=slow_b}
C {devices/lab_pin.sym} 20 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {minimum inverter} -40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=Minvn L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 230 0 1 {name=l33 sig_type=std_logic lab=slow_b}
C {devices/lab_pin.sym} 280 260 0 0 {name=l34 sig_type=std_logic lab=slow}
C {devices/lab_pin.sym} 320 290 0 1 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {vbn filter} -60 430 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=Rvbn W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l37 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 0 550 0 0 {name=l38 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -20 520 0 0 {name=l39 sig_type=std_logic lab=vss}
T {separates vbn from the pin, RC with Cvbn} -40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 520 0 0 {name=Cvbn model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 490 0 0 {name=l40 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 300 550 0 0 {name=l41 sig_type=std_logic lab=vss}
T {0.5 pF: holds vbn against CMFB kicks} 260 565 0 0 0.2 0.2 {}
T {vbp: pmos unit diode} -60 690 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=Mn_vbp_cas L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l42 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -20 780 0 0 {name=l43 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 810 0 1 {name=l44 sig_type=std_logic lab=xvbp}
C {devices/lab_pin.sym} 20 780 0 1 {name=l45 sig_type=std_logic lab=vss}
T {lvt 4/0.5 on vbn: holds Mn_vbp near the sinks' Vds, no loop with vbnc} -40 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=Mn_vbp L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l46 sig_type=std_logic lab=xvbp}
C {devices/lab_pin.sym} 280 780 0 0 {name=l47 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 320 810 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 780 0 1 {name=l49 sig_type=std_logic lab=vss}
T {unit: 1 uA} 260 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=Mp_vbp_cas L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l50 sig_type=std_logic lab=ypb}
C {devices/lab_pin.sym} 580 780 0 0 {name=l51 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 620 810 0 1 {name=l52 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 780 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {2/0.5 as the ota cascodes: Vsd of Mp_vbp equals the top sources'} 560 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 780 0 0 {name=Mp_vbp L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 880 780 0 0 {name=l55 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 810 0 1 {name=l56 sig_type=std_logic lab=ypb}
C {devices/lab_pin.sym} 920 780 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {unit 2/1: 1 uA sets vbp} 860 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 780 0 0 {name=Cvbp model=cap_mim_m3_1 W=15.6 L=15.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l58 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l59 sig_type=std_logic lab=vdd}
T {0.5 pF to vdd} 1160 825 0 0 0.2 0.2 {}
T {vbnc: nmos cascode gate} -60 950 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 1040 0 0 {name=Mp_vbnc L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l61 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l62 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l63 sig_type=std_logic lab=vdd}
T {unit: 1 uA} -40 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=Mn_vbnc L=4 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l64 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l65 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l67 sig_type=std_logic lab=vss}
T {0.5/4: sink Vds 0.17-0.21 V over corners} 260 1085 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1040 0 0 {name=Cvbnc model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l68 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l69 sig_type=std_logic lab=vss}
T {0.2 pF} 560 1085 0 0 0.2 0.2 {}
T {vbpc: pmos cascode gate} -60 1210 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 1300 0 0 {name=Mn_vbpc L=1 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l70 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l71 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l73 sig_type=std_logic lab=vss}
T {unit: 1 uA} -40 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=Mp_vbpc L=4 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l74 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l75 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l76 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {0.5/4: top source Vsd 0.30-0.38 V} 260 1345 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=Cvbpc model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l78 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l79 sig_type=std_logic lab=vdd}
T {0.2 pF} 560 1345 0 0 0.2 0.2 {}
