v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Switch drivers: each logic net d_NAME becomes NAME and NAME_b, full swing. Cells are sized for the gate load of each net.} 0 -200 0 0 0.5 0.5 {}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 0 0 0 {name=p3 lab=d_phi1}
C {devices/ipin.sym} -400 60 0 0 {name=p4 lab=d_phi1e}
C {devices/ipin.sym} -400 120 0 0 {name=p5 lab=d_hold}
C {devices/ipin.sym} -400 180 0 0 {name=p6 lab=d_strobe}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=d_phi2b}
C {devices/ipin.sym} -400 300 0 0 {name=p8 lab=d_phi2}
C {devices/ipin.sym} -400 360 0 0 {name=p9 lab=d_phi2d}
C {devices/ipin.sym} -400 420 0 0 {name=p10 lab=d_cma}
C {devices/ipin.sym} -400 480 0 0 {name=p11 lab=d_cmb}
C {devices/ipin.sym} -400 540 0 0 {name=p12 lab=d_rsti}
C {devices/ipin.sym} -400 600 0 0 {name=p13 lab=d_up2}
C {devices/ipin.sym} -400 660 0 0 {name=p14 lab=d_up1}
C {devices/ipin.sym} -400 720 0 0 {name=p15 lab=d_up0}
C {devices/ipin.sym} -400 780 0 0 {name=p16 lab=d_dn2}
C {devices/ipin.sym} -400 840 0 0 {name=p17 lab=d_dn1}
C {devices/ipin.sym} -400 900 0 0 {name=p18 lab=d_dn0}
C {devices/ipin.sym} -400 960 0 0 {name=p19 lab=d_mid2}
C {devices/ipin.sym} -400 1020 0 0 {name=p20 lab=d_mid1}
C {devices/ipin.sym} -400 1080 0 0 {name=p21 lab=d_mid0}
C {devices/ipin.sym} -400 1140 0 0 {name=p22 lab=d_dac_up0}
C {devices/ipin.sym} -400 1200 0 0 {name=p23 lab=d_dac_up1}
C {devices/ipin.sym} -400 1260 0 0 {name=p24 lab=d_dac_up2}
C {devices/ipin.sym} -400 1320 0 0 {name=p25 lab=d_dac_up3}
C {devices/ipin.sym} -400 1380 0 0 {name=p26 lab=d_dac_up4}
C {devices/ipin.sym} -400 1440 0 0 {name=p27 lab=d_dac_up5}
C {devices/ipin.sym} -400 1500 0 0 {name=p28 lab=d_dac_up6}
C {devices/ipin.sym} -400 1560 0 0 {name=p29 lab=d_dac_up7}
C {devices/ipin.sym} -400 1620 0 0 {name=p30 lab=d_dac_up8}
C {devices/ipin.sym} -400 1680 0 0 {name=p31 lab=d_dac_up9}
C {devices/ipin.sym} -400 1740 0 0 {name=p32 lab=d_dac_up10}
C {devices/ipin.sym} -400 1800 0 0 {name=p33 lab=d_dac_up11}
C {devices/ipin.sym} -400 1860 0 0 {name=p34 lab=d_dac_up12}
C {devices/ipin.sym} -400 1920 0 0 {name=p35 lab=d_dac_up13}
C {devices/ipin.sym} -400 1980 0 0 {name=p36 lab=d_dac_up14}
C {devices/ipin.sym} -400 2040 0 0 {name=p37 lab=d_dac_dn0}
C {devices/ipin.sym} -400 2100 0 0 {name=p38 lab=d_dac_dn1}
C {devices/ipin.sym} -400 2160 0 0 {name=p39 lab=d_dac_dn2}
C {devices/ipin.sym} -400 2220 0 0 {name=p40 lab=d_dac_dn3}
C {devices/ipin.sym} -400 2280 0 0 {name=p41 lab=d_dac_dn4}
C {devices/ipin.sym} -400 2340 0 0 {name=p42 lab=d_dac_dn5}
C {devices/ipin.sym} -400 2400 0 0 {name=p43 lab=d_dac_dn6}
C {devices/ipin.sym} -400 2460 0 0 {name=p44 lab=d_dac_dn7}
C {devices/ipin.sym} -400 2520 0 0 {name=p45 lab=d_dac_dn8}
C {devices/ipin.sym} -400 2580 0 0 {name=p46 lab=d_dac_dn9}
C {devices/ipin.sym} -400 2640 0 0 {name=p47 lab=d_dac_dn10}
C {devices/ipin.sym} -400 2700 0 0 {name=p48 lab=d_dac_dn11}
C {devices/ipin.sym} -400 2760 0 0 {name=p49 lab=d_dac_dn12}
C {devices/ipin.sym} -400 2820 0 0 {name=p50 lab=d_dac_dn13}
C {devices/ipin.sym} -400 2880 0 0 {name=p51 lab=d_dac_dn14}
C {devices/opin.sym} 700 -20 0 0 {name=p52 lab=phi1}
C {devices/opin.sym} 700 20 0 0 {name=p53 lab=phi1_b}
C {devices/opin.sym} 700 40 0 0 {name=p54 lab=phi1e}
C {devices/opin.sym} 700 80 0 0 {name=p55 lab=phi1e_b}
C {devices/opin.sym} 700 100 0 0 {name=p56 lab=hold}
C {devices/opin.sym} 700 140 0 0 {name=p57 lab=hold_b}
C {devices/opin.sym} 700 160 0 0 {name=p58 lab=strobe}
C {devices/opin.sym} 700 200 0 0 {name=p59 lab=strobe_b}
C {devices/opin.sym} 700 220 0 0 {name=p60 lab=phi2b}
C {devices/opin.sym} 700 260 0 0 {name=p61 lab=phi2b_b}
C {devices/opin.sym} 700 280 0 0 {name=p62 lab=phi2}
C {devices/opin.sym} 700 320 0 0 {name=p63 lab=phi2_b}
C {devices/opin.sym} 700 340 0 0 {name=p64 lab=phi2d}
C {devices/opin.sym} 700 380 0 0 {name=p65 lab=phi2d_b}
C {devices/opin.sym} 700 400 0 0 {name=p66 lab=cma}
C {devices/opin.sym} 700 440 0 0 {name=p67 lab=cma_b}
C {devices/opin.sym} 700 460 0 0 {name=p68 lab=cmb}
C {devices/opin.sym} 700 500 0 0 {name=p69 lab=cmb_b}
C {devices/opin.sym} 700 520 0 0 {name=p70 lab=rsti}
C {devices/opin.sym} 700 560 0 0 {name=p71 lab=rsti_b}
C {devices/opin.sym} 700 580 0 0 {name=p72 lab=up2}
C {devices/opin.sym} 700 620 0 0 {name=p73 lab=up2_b}
C {devices/opin.sym} 700 640 0 0 {name=p74 lab=up1}
C {devices/opin.sym} 700 680 0 0 {name=p75 lab=up1_b}
C {devices/opin.sym} 700 700 0 0 {name=p76 lab=up0}
C {devices/opin.sym} 700 740 0 0 {name=p77 lab=up0_b}
C {devices/opin.sym} 700 760 0 0 {name=p78 lab=dn2}
C {devices/opin.sym} 700 800 0 0 {name=p79 lab=dn2_b}
C {devices/opin.sym} 700 820 0 0 {name=p80 lab=dn1}
C {devices/opin.sym} 700 860 0 0 {name=p81 lab=dn1_b}
C {devices/opin.sym} 700 880 0 0 {name=p82 lab=dn0}
C {devices/opin.sym} 700 920 0 0 {name=p83 lab=dn0_b}
C {devices/opin.sym} 700 940 0 0 {name=p84 lab=mid2}
C {devices/opin.sym} 700 980 0 0 {name=p85 lab=mid2_b}
C {devices/opin.sym} 700 1000 0 0 {name=p86 lab=mid1}
C {devices/opin.sym} 700 1040 0 0 {name=p87 lab=mid1_b}
C {devices/opin.sym} 700 1060 0 0 {name=p88 lab=mid0}
C {devices/opin.sym} 700 1100 0 0 {name=p89 lab=mid0_b}
C {devices/opin.sym} 700 1120 0 0 {name=p90 lab=dac_up0}
C {devices/opin.sym} 700 1160 0 0 {name=p91 lab=dac_up0_b}
C {devices/opin.sym} 700 1180 0 0 {name=p92 lab=dac_up1}
C {devices/opin.sym} 700 1220 0 0 {name=p93 lab=dac_up1_b}
C {devices/opin.sym} 700 1240 0 0 {name=p94 lab=dac_up2}
C {devices/opin.sym} 700 1280 0 0 {name=p95 lab=dac_up2_b}
C {devices/opin.sym} 700 1300 0 0 {name=p96 lab=dac_up3}
C {devices/opin.sym} 700 1340 0 0 {name=p97 lab=dac_up3_b}
C {devices/opin.sym} 700 1360 0 0 {name=p98 lab=dac_up4}
C {devices/opin.sym} 700 1400 0 0 {name=p99 lab=dac_up4_b}
C {devices/opin.sym} 700 1420 0 0 {name=p100 lab=dac_up5}
C {devices/opin.sym} 700 1460 0 0 {name=p101 lab=dac_up5_b}
C {devices/opin.sym} 700 1480 0 0 {name=p102 lab=dac_up6}
C {devices/opin.sym} 700 1520 0 0 {name=p103 lab=dac_up6_b}
C {devices/opin.sym} 700 1540 0 0 {name=p104 lab=dac_up7}
C {devices/opin.sym} 700 1580 0 0 {name=p105 lab=dac_up7_b}
C {devices/opin.sym} 700 1600 0 0 {name=p106 lab=dac_up8}
C {devices/opin.sym} 700 1640 0 0 {name=p107 lab=dac_up8_b}
C {devices/opin.sym} 700 1660 0 0 {name=p108 lab=dac_up9}
C {devices/opin.sym} 700 1700 0 0 {name=p109 lab=dac_up9_b}
C {devices/opin.sym} 700 1720 0 0 {name=p110 lab=dac_up10}
C {devices/opin.sym} 700 1760 0 0 {name=p111 lab=dac_up10_b}
C {devices/opin.sym} 700 1780 0 0 {name=p112 lab=dac_up11}
C {devices/opin.sym} 700 1820 0 0 {name=p113 lab=dac_up11_b}
C {devices/opin.sym} 700 1840 0 0 {name=p114 lab=dac_up12}
C {devices/opin.sym} 700 1880 0 0 {name=p115 lab=dac_up12_b}
C {devices/opin.sym} 700 1900 0 0 {name=p116 lab=dac_up13}
C {devices/opin.sym} 700 1940 0 0 {name=p117 lab=dac_up13_b}
C {devices/opin.sym} 700 1960 0 0 {name=p118 lab=dac_up14}
C {devices/opin.sym} 700 2000 0 0 {name=p119 lab=dac_up14_b}
C {devices/opin.sym} 700 2020 0 0 {name=p120 lab=dac_dn0}
C {devices/opin.sym} 700 2060 0 0 {name=p121 lab=dac_dn0_b}
C {devices/opin.sym} 700 2080 0 0 {name=p122 lab=dac_dn1}
C {devices/opin.sym} 700 2120 0 0 {name=p123 lab=dac_dn1_b}
C {devices/opin.sym} 700 2140 0 0 {name=p124 lab=dac_dn2}
C {devices/opin.sym} 700 2180 0 0 {name=p125 lab=dac_dn2_b}
C {devices/opin.sym} 700 2200 0 0 {name=p126 lab=dac_dn3}
C {devices/opin.sym} 700 2240 0 0 {name=p127 lab=dac_dn3_b}
C {devices/opin.sym} 700 2260 0 0 {name=p128 lab=dac_dn4}
C {devices/opin.sym} 700 2300 0 0 {name=p129 lab=dac_dn4_b}
C {devices/opin.sym} 700 2320 0 0 {name=p130 lab=dac_dn5}
C {devices/opin.sym} 700 2360 0 0 {name=p131 lab=dac_dn5_b}
C {devices/opin.sym} 700 2380 0 0 {name=p132 lab=dac_dn6}
C {devices/opin.sym} 700 2420 0 0 {name=p133 lab=dac_dn6_b}
C {devices/opin.sym} 700 2440 0 0 {name=p134 lab=dac_dn7}
C {devices/opin.sym} 700 2480 0 0 {name=p135 lab=dac_dn7_b}
C {devices/opin.sym} 700 2500 0 0 {name=p136 lab=dac_dn8}
C {devices/opin.sym} 700 2540 0 0 {name=p137 lab=dac_dn8_b}
C {devices/opin.sym} 700 2560 0 0 {name=p138 lab=dac_dn9}
C {devices/opin.sym} 700 2600 0 0 {name=p139 lab=dac_dn9_b}
C {devices/opin.sym} 700 2620 0 0 {name=p140 lab=dac_dn10}
C {devices/opin.sym} 700 2660 0 0 {name=p141 lab=dac_dn10_b}
C {devices/opin.sym} 700 2680 0 0 {name=p142 lab=dac_dn11}
C {devices/opin.sym} 700 2720 0 0 {name=p143 lab=dac_dn11_b}
C {devices/opin.sym} 700 2740 0 0 {name=p144 lab=dac_dn12}
C {devices/opin.sym} 700 2780 0 0 {name=p145 lab=dac_dn12_b}
C {devices/opin.sym} 700 2800 0 0 {name=p146 lab=dac_dn13}
C {devices/opin.sym} 700 2840 0 0 {name=p147 lab=dac_dn13_b}
C {devices/opin.sym} 700 2860 0 0 {name=p148 lab=dac_dn14}
C {devices/opin.sym} 700 2900 0 0 {name=p149 lab=dac_dn14_b}
C {sky130_stdcells/buf_8.sym} 200 -20 0 0 {name=x1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 -20 0 0 {name=l1 sig_type=std_logic lab=phi1_s}
C {devices/lab_pin.sym} 240 -20 0 0 {name=l2 sig_type=std_logic lab=phi1}
C {sky130_stdcells/inv_8.sym} 200 20 0 0 {name=x2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 20 0 0 {name=l3 sig_type=std_logic lab=phi1_s}
C {devices/lab_pin.sym} 240 20 0 0 {name=l4 sig_type=std_logic lab=phi1_b}
T {phi1: about 160 fF: 30 DAC bottom-plate TGs, both bootstrap switches, the X1 and X2 sub-array switches, Cs2, wire; buf_8 and inv_8 behind the pre-driver (right)} 300 -30 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_4.sym} 200 40 0 0 {name=x3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 40 0 0 {name=l5 sig_type=std_logic lab=d_phi1e}
C {devices/lab_pin.sym} 240 40 0 0 {name=l6 sig_type=std_logic lab=phi1e}
C {sky130_stdcells/inv_4.sym} 200 80 0 0 {name=x4 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 80 0 0 {name=l7 sig_type=std_logic lab=d_phi1e}
C {devices/lab_pin.sym} 240 80 0 0 {name=l8 sig_type=std_logic lab=phi1e_b}
T {phi1e: about 100 fF: Cs and DAC top-plate node to vcmi, Cs2 right plate, adder top plates, all wide TGs; buf_4 and inv_4} 300 30 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 200 100 0 0 {name=x5 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 100 0 0 {name=l9 sig_type=std_logic lab=d_hold}
C {devices/lab_pin.sym} 240 100 0 0 {name=l10 sig_type=std_logic lab=hold}
C {sky130_stdcells/inv_2.sym} 200 140 0 0 {name=x6 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 140 0 0 {name=l11 sig_type=std_logic lab=d_hold}
C {devices/lab_pin.sym} 240 140 0 0 {name=l12 sig_type=std_logic lab=hold_b}
T {hold: about 15 fF: two small TGs on the fixed X2 units; buf_2 and inv_2} 300 90 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_4.sym} 200 160 0 0 {name=x7 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 160 0 0 {name=l13 sig_type=std_logic lab=d_strobe}
C {devices/lab_pin.sym} 240 160 0 0 {name=l14 sig_type=std_logic lab=strobe}
C {sky130_stdcells/inv_4.sym} 200 200 0 0 {name=x8 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 200 0 0 {name=l15 sig_type=std_logic lab=d_strobe}
C {devices/lab_pin.sym} 240 200 0 0 {name=l16 sig_type=std_logic lab=strobe_b}
T {strobe: about 60 fF: StrongARM tail and four reset devices; buf_4 and inv_4} 300 150 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 200 220 0 0 {name=x9 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 220 0 0 {name=l17 sig_type=std_logic lab=d_phi2b}
C {devices/lab_pin.sym} 240 220 0 0 {name=l18 sig_type=std_logic lab=phi2b}
C {sky130_stdcells/inv_2.sym} 200 260 0 0 {name=x10 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 260 0 0 {name=l19 sig_type=std_logic lab=d_phi2b}
C {devices/lab_pin.sym} 240 260 0 0 {name=l20 sig_type=std_logic lab=phi2b_b}
T {phi2b: about 30 fF: four int2 switches; buf_2 and inv_2} 300 210 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_4.sym} 200 280 0 0 {name=x11 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 280 0 0 {name=l21 sig_type=std_logic lab=d_phi2}
C {devices/lab_pin.sym} 240 280 0 0 {name=l22 sig_type=std_logic lab=phi2}
C {sky130_stdcells/inv_4.sym} 200 320 0 0 {name=x12 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 320 0 0 {name=l23 sig_type=std_logic lab=d_phi2}
C {devices/lab_pin.sym} 240 320 0 0 {name=l24 sig_type=std_logic lab=phi2_b}
T {phi2: about 60 fF: Cs and DAC top-plate node to OTA1 input; buf_4 and inv_4} 300 270 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_4.sym} 200 340 0 0 {name=x13 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 340 0 0 {name=l25 sig_type=std_logic lab=d_phi2d}
C {devices/lab_pin.sym} 240 340 0 0 {name=l26 sig_type=std_logic lab=phi2d}
C {sky130_stdcells/inv_4.sym} 200 380 0 0 {name=x14 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 380 0 0 {name=l27 sig_type=std_logic lab=d_phi2d}
C {devices/lab_pin.sym} 240 380 0 0 {name=l28 sig_type=std_logic lab=phi2d_b}
T {phi2d: about 80 fF: Cs left plates to vcm, TGs sized for 5 kOhm at ss_cold; buf_4 and inv_4} 300 330 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 200 400 0 0 {name=x15 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 400 0 0 {name=l29 sig_type=std_logic lab=d_cma}
C {devices/lab_pin.sym} 240 400 0 0 {name=l30 sig_type=std_logic lab=cma}
C {sky130_stdcells/inv_2.sym} 200 440 0 0 {name=x16 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 440 0 0 {name=l31 sig_type=std_logic lab=d_cma}
C {devices/lab_pin.sym} 240 440 0 0 {name=l32 sig_type=std_logic lab=cma_b}
T {cma: about 30 fF: CMFB refresh switches of both OTAs; buf_2 and inv_2} 300 390 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 200 460 0 0 {name=x17 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 460 0 0 {name=l33 sig_type=std_logic lab=d_cmb}
C {devices/lab_pin.sym} 240 460 0 0 {name=l34 sig_type=std_logic lab=cmb}
C {sky130_stdcells/inv_2.sym} 200 500 0 0 {name=x18 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 500 0 0 {name=l35 sig_type=std_logic lab=d_cmb}
C {devices/lab_pin.sym} 240 500 0 0 {name=l36 sig_type=std_logic lab=cmb_b}
T {cmb: about 30 fF: CMFB refresh switches of both OTAs; buf_2 and inv_2} 300 450 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_4.sym} 200 520 0 0 {name=x19 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 520 0 0 {name=l37 sig_type=std_logic lab=d_rsti}
C {devices/lab_pin.sym} 240 520 0 0 {name=l38 sig_type=std_logic lab=rsti}
C {sky130_stdcells/inv_4.sym} 200 560 0 0 {name=x20 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 560 0 0 {name=l39 sig_type=std_logic lab=d_rsti}
C {devices/lab_pin.sym} 240 560 0 0 {name=l40 sig_type=std_logic lab=rsti_b}
T {rsti: about 60 fF: output shorts and input ties of both integrators; buf_4 and inv_4} 300 510 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 200 580 0 0 {name=x21 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 580 0 0 {name=l41 sig_type=std_logic lab=d_up2}
C {devices/lab_pin.sym} 240 580 0 0 {name=l42 sig_type=std_logic lab=up2}
C {sky130_stdcells/inv_2.sym} 200 620 0 0 {name=x22 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 620 0 0 {name=l43 sig_type=std_logic lab=d_up2}
C {devices/lab_pin.sym} 240 620 0 0 {name=l44 sig_type=std_logic lab=up2_b}
T {up, dn, mid: about 15 fF each, the bottom-plate TGs of one sub-array on both sides; buf_2 and inv_2} 300 570 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_2.sym} 200 640 0 0 {name=x23 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 640 0 0 {name=l45 sig_type=std_logic lab=d_up1}
C {devices/lab_pin.sym} 240 640 0 0 {name=l46 sig_type=std_logic lab=up1}
C {sky130_stdcells/inv_2.sym} 200 680 0 0 {name=x24 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 680 0 0 {name=l47 sig_type=std_logic lab=d_up1}
C {devices/lab_pin.sym} 240 680 0 0 {name=l48 sig_type=std_logic lab=up1_b}
C {sky130_stdcells/buf_2.sym} 200 700 0 0 {name=x25 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 700 0 0 {name=l49 sig_type=std_logic lab=d_up0}
C {devices/lab_pin.sym} 240 700 0 0 {name=l50 sig_type=std_logic lab=up0}
C {sky130_stdcells/inv_2.sym} 200 740 0 0 {name=x26 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 740 0 0 {name=l51 sig_type=std_logic lab=d_up0}
C {devices/lab_pin.sym} 240 740 0 0 {name=l52 sig_type=std_logic lab=up0_b}
C {sky130_stdcells/buf_2.sym} 200 760 0 0 {name=x27 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 760 0 0 {name=l53 sig_type=std_logic lab=d_dn2}
C {devices/lab_pin.sym} 240 760 0 0 {name=l54 sig_type=std_logic lab=dn2}
C {sky130_stdcells/inv_2.sym} 200 800 0 0 {name=x28 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 800 0 0 {name=l55 sig_type=std_logic lab=d_dn2}
C {devices/lab_pin.sym} 240 800 0 0 {name=l56 sig_type=std_logic lab=dn2_b}
C {sky130_stdcells/buf_2.sym} 200 820 0 0 {name=x29 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 820 0 0 {name=l57 sig_type=std_logic lab=d_dn1}
C {devices/lab_pin.sym} 240 820 0 0 {name=l58 sig_type=std_logic lab=dn1}
C {sky130_stdcells/inv_2.sym} 200 860 0 0 {name=x30 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 860 0 0 {name=l59 sig_type=std_logic lab=d_dn1}
C {devices/lab_pin.sym} 240 860 0 0 {name=l60 sig_type=std_logic lab=dn1_b}
C {sky130_stdcells/buf_2.sym} 200 880 0 0 {name=x31 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 880 0 0 {name=l61 sig_type=std_logic lab=d_dn0}
C {devices/lab_pin.sym} 240 880 0 0 {name=l62 sig_type=std_logic lab=dn0}
C {sky130_stdcells/inv_2.sym} 200 920 0 0 {name=x32 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 920 0 0 {name=l63 sig_type=std_logic lab=d_dn0}
C {devices/lab_pin.sym} 240 920 0 0 {name=l64 sig_type=std_logic lab=dn0_b}
C {sky130_stdcells/buf_2.sym} 200 940 0 0 {name=x33 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 940 0 0 {name=l65 sig_type=std_logic lab=d_mid2}
C {devices/lab_pin.sym} 240 940 0 0 {name=l66 sig_type=std_logic lab=mid2}
C {sky130_stdcells/inv_2.sym} 200 980 0 0 {name=x34 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 980 0 0 {name=l67 sig_type=std_logic lab=d_mid2}
C {devices/lab_pin.sym} 240 980 0 0 {name=l68 sig_type=std_logic lab=mid2_b}
C {sky130_stdcells/buf_2.sym} 200 1000 0 0 {name=x35 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1000 0 0 {name=l69 sig_type=std_logic lab=d_mid1}
C {devices/lab_pin.sym} 240 1000 0 0 {name=l70 sig_type=std_logic lab=mid1}
C {sky130_stdcells/inv_2.sym} 200 1040 0 0 {name=x36 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1040 0 0 {name=l71 sig_type=std_logic lab=d_mid1}
C {devices/lab_pin.sym} 240 1040 0 0 {name=l72 sig_type=std_logic lab=mid1_b}
C {sky130_stdcells/buf_2.sym} 200 1060 0 0 {name=x37 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1060 0 0 {name=l73 sig_type=std_logic lab=d_mid0}
C {devices/lab_pin.sym} 240 1060 0 0 {name=l74 sig_type=std_logic lab=mid0}
C {sky130_stdcells/inv_2.sym} 200 1100 0 0 {name=x38 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1100 0 0 {name=l75 sig_type=std_logic lab=d_mid0}
C {devices/lab_pin.sym} 240 1100 0 0 {name=l76 sig_type=std_logic lab=mid0_b}
C {sky130_stdcells/buf_1.sym} 200 1120 0 0 {name=x39 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1120 0 0 {name=l77 sig_type=std_logic lab=d_dac_up0}
C {devices/lab_pin.sym} 240 1120 0 0 {name=l78 sig_type=std_logic lab=dac_up0}
C {sky130_stdcells/inv_1.sym} 200 1160 0 0 {name=x40 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1160 0 0 {name=l79 sig_type=std_logic lab=d_dac_up0}
C {devices/lab_pin.sym} 240 1160 0 0 {name=l80 sig_type=std_logic lab=dac_up0_b}
T {dac_up, dac_dn: about 8 fF each, the rail switches of one DAC element on both sides; buf_1 and inv_1} 300 1110 0 0 0.3 0.3 {}
C {sky130_stdcells/buf_1.sym} 200 1180 0 0 {name=x41 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1180 0 0 {name=l81 sig_type=std_logic lab=d_dac_up1}
C {devices/lab_pin.sym} 240 1180 0 0 {name=l82 sig_type=std_logic lab=dac_up1}
C {sky130_stdcells/inv_1.sym} 200 1220 0 0 {name=x42 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1220 0 0 {name=l83 sig_type=std_logic lab=d_dac_up1}
C {devices/lab_pin.sym} 240 1220 0 0 {name=l84 sig_type=std_logic lab=dac_up1_b}
C {sky130_stdcells/buf_1.sym} 200 1240 0 0 {name=x43 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1240 0 0 {name=l85 sig_type=std_logic lab=d_dac_up2}
C {devices/lab_pin.sym} 240 1240 0 0 {name=l86 sig_type=std_logic lab=dac_up2}
C {sky130_stdcells/inv_1.sym} 200 1280 0 0 {name=x44 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1280 0 0 {name=l87 sig_type=std_logic lab=d_dac_up2}
C {devices/lab_pin.sym} 240 1280 0 0 {name=l88 sig_type=std_logic lab=dac_up2_b}
C {sky130_stdcells/buf_1.sym} 200 1300 0 0 {name=x45 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1300 0 0 {name=l89 sig_type=std_logic lab=d_dac_up3}
C {devices/lab_pin.sym} 240 1300 0 0 {name=l90 sig_type=std_logic lab=dac_up3}
C {sky130_stdcells/inv_1.sym} 200 1340 0 0 {name=x46 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1340 0 0 {name=l91 sig_type=std_logic lab=d_dac_up3}
C {devices/lab_pin.sym} 240 1340 0 0 {name=l92 sig_type=std_logic lab=dac_up3_b}
C {sky130_stdcells/buf_1.sym} 200 1360 0 0 {name=x47 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1360 0 0 {name=l93 sig_type=std_logic lab=d_dac_up4}
C {devices/lab_pin.sym} 240 1360 0 0 {name=l94 sig_type=std_logic lab=dac_up4}
C {sky130_stdcells/inv_1.sym} 200 1400 0 0 {name=x48 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1400 0 0 {name=l95 sig_type=std_logic lab=d_dac_up4}
C {devices/lab_pin.sym} 240 1400 0 0 {name=l96 sig_type=std_logic lab=dac_up4_b}
C {sky130_stdcells/buf_1.sym} 200 1420 0 0 {name=x49 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1420 0 0 {name=l97 sig_type=std_logic lab=d_dac_up5}
C {devices/lab_pin.sym} 240 1420 0 0 {name=l98 sig_type=std_logic lab=dac_up5}
C {sky130_stdcells/inv_1.sym} 200 1460 0 0 {name=x50 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1460 0 0 {name=l99 sig_type=std_logic lab=d_dac_up5}
C {devices/lab_pin.sym} 240 1460 0 0 {name=l100 sig_type=std_logic lab=dac_up5_b}
C {sky130_stdcells/buf_1.sym} 200 1480 0 0 {name=x51 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1480 0 0 {name=l101 sig_type=std_logic lab=d_dac_up6}
C {devices/lab_pin.sym} 240 1480 0 0 {name=l102 sig_type=std_logic lab=dac_up6}
C {sky130_stdcells/inv_1.sym} 200 1520 0 0 {name=x52 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1520 0 0 {name=l103 sig_type=std_logic lab=d_dac_up6}
C {devices/lab_pin.sym} 240 1520 0 0 {name=l104 sig_type=std_logic lab=dac_up6_b}
C {sky130_stdcells/buf_1.sym} 200 1540 0 0 {name=x53 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1540 0 0 {name=l105 sig_type=std_logic lab=d_dac_up7}
C {devices/lab_pin.sym} 240 1540 0 0 {name=l106 sig_type=std_logic lab=dac_up7}
C {sky130_stdcells/inv_1.sym} 200 1580 0 0 {name=x54 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1580 0 0 {name=l107 sig_type=std_logic lab=d_dac_up7}
C {devices/lab_pin.sym} 240 1580 0 0 {name=l108 sig_type=std_logic lab=dac_up7_b}
C {sky130_stdcells/buf_1.sym} 200 1600 0 0 {name=x55 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1600 0 0 {name=l109 sig_type=std_logic lab=d_dac_up8}
C {devices/lab_pin.sym} 240 1600 0 0 {name=l110 sig_type=std_logic lab=dac_up8}
C {sky130_stdcells/inv_1.sym} 200 1640 0 0 {name=x56 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1640 0 0 {name=l111 sig_type=std_logic lab=d_dac_up8}
C {devices/lab_pin.sym} 240 1640 0 0 {name=l112 sig_type=std_logic lab=dac_up8_b}
C {sky130_stdcells/buf_1.sym} 200 1660 0 0 {name=x57 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1660 0 0 {name=l113 sig_type=std_logic lab=d_dac_up9}
C {devices/lab_pin.sym} 240 1660 0 0 {name=l114 sig_type=std_logic lab=dac_up9}
C {sky130_stdcells/inv_1.sym} 200 1700 0 0 {name=x58 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1700 0 0 {name=l115 sig_type=std_logic lab=d_dac_up9}
C {devices/lab_pin.sym} 240 1700 0 0 {name=l116 sig_type=std_logic lab=dac_up9_b}
C {sky130_stdcells/buf_1.sym} 200 1720 0 0 {name=x59 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1720 0 0 {name=l117 sig_type=std_logic lab=d_dac_up10}
C {devices/lab_pin.sym} 240 1720 0 0 {name=l118 sig_type=std_logic lab=dac_up10}
C {sky130_stdcells/inv_1.sym} 200 1760 0 0 {name=x60 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1760 0 0 {name=l119 sig_type=std_logic lab=d_dac_up10}
C {devices/lab_pin.sym} 240 1760 0 0 {name=l120 sig_type=std_logic lab=dac_up10_b}
C {sky130_stdcells/buf_1.sym} 200 1780 0 0 {name=x61 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1780 0 0 {name=l121 sig_type=std_logic lab=d_dac_up11}
C {devices/lab_pin.sym} 240 1780 0 0 {name=l122 sig_type=std_logic lab=dac_up11}
C {sky130_stdcells/inv_1.sym} 200 1820 0 0 {name=x62 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1820 0 0 {name=l123 sig_type=std_logic lab=d_dac_up11}
C {devices/lab_pin.sym} 240 1820 0 0 {name=l124 sig_type=std_logic lab=dac_up11_b}
C {sky130_stdcells/buf_1.sym} 200 1840 0 0 {name=x63 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1840 0 0 {name=l125 sig_type=std_logic lab=d_dac_up12}
C {devices/lab_pin.sym} 240 1840 0 0 {name=l126 sig_type=std_logic lab=dac_up12}
C {sky130_stdcells/inv_1.sym} 200 1880 0 0 {name=x64 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1880 0 0 {name=l127 sig_type=std_logic lab=d_dac_up12}
C {devices/lab_pin.sym} 240 1880 0 0 {name=l128 sig_type=std_logic lab=dac_up12_b}
C {sky130_stdcells/buf_1.sym} 200 1900 0 0 {name=x65 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1900 0 0 {name=l129 sig_type=std_logic lab=d_dac_up13}
C {devices/lab_pin.sym} 240 1900 0 0 {name=l130 sig_type=std_logic lab=dac_up13}
C {sky130_stdcells/inv_1.sym} 200 1940 0 0 {name=x66 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1940 0 0 {name=l131 sig_type=std_logic lab=d_dac_up13}
C {devices/lab_pin.sym} 240 1940 0 0 {name=l132 sig_type=std_logic lab=dac_up13_b}
C {sky130_stdcells/buf_1.sym} 200 1960 0 0 {name=x67 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 1960 0 0 {name=l133 sig_type=std_logic lab=d_dac_up14}
C {devices/lab_pin.sym} 240 1960 0 0 {name=l134 sig_type=std_logic lab=dac_up14}
C {sky130_stdcells/inv_1.sym} 200 2000 0 0 {name=x68 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2000 0 0 {name=l135 sig_type=std_logic lab=d_dac_up14}
C {devices/lab_pin.sym} 240 2000 0 0 {name=l136 sig_type=std_logic lab=dac_up14_b}
C {sky130_stdcells/buf_1.sym} 200 2020 0 0 {name=x69 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2020 0 0 {name=l137 sig_type=std_logic lab=d_dac_dn0}
C {devices/lab_pin.sym} 240 2020 0 0 {name=l138 sig_type=std_logic lab=dac_dn0}
C {sky130_stdcells/inv_1.sym} 200 2060 0 0 {name=x70 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2060 0 0 {name=l139 sig_type=std_logic lab=d_dac_dn0}
C {devices/lab_pin.sym} 240 2060 0 0 {name=l140 sig_type=std_logic lab=dac_dn0_b}
C {sky130_stdcells/buf_1.sym} 200 2080 0 0 {name=x71 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2080 0 0 {name=l141 sig_type=std_logic lab=d_dac_dn1}
C {devices/lab_pin.sym} 240 2080 0 0 {name=l142 sig_type=std_logic lab=dac_dn1}
C {sky130_stdcells/inv_1.sym} 200 2120 0 0 {name=x72 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2120 0 0 {name=l143 sig_type=std_logic lab=d_dac_dn1}
C {devices/lab_pin.sym} 240 2120 0 0 {name=l144 sig_type=std_logic lab=dac_dn1_b}
C {sky130_stdcells/buf_1.sym} 200 2140 0 0 {name=x73 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2140 0 0 {name=l145 sig_type=std_logic lab=d_dac_dn2}
C {devices/lab_pin.sym} 240 2140 0 0 {name=l146 sig_type=std_logic lab=dac_dn2}
C {sky130_stdcells/inv_1.sym} 200 2180 0 0 {name=x74 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2180 0 0 {name=l147 sig_type=std_logic lab=d_dac_dn2}
C {devices/lab_pin.sym} 240 2180 0 0 {name=l148 sig_type=std_logic lab=dac_dn2_b}
C {sky130_stdcells/buf_1.sym} 200 2200 0 0 {name=x75 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2200 0 0 {name=l149 sig_type=std_logic lab=d_dac_dn3}
C {devices/lab_pin.sym} 240 2200 0 0 {name=l150 sig_type=std_logic lab=dac_dn3}
C {sky130_stdcells/inv_1.sym} 200 2240 0 0 {name=x76 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2240 0 0 {name=l151 sig_type=std_logic lab=d_dac_dn3}
C {devices/lab_pin.sym} 240 2240 0 0 {name=l152 sig_type=std_logic lab=dac_dn3_b}
C {sky130_stdcells/buf_1.sym} 200 2260 0 0 {name=x77 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2260 0 0 {name=l153 sig_type=std_logic lab=d_dac_dn4}
C {devices/lab_pin.sym} 240 2260 0 0 {name=l154 sig_type=std_logic lab=dac_dn4}
C {sky130_stdcells/inv_1.sym} 200 2300 0 0 {name=x78 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2300 0 0 {name=l155 sig_type=std_logic lab=d_dac_dn4}
C {devices/lab_pin.sym} 240 2300 0 0 {name=l156 sig_type=std_logic lab=dac_dn4_b}
C {sky130_stdcells/buf_1.sym} 200 2320 0 0 {name=x79 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2320 0 0 {name=l157 sig_type=std_logic lab=d_dac_dn5}
C {devices/lab_pin.sym} 240 2320 0 0 {name=l158 sig_type=std_logic lab=dac_dn5}
C {sky130_stdcells/inv_1.sym} 200 2360 0 0 {name=x80 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2360 0 0 {name=l159 sig_type=std_logic lab=d_dac_dn5}
C {devices/lab_pin.sym} 240 2360 0 0 {name=l160 sig_type=std_logic lab=dac_dn5_b}
C {sky130_stdcells/buf_1.sym} 200 2380 0 0 {name=x81 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2380 0 0 {name=l161 sig_type=std_logic lab=d_dac_dn6}
C {devices/lab_pin.sym} 240 2380 0 0 {name=l162 sig_type=std_logic lab=dac_dn6}
C {sky130_stdcells/inv_1.sym} 200 2420 0 0 {name=x82 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2420 0 0 {name=l163 sig_type=std_logic lab=d_dac_dn6}
C {devices/lab_pin.sym} 240 2420 0 0 {name=l164 sig_type=std_logic lab=dac_dn6_b}
C {sky130_stdcells/buf_1.sym} 200 2440 0 0 {name=x83 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2440 0 0 {name=l165 sig_type=std_logic lab=d_dac_dn7}
C {devices/lab_pin.sym} 240 2440 0 0 {name=l166 sig_type=std_logic lab=dac_dn7}
C {sky130_stdcells/inv_1.sym} 200 2480 0 0 {name=x84 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2480 0 0 {name=l167 sig_type=std_logic lab=d_dac_dn7}
C {devices/lab_pin.sym} 240 2480 0 0 {name=l168 sig_type=std_logic lab=dac_dn7_b}
C {sky130_stdcells/buf_1.sym} 200 2500 0 0 {name=x85 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2500 0 0 {name=l169 sig_type=std_logic lab=d_dac_dn8}
C {devices/lab_pin.sym} 240 2500 0 0 {name=l170 sig_type=std_logic lab=dac_dn8}
C {sky130_stdcells/inv_1.sym} 200 2540 0 0 {name=x86 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2540 0 0 {name=l171 sig_type=std_logic lab=d_dac_dn8}
C {devices/lab_pin.sym} 240 2540 0 0 {name=l172 sig_type=std_logic lab=dac_dn8_b}
C {sky130_stdcells/buf_1.sym} 200 2560 0 0 {name=x87 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2560 0 0 {name=l173 sig_type=std_logic lab=d_dac_dn9}
C {devices/lab_pin.sym} 240 2560 0 0 {name=l174 sig_type=std_logic lab=dac_dn9}
C {sky130_stdcells/inv_1.sym} 200 2600 0 0 {name=x88 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2600 0 0 {name=l175 sig_type=std_logic lab=d_dac_dn9}
C {devices/lab_pin.sym} 240 2600 0 0 {name=l176 sig_type=std_logic lab=dac_dn9_b}
C {sky130_stdcells/buf_1.sym} 200 2620 0 0 {name=x89 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2620 0 0 {name=l177 sig_type=std_logic lab=d_dac_dn10}
C {devices/lab_pin.sym} 240 2620 0 0 {name=l178 sig_type=std_logic lab=dac_dn10}
C {sky130_stdcells/inv_1.sym} 200 2660 0 0 {name=x90 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2660 0 0 {name=l179 sig_type=std_logic lab=d_dac_dn10}
C {devices/lab_pin.sym} 240 2660 0 0 {name=l180 sig_type=std_logic lab=dac_dn10_b}
C {sky130_stdcells/buf_1.sym} 200 2680 0 0 {name=x91 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2680 0 0 {name=l181 sig_type=std_logic lab=d_dac_dn11}
C {devices/lab_pin.sym} 240 2680 0 0 {name=l182 sig_type=std_logic lab=dac_dn11}
C {sky130_stdcells/inv_1.sym} 200 2720 0 0 {name=x92 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2720 0 0 {name=l183 sig_type=std_logic lab=d_dac_dn11}
C {devices/lab_pin.sym} 240 2720 0 0 {name=l184 sig_type=std_logic lab=dac_dn11_b}
C {sky130_stdcells/buf_1.sym} 200 2740 0 0 {name=x93 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2740 0 0 {name=l185 sig_type=std_logic lab=d_dac_dn12}
C {devices/lab_pin.sym} 240 2740 0 0 {name=l186 sig_type=std_logic lab=dac_dn12}
C {sky130_stdcells/inv_1.sym} 200 2780 0 0 {name=x94 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2780 0 0 {name=l187 sig_type=std_logic lab=d_dac_dn12}
C {devices/lab_pin.sym} 240 2780 0 0 {name=l188 sig_type=std_logic lab=dac_dn12_b}
C {sky130_stdcells/buf_1.sym} 200 2800 0 0 {name=x95 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2800 0 0 {name=l189 sig_type=std_logic lab=d_dac_dn13}
C {devices/lab_pin.sym} 240 2800 0 0 {name=l190 sig_type=std_logic lab=dac_dn13}
C {sky130_stdcells/inv_1.sym} 200 2840 0 0 {name=x96 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2840 0 0 {name=l191 sig_type=std_logic lab=d_dac_dn13}
C {devices/lab_pin.sym} 240 2840 0 0 {name=l192 sig_type=std_logic lab=dac_dn13_b}
C {sky130_stdcells/buf_1.sym} 200 2860 0 0 {name=x97 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2860 0 0 {name=l193 sig_type=std_logic lab=d_dac_dn14}
C {devices/lab_pin.sym} 240 2860 0 0 {name=l194 sig_type=std_logic lab=dac_dn14}
C {sky130_stdcells/inv_1.sym} 200 2900 0 0 {name=x98 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 160 2900 0 0 {name=l195 sig_type=std_logic lab=d_dac_dn14}
C {devices/lab_pin.sym} 240 2900 0 0 {name=l196 sig_type=std_logic lab=dac_dn14_b}
T {phi1 pre-driver: the 160 fF net's final cells take their input from a slew-limited stage of their own, not from the logic's edge:} 1100 -200 0 0 0.3 0.3 {}
T {a fast edge into buf_8 and inv_8 couples through their Miller capacitance past the rails, and the bootstrapped switches' devices see it.} 1100 -180 0 0 0.3 0.3 {}
C {sky130_stdcells/inv_1.sym} 1200 -80 0 0 {name=x99 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 1160 -80 0 0 {name=l197 sig_type=std_logic lab=d_phi1}
C {devices/lab_pin.sym} 1240 -80 0 0 {name=l198 sig_type=std_logic lab=phi1_i}
T {inv_1: a 1x load for the logic's cell, and the polarity that the slow stage inverts back} 1300 -90 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 20 0 0 {name=Msn L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 nrd=0.6905 nrs=0.6905 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l199 sig_type=std_logic lab=phi1_s}
C {devices/lab_pin.sym} 1180 20 0 0 {name=l200 sig_type=std_logic lab=phi1_i}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l201 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l202 sig_type=std_logic lab=vss}
T {W/L = 0.42/0.5: long channel, a 0.5 ns fall (10-90 %, ff_hot) into the 24 fF of buf_8 and inv_8, where a kit cell gives 0.1 ns} 1300 10 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 120 0 0 {name=Msp L=0.5 W=0.84 nf=1 mult=1 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 nrd=0.3452 nrs=0.3452 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 120 0 0 {name=l204 sig_type=std_logic lab=phi1_i}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l205 sig_type=std_logic lab=phi1_s}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l206 sig_type=std_logic lab=vdd}
T {W/L = 0.84/0.5: a 0.9 ns rise (ff_hot), the edge on which inv_8 takes phi1_b down from vdd: its kick past vdd goes from 59 to 10 mV} 1300 110 0 0 0.3 0.3 {}
