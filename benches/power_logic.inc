* the logic alone as kit cells, driving the real switch drivers on a supply of their own
* energy of one conversion frame after warm-up, and the current with the clock stopped
.options num_threads=1
.param tclk=125n t_release=300n

* logic supply, driver supply
vlogic vlogic 0 {vdd}
vdrivers vdrivers 0 {vdd}

* clock with 2 ns edges, stopped low after 54 cycles, a frame past the first conversion; reset; decisions alternate each strobe
vclk clk_source 0 pulse(0 {vdd} 20n 2n 2n {tclk / 2 - 2n} {tclk} 54)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release + 2n} {vdd})
rreset reset_source rst_n 1k
vq q_source 0 pulse(0 {vdd} 0 2n 2n {tclk} {2 * tclk})
rq q_source q 1k

* clock and reset buffers, as in control_gates
xclock_buffer clk 0 0 vlogic vlogic clk_tree sky130_fd_sc_hd__clkbuf_16
xreset_buffer rst_n 0 0 vlogic vlogic rst_tree sky130_fd_sc_hd__buf_8

xlogic vlogic 0 clk_tree rst_tree q d_phi1 d_phi1e d_hold d_strobe d_phi2b d_phi2 d_phi2d d_cma d_cmb
+ d_rsti d_up2 d_up1 d_up0 d_dn2 d_dn1 d_dn0 d_mid2 d_mid1 d_mid0 d_dac_up0 d_dac_up1 d_dac_up2 d_dac_up3
+ d_dac_up4 d_dac_up5 d_dac_up6 d_dac_up7 d_dac_up8 d_dac_up9 d_dac_up10 d_dac_up11 d_dac_up12
+ d_dac_up13 d_dac_up14 d_dac_dn0 d_dac_dn1 d_dac_dn2 d_dac_dn3 d_dac_dn4 d_dac_dn5 d_dac_dn6
+ d_dac_dn7 d_dac_dn8 d_dac_dn9 d_dac_dn10 d_dac_dn11 d_dac_dn12 d_dac_dn13 d_dac_dn14 code3 code2
+ code1 code0 valid thumod_ctrl_gates
xdrivers vdrivers 0 d_phi1 d_phi1e d_hold d_strobe d_phi2b d_phi2 d_phi2d d_cma d_cmb d_rsti d_up2
+ d_up1 d_up0 d_dn2 d_dn1 d_dn0 d_mid2 d_mid1 d_mid0 d_dac_up0 d_dac_up1 d_dac_up2 d_dac_up3
+ d_dac_up4 d_dac_up5 d_dac_up6 d_dac_up7 d_dac_up8 d_dac_up9 d_dac_up10 d_dac_up11 d_dac_up12
+ d_dac_up13 d_dac_up14 d_dac_dn0 d_dac_dn1 d_dac_dn2 d_dac_dn3 d_dac_dn4 d_dac_dn5 d_dac_dn6
+ d_dac_dn7 d_dac_dn8 d_dac_dn9 d_dac_dn10 d_dac_dn11 d_dac_dn12 d_dac_dn13 d_dac_dn14 phi1 phi1_b
+ phi1e phi1e_b hold hold_b strobe strobe_b phi2b phi2b_b phi2 phi2_b phi2d phi2d_b cma cma_b cmb
+ cmb_b rsti rsti_b up2 up2_b up1 up1_b up0 up0_b dn2 dn2_b dn1 dn1_b dn0 dn0_b mid2 mid2_b mid1
+ mid1_b mid0 mid0_b dac_up0 dac_up0_b dac_up1 dac_up1_b dac_up2 dac_up2_b dac_up3 dac_up3_b dac_up4
+ dac_up4_b dac_up5 dac_up5_b dac_up6 dac_up6_b dac_up7 dac_up7_b dac_up8 dac_up8_b dac_up9
+ dac_up9_b dac_up10 dac_up10_b dac_up11 dac_up11_b dac_up12 dac_up12_b dac_up13 dac_up13_b dac_up14
+ dac_up14_b dac_dn0 dac_dn0_b dac_dn1 dac_dn1_b dac_dn2 dac_dn2_b dac_dn3 dac_dn3_b dac_dn4
+ dac_dn4_b dac_dn5 dac_dn5_b dac_dn6 dac_dn6_b dac_dn7 dac_dn7_b dac_dn8 dac_dn8_b dac_dn9
+ dac_dn9_b dac_dn10 dac_dn10_b dac_dn11 dac_dn11_b dac_dn12 dac_dn12_b dac_dn13 dac_dn13_b dac_dn14
+ dac_dn14_b switch_drivers

* gate loads of the analog blocks
cl_phi1 phi1 0 160f
cl_phi1_b phi1_b 0 160f
cl_phi1e phi1e 0 100f
cl_phi1e_b phi1e_b 0 100f
cl_hold hold 0 15f
cl_hold_b hold_b 0 15f
cl_strobe strobe 0 60f
cl_strobe_b strobe_b 0 60f
cl_phi2b phi2b 0 30f
cl_phi2b_b phi2b_b 0 30f
cl_phi2 phi2 0 60f
cl_phi2_b phi2_b 0 60f
cl_phi2d phi2d 0 80f
cl_phi2d_b phi2d_b 0 80f
cl_cma cma 0 30f
cl_cma_b cma_b 0 30f
cl_cmb cmb 0 30f
cl_cmb_b cmb_b 0 30f
cl_rsti rsti 0 60f
cl_rsti_b rsti_b 0 60f
cl_up2 up2 0 15f
cl_up2_b up2_b 0 15f
cl_up1 up1 0 15f
cl_up1_b up1_b 0 15f
cl_up0 up0 0 15f
cl_up0_b up0_b 0 15f
cl_dn2 dn2 0 15f
cl_dn2_b dn2_b 0 15f
cl_dn1 dn1 0 15f
cl_dn1_b dn1_b 0 15f
cl_dn0 dn0 0 15f
cl_dn0_b dn0_b 0 15f
cl_mid2 mid2 0 15f
cl_mid2_b mid2_b 0 15f
cl_mid1 mid1 0 15f
cl_mid1_b mid1_b 0 15f
cl_mid0 mid0 0 15f
cl_mid0_b mid0_b 0 15f
cl_dac_up0 dac_up0 0 15f
cl_dac_up0_b dac_up0_b 0 15f
cl_dac_up1 dac_up1 0 15f
cl_dac_up1_b dac_up1_b 0 15f
cl_dac_up2 dac_up2 0 15f
cl_dac_up2_b dac_up2_b 0 15f
cl_dac_up3 dac_up3 0 15f
cl_dac_up3_b dac_up3_b 0 15f
cl_dac_up4 dac_up4 0 15f
cl_dac_up4_b dac_up4_b 0 15f
cl_dac_up5 dac_up5 0 15f
cl_dac_up5_b dac_up5_b 0 15f
cl_dac_up6 dac_up6 0 15f
cl_dac_up6_b dac_up6_b 0 15f
cl_dac_up7 dac_up7 0 15f
cl_dac_up7_b dac_up7_b 0 15f
cl_dac_up8 dac_up8 0 15f
cl_dac_up8_b dac_up8_b 0 15f
cl_dac_up9 dac_up9 0 15f
cl_dac_up9_b dac_up9_b 0 15f
cl_dac_up10 dac_up10 0 15f
cl_dac_up10_b dac_up10_b 0 15f
cl_dac_up11 dac_up11 0 15f
cl_dac_up11_b dac_up11_b 0 15f
cl_dac_up12 dac_up12 0 15f
cl_dac_up12_b dac_up12_b 0 15f
cl_dac_up13 dac_up13 0 15f
cl_dac_up13_b dac_up13_b 0 15f
cl_dac_up14 dac_up14 0 15f
cl_dac_up14_b dac_up14_b 0 15f
cl_dac_dn0 dac_dn0 0 15f
cl_dac_dn0_b dac_dn0_b 0 15f
cl_dac_dn1 dac_dn1 0 15f
cl_dac_dn1_b dac_dn1_b 0 15f
cl_dac_dn2 dac_dn2 0 15f
cl_dac_dn2_b dac_dn2_b 0 15f
cl_dac_dn3 dac_dn3 0 15f
cl_dac_dn3_b dac_dn3_b 0 15f
cl_dac_dn4 dac_dn4 0 15f
cl_dac_dn4_b dac_dn4_b 0 15f
cl_dac_dn5 dac_dn5 0 15f
cl_dac_dn5_b dac_dn5_b 0 15f
cl_dac_dn6 dac_dn6 0 15f
cl_dac_dn6_b dac_dn6_b 0 15f
cl_dac_dn7 dac_dn7 0 15f
cl_dac_dn7_b dac_dn7_b 0 15f
cl_dac_dn8 dac_dn8 0 15f
cl_dac_dn8_b dac_dn8_b 0 15f
cl_dac_dn9 dac_dn9 0 15f
cl_dac_dn9_b dac_dn9_b 0 15f
cl_dac_dn10 dac_dn10 0 15f
cl_dac_dn10_b dac_dn10_b 0 15f
cl_dac_dn11 dac_dn11 0 15f
cl_dac_dn11_b dac_dn11_b 0 15f
cl_dac_dn12 dac_dn12 0 15f
cl_dac_dn12_b dac_dn12_b 0 15f
cl_dac_dn13 dac_dn13 0 15f
cl_dac_dn13_b dac_dn13_b 0 15f
cl_dac_dn14 dac_dn14 0 15f
cl_dac_dn14_b dac_dn14_b 0 15f
ccode3 code3 0 5f
ccode2 code2 0 5f
ccode1 code1 0 5f
ccode0 code0 0 5f
cvalid valid 0 5f

.save v(valid) v(vlogic) i(vlogic)
.tran 1n 6.97u 0 5n

.control
run
meas tran frame_start when v(valid)=0.8 rise=1
let frame_end = frame_start + 1u
meas tran frame_current avg i(vlogic) from=$&frame_start to=$&frame_end
meas tran idle_current avg i(vlogic) from=6.87u to=6.97u
let frame_energy_pj = -1e12 * frame_current * 1u * v(vlogic)[0]
let idle_uw = -1e6 * idle_current * v(vlogic)[0]
print frame_energy_pj idle_uw
.endc
