v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: switched-capacitor common-mode feedback, refresh caps from vcm and vbn} -420 -260 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -170 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -110 0 0 {name=p3 lab=outp}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=outn}
C {devices/opin.sym} -400 -50 0 0 {name=p5 lab=vcmc}
C {devices/ipin.sym} -400 -20 0 0 {name=p6 lab=vcm}
C {devices/ipin.sym} -400 10 0 0 {name=p7 lab=vbn}
C {devices/ipin.sym} -400 40 0 0 {name=p8 lab=cma}
C {devices/ipin.sym} -400 70 0 0 {name=p9 lab=cma_b}
C {devices/ipin.sym} -400 100 0 0 {name=p10 lab=cmb}
C {devices/ipin.sym} -400 130 0 0 {name=p11 lab=cmb_b}
T {sense caps, bottom plates on the outputs} -60 -90 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=Csense_p model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=outp}
T {50 fF} -40 45 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Csense_n model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l3 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 300 30 0 0 {name=l4 sig_type=std_logic lab=outn}
T {50 fF} 260 45 0 0 0.2 0.2 {}
T {refresh caps} -60 170 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 260 0 0 {name=Crefresh_p model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 230 0 0 {name=l5 sig_type=std_logic lab=refp_b}
C {devices/lab_pin.sym} 0 290 0 0 {name=l6 sig_type=std_logic lab=refp_a}
T {100 fF: CM error to a third a frame, switch-charge offset as 1/Cr} -40 305 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 260 0 0 {name=Crefresh_n model=cap_mim_m3_1 W=6.95 L=6.95 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 230 0 0 {name=l7 sig_type=std_logic lab=refn_b}
C {devices/lab_pin.sym} 300 290 0 0 {name=l8 sig_type=std_logic lab=refn_a}
T {100 fF} 260 305 0 0 0.2 0.2 {}
T {cma: refresh caps to vcm and vbn} -60 430 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 520 0 0 {name=Sa_vcm_p_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 490 0 1 {name=l9 sig_type=std_logic lab=refp_a}
C {devices/lab_pin.sym} -20 520 0 0 {name=l10 sig_type=std_logic lab=cma}
C {devices/lab_pin.sym} 20 550 0 1 {name=l11 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 20 520 0 1 {name=l12 sig_type=std_logic lab=vss}
T {lvt tg: vcm at 0.81 V, ss_cold} -40 565 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 520 0 0 {name=Sa_vcm_p_p L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 490 0 1 {name=l13 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 280 520 0 0 {name=l14 sig_type=std_logic lab=cma_b}
C {devices/lab_pin.sym} 320 550 0 1 {name=l15 sig_type=std_logic lab=refp_a}
C {devices/lab_pin.sym} 320 520 0 1 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 520 0 0 {name=Sa_vbn_p_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 1 {name=l17 sig_type=std_logic lab=refp_b}
C {devices/lab_pin.sym} 580 520 0 0 {name=l18 sig_type=std_logic lab=cma}
C {devices/lab_pin.sym} 620 550 0 1 {name=l19 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 620 520 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 520 0 0 {name=Sa_vbn_p_p L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 490 0 1 {name=l21 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 880 520 0 0 {name=l22 sig_type=std_logic lab=cma_b}
C {devices/lab_pin.sym} 920 550 0 1 {name=l23 sig_type=std_logic lab=refp_b}
C {devices/lab_pin.sym} 920 520 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 520 0 0 {name=Sa_vcm_n_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l25 sig_type=std_logic lab=refn_a}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l26 sig_type=std_logic lab=cma}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l27 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 520 0 0 {name=Sa_vcm_n_p L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 490 0 1 {name=l29 sig_type=std_logic lab=vcm}
C {devices/lab_pin.sym} 1480 520 0 0 {name=l30 sig_type=std_logic lab=cma_b}
C {devices/lab_pin.sym} 1520 550 0 1 {name=l31 sig_type=std_logic lab=refn_a}
C {devices/lab_pin.sym} 1520 520 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 520 0 0 {name=Sa_vbn_n_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 490 0 1 {name=l33 sig_type=std_logic lab=refn_b}
C {devices/lab_pin.sym} 1780 520 0 0 {name=l34 sig_type=std_logic lab=cma}
C {devices/lab_pin.sym} 1820 550 0 1 {name=l35 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 1820 520 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 520 0 0 {name=Sa_vbn_n_p L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 490 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} 2080 520 0 0 {name=l38 sig_type=std_logic lab=cma_b}
C {devices/lab_pin.sym} 2120 550 0 1 {name=l39 sig_type=std_logic lab=refn_b}
C {devices/lab_pin.sym} 2120 520 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {cmb: refresh caps across outputs and vcmc} -60 690 0 0 0.4 0.4 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 780 0 0 {name=Sb_out_p_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 750 0 1 {name=l41 sig_type=std_logic lab=refp_a}
C {devices/lab_pin.sym} -20 780 0 0 {name=l42 sig_type=std_logic lab=cmb}
C {devices/lab_pin.sym} 20 810 0 1 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 20 780 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 780 0 0 {name=Sb_out_p_p L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 750 0 1 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 280 780 0 0 {name=l46 sig_type=std_logic lab=cmb_b}
C {devices/lab_pin.sym} 320 810 0 1 {name=l47 sig_type=std_logic lab=refp_a}
C {devices/lab_pin.sym} 320 780 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 780 0 0 {name=Sb_cmc_p_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 750 0 1 {name=l49 sig_type=std_logic lab=refp_b}
C {devices/lab_pin.sym} 580 780 0 0 {name=l50 sig_type=std_logic lab=cmb}
C {devices/lab_pin.sym} 620 810 0 1 {name=l51 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 620 780 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 780 0 0 {name=Sb_cmc_p_p L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 920 750 0 1 {name=l53 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 880 780 0 0 {name=l54 sig_type=std_logic lab=cmb_b}
C {devices/lab_pin.sym} 920 810 0 1 {name=l55 sig_type=std_logic lab=refp_b}
C {devices/lab_pin.sym} 920 780 0 1 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 780 0 0 {name=Sb_out_n_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l57 sig_type=std_logic lab=refn_a}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l58 sig_type=std_logic lab=cmb}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l59 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 780 0 0 {name=Sb_out_n_p L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l61 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1480 780 0 0 {name=l62 sig_type=std_logic lab=cmb_b}
C {devices/lab_pin.sym} 1520 810 0 1 {name=l63 sig_type=std_logic lab=refn_a}
C {devices/lab_pin.sym} 1520 780 0 1 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 780 0 0 {name=Sb_cmc_n_n L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 750 0 1 {name=l65 sig_type=std_logic lab=refn_b}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l66 sig_type=std_logic lab=cmb}
C {devices/lab_pin.sym} 1820 810 0 1 {name=l67 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 1820 780 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 780 0 0 {name=Sb_cmc_n_p L=0.35 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2120 750 0 1 {name=l69 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 2080 780 0 0 {name=l70 sig_type=std_logic lab=cmb_b}
C {devices/lab_pin.sym} 2120 810 0 1 {name=l71 sig_type=std_logic lab=refn_b}
C {devices/lab_pin.sym} 2120 780 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {estimated wire loads} -60 950 0 0 0.4 0.4 {layer=4}
C {devices/capa.sym} 0 1040 0 0 {name=cw_vcmc m=1 value=3f}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l73 sig_type=std_logic lab=vcmc}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l74 sig_type=std_logic lab=vss}
T {estimated wire load} -40 1085 0 0 0.2 0.2 {}
