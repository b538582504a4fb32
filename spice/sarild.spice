* Sarild top level: blocks, coils and kit buffers. Never a listed cell.

* VCO TANK
* One differential coil across the VCO tank, Q of 10 at 3.2 GHz.
.subckt vco_tank tp tn
Xcoil tp tn coil l=1.2n f=3.2e9 q=10
.ends vco_tank

* ILFD COILS
* Centre-tapped tank coil, each half to ground, and the two widening coils
* from the injection device's drain and source to the varactor control.
* The widening coils are octagonal, 10 turns of 4 um met5 at 1.6 um spacing,
* 210 um across, with a met4 underpass. Their shunts, winding capacitance and
* series resistance come from sarild/coil.py. Q is 7.6 at 3.2 GHz, because a
* wider line that reaches Q = 10 brings the self-resonance down to 3.0 GHz.
.subckt ilfd_coils ta tb td ts vtune
Xtank_a ta 0 coil l=6.76n f=1.6e9 q=10
Xtank_b tb 0 coil l=6.76n f=1.6e9 q=10
Xwide_d td vtune coil l=20n f=3.2e9 q=7.56 csub=85f rsub=194 cw=11f
Xwide_s ts vtune coil l=20n f=3.2e9 q=7.56 csub=85f rsub=194 cw=11f
.ends ilfd_coils

* VCO BUFFER LOAD
* One coil from each buffer output to the buffer's supply, tuned with the
* injection network to 3.2 GHz. Octagonal, 9 turns of 4 um met5 at 1.6 um
* spacing, 185 um across, with a met4 underpass. Shunts and winding
* capacitance come from sarild/coil.py for that geometry.
.subckt vco_buf_load outp outn vdd
Xcoil_p outp vdd coil l=13.9n f=3.2e9 q=10 csub=60.1f rsub=246 cw=9.8f
Xcoil_n outn vdd coil l=13.9n f=3.2e9 q=10 csub=60.1f rsub=246 cw=9.8f
.ends vco_buf_load

.subckt sarild ref_in ratio_in4 ratio_in3 ratio_in2 ratio_in1 ratio_in0
+ band3 band2 band1 band0 dac3 dac2 dac1 dac0 hold en
+ ref_clk div_clk clk_out vdd vss

* REFERENCE AND RATIO BUFFERS
Xref_buf ref_in vss vss vdd vdd ref_clk sky130_fd_sc_hd__buf_2
Xratio_buf4 ratio_in4 vss vss vdd vdd ratio4 sky130_fd_sc_hd__buf_2
Xratio_buf3 ratio_in3 vss vss vdd vdd ratio3 sky130_fd_sc_hd__buf_2
Xratio_buf2 ratio_in2 vss vss vdd vdd ratio2 sky130_fd_sc_hd__buf_2
Xratio_buf1 ratio_in1 vss vss vdd vdd ratio1 sky130_fd_sc_hd__buf_2
Xratio_buf0 ratio_in0 vss vss vdd vdd ratio0 sky130_fd_sc_hd__buf_2

* BIAS
Xbias vdd vss en ib_vco ib_buf ib_ilfd ib_cml ib_cp bias

* DETECTOR, PUMP AND FILTER
Xpfd ref_clk div_clk hold up upb dn dnb vdd vss pfd
Xcp up upb dn dnb pump ib_cp vdd vss cp
Xlpf pump vctrl hold vdd vss lpf

* VCO AND BUFFER
Xvco tp tn vctrl band3 band2 band1 band0 ib_vco vdd vss vco
Xvco_tank tp tn vco_tank
Xvco_buf tp tn inj inj_dummy ib_buf vdd vss vco_buf
Xvco_buf_load inj inj_dummy vdd vco_buf_load

* INJECTION-LOCKED DIVIDER
Xilfd inj ilfd_p ilfd_n vtune ta tb td ts ib_ilfd vdd vss ilfd
Xilfd_coils ta tb td ts vtune ilfd_coils
Xilfd_dac dac3 dac2 dac1 dac0 vtune vdd vss ilfd_dac

* OUTPUT AND FEEDBACK
Xcml2cmos ilfd_p ilfd_n clk_dcc clk_mmd ib_cml vdd vss cml2cmos
Xdcc clk_dcc clk_out vdd vss dcc
Xmmd clk_mmd ratio4 ratio3 ratio2 ratio1 ratio0 div_clk vdd vss mmd

* WIRE LOADS BETWEEN BLOCKS
* Estimated route capacitance, dropped once the floorplan is extracted.
Cw_ref ref_clk vss 20f
Cw_div div_clk vss 20f
Cw_vctrl vctrl vss 10f
Cw_inj inj vss 10f
Cw_inj_dummy inj_dummy vss 10f
Cw_ilfd_p ilfd_p vss 10f
Cw_ilfd_n ilfd_n vss 10f
Cw_clk_mmd clk_mmd vss 15f
Cw_clk_dcc clk_dcc vss 15f
Cw_vtune vtune vss 5f

.ends sarild
