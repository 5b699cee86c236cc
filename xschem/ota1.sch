v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ota1: folded cascode, lvt pmos pair, outputs at vcm by the CMFB on vcmc} -420 -260 0 0 0.5 0.5 {}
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
T {tail, 12 uA} -60 -90 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mtail0 L=1 W=2 nf=1 mult=12 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {2/1 x 12 (mult), the vbp diode unit: 12 uA, common-mode noise only} -40 45 0 0 0.2 0.2 {}
T {input pair} -60 430 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 520 0 0 {name=Minp L=1.5 W=90 nf=10 mult=1 ad=13.05 as=15.66 pd=47.9 ps=66.48 nrd=0.003222 nrs=0.003222 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l49 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -20 520 0 0 {name=l50 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 20 550 0 1 {name=l51 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 20 520 0 1 {name=l52 sig_type=std_logic lab=tail}
T {lvt 90/1.5 in 10 fingers: 135 um2 for offset (2.9 mV of dVth at 30 um2), width for gm against sink noise; shared drains keep the folding node light} -40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 520 0 0 {name=Minn L=1.5 W=90 nf=10 mult=1 ad=13.05 as=15.66 pd=47.9 ps=66.48 nrd=0.003222 nrs=0.003222 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l53 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 280 520 0 0 {name=l54 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 550 0 1 {name=l55 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 320 520 0 1 {name=l56 sig_type=std_logic lab=tail}
T {own well at the tail} 260 565 0 0 0.2 0.2 {}
T {folding sinks on vcmc, n side: 8 units, pair 6 + cascode 2 uA} -60 690 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=Msinkn_0 L=1 W=1.5 nf=1 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l57 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} -20 780 0 0 {name=l58 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 20 810 0 1 {name=l59 sig_type=std_logic lab=skn_1}
C {devices/lab_pin.sym} 20 780 0 1 {name=l60 sig_type=std_logic lab=vss}
T {4 x 1.5/1 in series, mult 32 each: 8 units of 4 strings, 1 uA a unit, a 6/4 at the vbn unit Vgs, flicker 1/16 of a 1.5/1; series nodes shared by the strings} -40 825 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=Msinkn_1 L=1 W=1.5 nf=1 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l61 sig_type=std_logic lab=skn_1}
C {devices/lab_pin.sym} 280 780 0 0 {name=l62 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 320 810 0 1 {name=l63 sig_type=std_logic lab=skn_2}
C {devices/lab_pin.sym} 320 780 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=Msinkn_2 L=1 W=1.5 nf=1 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l65 sig_type=std_logic lab=skn_2}
C {devices/lab_pin.sym} 580 780 0 0 {name=l66 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 620 810 0 1 {name=l67 sig_type=std_logic lab=skn_3}
C {devices/lab_pin.sym} 620 780 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=Msinkn_3 L=1 W=1.5 nf=1 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l69 sig_type=std_logic lab=skn_3}
C {devices/lab_pin.sym} 880 780 0 0 {name=l70 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 920 810 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 780 0 1 {name=l72 sig_type=std_logic lab=vss}
T {folding sinks on vcmc, p side: 8 units, pair 6 + cascode 2 uA} -60 1025 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 1115 0 0 {name=Msinkp_0 L=1 W=1.5 nf=1 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1085 0 1 {name=l569 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} -20 1115 0 0 {name=l570 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 20 1145 0 1 {name=l571 sig_type=std_logic lab=skp_1}
C {devices/lab_pin.sym} 20 1115 0 1 {name=l572 sig_type=std_logic lab=vss}
T {4 x 1.5/1 in series, mult 32 each: 8 units of 4 strings, 1 uA a unit, a 6/4 at the vbn unit Vgs, flicker 1/16 of a 1.5/1; series nodes shared by the strings} -40 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1115 0 0 {name=Msinkp_1 L=1 W=1.5 nf=1 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1085 0 1 {name=l573 sig_type=std_logic lab=skp_1}
C {devices/lab_pin.sym} 280 1115 0 0 {name=l574 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 320 1145 0 1 {name=l575 sig_type=std_logic lab=skp_2}
C {devices/lab_pin.sym} 320 1115 0 1 {name=l576 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1115 0 0 {name=Msinkp_2 L=1 W=1.5 nf=1 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1085 0 1 {name=l577 sig_type=std_logic lab=skp_2}
C {devices/lab_pin.sym} 580 1115 0 0 {name=l578 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 620 1145 0 1 {name=l579 sig_type=std_logic lab=skp_3}
C {devices/lab_pin.sym} 620 1115 0 1 {name=l580 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1115 0 0 {name=Msinkp_3 L=1 W=1.5 nf=1 mult=32 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1085 0 1 {name=l581 sig_type=std_logic lab=skp_3}
C {devices/lab_pin.sym} 880 1115 0 0 {name=l582 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 920 1145 0 1 {name=l583 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 1115 0 1 {name=l584 sig_type=std_logic lab=vss}
T {nmos cascodes} -60 1360 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 0 1450 0 0 {name=Mcasn_n L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1420 0 1 {name=l1081 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -20 1450 0 0 {name=l1082 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 20 1480 0 1 {name=l1083 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 20 1450 0 1 {name=l1084 sig_type=std_logic lab=vss}
T {4/0.5: 2 uA, pole at the folding node} -40 1495 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1450 0 0 {name=Mcasn_p L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1420 0 1 {name=l1085 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 1450 0 0 {name=l1086 sig_type=std_logic lab=vbnc}
C {devices/lab_pin.sym} 320 1480 0 1 {name=l1087 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 320 1450 0 1 {name=l1088 sig_type=std_logic lab=vss}
T {pmos cascodes and top sources} -60 1620 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 1710 0 0 {name=Mcasp_n L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1680 0 1 {name=l1089 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} -20 1710 0 0 {name=l1090 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 20 1740 0 1 {name=l1091 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 20 1710 0 1 {name=l1092 sig_type=std_logic lab=vdd}
T {4/0.5: 2 uA} -40 1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1710 0 0 {name=Mcasp_p L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1680 0 1 {name=l1093 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 280 1710 0 0 {name=l1094 sig_type=std_logic lab=vbpc}
C {devices/lab_pin.sym} 320 1740 0 1 {name=l1095 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 320 1710 0 1 {name=l1096 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 1710 0 0 {name=Mtopn_0 L=1 W=2 nf=1 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1680 0 1 {name=l1097 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 580 1710 0 0 {name=l1098 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 620 1740 0 1 {name=l1099 sig_type=std_logic lab=tpn_1}
C {devices/lab_pin.sym} 620 1710 0 1 {name=l1100 sig_type=std_logic lab=vdd}
T {3 x 2/1 in series, mult 6 each: 2 units of 3 strings, 1 uA a unit, a 6/3 at the vbp unit Vsg, flicker 1/9 of a 2/1; series nodes shared} 560 1755 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1710 0 0 {name=Mtopn_1 L=1 W=2 nf=1 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1680 0 1 {name=l1101 sig_type=std_logic lab=tpn_1}
C {devices/lab_pin.sym} 880 1710 0 0 {name=l1102 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 920 1740 0 1 {name=l1103 sig_type=std_logic lab=tpn_2}
C {devices/lab_pin.sym} 920 1710 0 1 {name=l1104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1710 0 0 {name=Mtopn_2 L=1 W=2 nf=1 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1680 0 1 {name=l1105 sig_type=std_logic lab=tpn_2}
C {devices/lab_pin.sym} 1180 1710 0 0 {name=l1106 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 1740 0 1 {name=l1107 sig_type=std_logic lab=srcn}
C {devices/lab_pin.sym} 1220 1710 0 1 {name=l1108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1985 0 0 {name=Mtopp_0 L=1 W=2 nf=1 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1955 0 1 {name=l1169 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 1985 0 0 {name=l1170 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1220 2015 0 1 {name=l1171 sig_type=std_logic lab=tpp_1}
C {devices/lab_pin.sym} 1220 1985 0 1 {name=l1172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1985 0 0 {name=Mtopp_1 L=1 W=2 nf=1 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1955 0 1 {name=l1173 sig_type=std_logic lab=tpp_1}
C {devices/lab_pin.sym} 1480 1985 0 0 {name=l1174 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1520 2015 0 1 {name=l1175 sig_type=std_logic lab=tpp_2}
C {devices/lab_pin.sym} 1520 1985 0 1 {name=l1176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1985 0 0 {name=Mtopp_2 L=1 W=2 nf=1 mult=6 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1955 0 1 {name=l1177 sig_type=std_logic lab=tpp_2}
C {devices/lab_pin.sym} 1780 1985 0 0 {name=l1178 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} 1820 2015 0 1 {name=l1179 sig_type=std_logic lab=srcp}
C {devices/lab_pin.sym} 1820 1985 0 1 {name=l1180 sig_type=std_logic lab=vdd}
T {differential compensation} -60 2215 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2305 0 0 {name=Cc model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 2275 0 0 {name=l1241 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 2335 0 0 {name=l1242 sig_type=std_logic lab=outn}
T {50 fF across the outputs: 60 deg at beta near 1 (idle state) with the folding node loaded by the long sinks} -40 2350 0 0 0.2 0.2 {}
T {estimated wire loads} -60 2475 0 0 0.4 0.4 {layer=4}
C {devices/capa.sym} 0 2565 0 0 {name=cw_outp m=1 value=5f}
C {devices/lab_pin.sym} 0 2535 0 0 {name=l1243 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 0 2595 0 0 {name=l1244 sig_type=std_logic lab=vss}
T {estimated wire load} -40 2610 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 2565 0 0 {name=cw_outn m=1 value=5f}
C {devices/lab_pin.sym} 300 2535 0 0 {name=l1245 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 300 2595 0 0 {name=l1246 sig_type=std_logic lab=vss}
T {estimated wire load} 260 2610 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 2565 0 0 {name=cw_foldp m=1 value=2f}
C {devices/lab_pin.sym} 600 2535 0 0 {name=l1247 sig_type=std_logic lab=foldp}
C {devices/lab_pin.sym} 600 2595 0 0 {name=l1248 sig_type=std_logic lab=vss}
T {estimated wire load} 560 2610 0 0 0.2 0.2 {}
C {devices/capa.sym} 900 2565 0 0 {name=cw_foldn m=1 value=2f}
C {devices/lab_pin.sym} 900 2535 0 0 {name=l1249 sig_type=std_logic lab=foldn}
C {devices/lab_pin.sym} 900 2595 0 0 {name=l1250 sig_type=std_logic lab=vss}
T {estimated wire load} 860 2610 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 2565 0 0 {name=cw_tail m=1 value=2f}
C {devices/lab_pin.sym} 1200 2535 0 0 {name=l1251 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 1200 2595 0 0 {name=l1252 sig_type=std_logic lab=vss}
T {estimated wire load} 1160 2610 0 0 0.2 0.2 {}
