* DETECTOR AND PUMP
* Both clocks reach the detector through kit buffers with the top level's
* wire loads, as the reference does on the chip.
.subckt spur_pump ref_in div_in hold pump ib_vco ib_buf ib_ilfd vdd vss
Xbias vdd vss vdd ib_vco ib_buf ib_ilfd ib_cml ib_cp bias
Xref_buf ref_in vss vss vdd vdd ref_clk sky130_fd_sc_hd__buf_2
Xdiv_buf div_in vss vss vdd vdd div_clk sky130_fd_sc_hd__buf_2
Cw_ref ref_clk vss 20f
Cw_div div_clk vss 20f
Xpfd ref_clk div_clk hold up upb dn dnb vdd vss pfd
Xcp up upb dn dnb pump ib_cp vdd vss cp
.ends spur_pump

* VCO CHAIN
* The VCO on its tank, loaded by its buffer, which drives the ILFD at its
* DAC code. The ILFD outputs carry the CML2CMOS input pair.
.subckt spur_vco tp tn vctrl band3 band2 band1 band0 dac3 dac2 dac1 dac0 ib_vco ib_buf ib_ilfd vdd vss
Xvco tp tn vctrl band3 band2 band1 band0 ib_vco vdd vss vco
Xtank tp tn vco_tank
Xbuf tp tn inj inj_dummy ib_buf vdd vss vco_buf
Xbuf_load inj inj_dummy vdd vco_buf_load
Xilfd inj ilfd_p ilfd_n vtune ta tb td ts ib_ilfd vdd vss ilfd
Xcoils ta tb td ts vtune ilfd_coils
Xdac dac3 dac2 dac1 dac0 vtune vdd vss ilfd_dac
Cw_vctrl vctrl vss 10f
Cw_inj inj vss 10f
Cw_inj_dummy inj_dummy vss 10f
Cw_vtune vtune vss 5f
Cload_p ilfd_p vss 30f
Cload_n ilfd_n vss 30f
.ends spur_vco
