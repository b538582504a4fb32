* vco
.subckt vco tp tn vctrl band3 band2 band1 band0 ib vdd vss

* BIAS
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50 uA reference diode
XMB1 pgate ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; x3, 150 uA into the pmos diode
XMB2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; short channel for headroom
* The pfets only feed the pair, so the core needs one nfet Vgs and a pfet
* saturation voltage. A complementary pair needs both thresholds and does not
* start at 1.71 V and -40 C.
XMSA tp pgate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; x10, 1.5 mA a side
XMSB tn pgate vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2

* CROSS-COUPLED PAIR
XMN1 tp tn vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5 ; start-up alone at ss and -40 C
XMN2 tn tp vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=127 ps=137.5
XCF tp tn sky130_fd_pr__cap_mim_m3_1 w=23.73 l=23.73 ; fixed 1.13 pF, centres the bank with the 1.2 nH coil
* wire load, dropped once drawn
Cwp tp vss 20f
* wire load, dropped once drawn
Cwn tn vss 20f

* BAND BANK
* A high band bit closes the switch and adds its capacitor, so the frequency falls.
* The small pfets hold the plates at vdd while a bit is low. This reverse-biases
* the switch junctions so the tank swing cannot forward-bias them.
XCA0 tp ba0 sky130_fd_pr__cap_mim_m3_1 w=8.78 l=8.78 ; lsb, 160 fF a side, wide enough for the mim corner
XCB0 tn bb0 sky130_fd_pr__cap_mim_m3_1 w=8.78 l=8.78
XMS0 ba0 band0 bb0 vss sky130_fd_pr__nfet_01v8 w=33 l=0.15 nf=3 ad=6.38 as=6.38 pd=45.16 ps=45.16 ; on-resistance against off capacitance
XMDA0 ba0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dc path when on
XMDB0 bb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA0 ba0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dc path when off
XMUB0 bb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA1 tp ba1 sky130_fd_pr__cap_mim_m3_1 w=12.54 l=12.54 ; x2
XCB1 tn bb1 sky130_fd_pr__cap_mim_m3_1 w=12.54 l=12.54
XMS1 ba1 band1 bb1 vss sky130_fd_pr__nfet_01v8 w=66 l=0.15 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32 ; x2
XMDA1 ba1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB1 bb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA1 ba1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB1 bb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA2 tp ba2 sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78 ; x4
XCB2 tn bb2 sky130_fd_pr__cap_mim_m3_1 w=17.78 l=17.78
XMS2 ba2 band2 bb2 vss sky130_fd_pr__nfet_01v8 w=132 l=0.15 nf=12 ad=19.14 as=22.33 pd=135.5 ps=158.1 ; x4
XMDA2 ba2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB2 bb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA2 ba2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2 bb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA3 tp ba3 sky130_fd_pr__cap_mim_m3_1 w=25.19 l=25.19 ; x8
XCB3 tn bb3 sky130_fd_pr__cap_mim_m3_1 w=25.19 l=25.19
XMS3 ba3 band3 bb3 vss sky130_fd_pr__nfet_01v8 w=264 l=0.15 nf=24 ad=38.28 as=41.47 pd=271 ps=293.5 ; x8
XMDA3 ba3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB3 bb3 band3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA3 ba3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB3 bb3 band3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* VARACTORS
* Four segments, each ac-coupled to the tank and biased from its own divider tap,
* so that their C-V steps fall at different vctrl and Kvco stays flat. The top
* segment is biased at vdd and has l=1 to move its step up.
XCC0p tp vg0p sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF coupling
XMV0p vctrl vg0p vctrl vss sky130_fd_pr__nfet_01v8 w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 ; tap at vdd, l=1 to move its step up
XRG0p vg0p vdd vss sky130_fd_pr__res_high_po_0p35 l=21 ; 20 kohm gate feed
XCC0n tn vg0n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMV0n vctrl vg0n vctrl vss sky130_fd_pr__nfet_01v8 w=22 l=1 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
XRG0n vg0n vdd vss sky130_fd_pr__res_high_po_0p35 l=21
XCC1p tp vg1p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMV1p vctrl vg1p vctrl vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 ; tap1
XRG1p vg1p tap1 vss sky130_fd_pr__res_high_po_0p35 l=21
XCC1n tn vg1n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMV1n vctrl vg1n vctrl vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XRG1n vg1n tap1 vss sky130_fd_pr__res_high_po_0p35 l=21
XCC2p tp vg2p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMV2p vctrl vg2p vctrl vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 ; tap2
XRG2p vg2p tap2 vss sky130_fd_pr__res_high_po_0p35 l=21
XCC2n tn vg2n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMV2n vctrl vg2n vctrl vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
XRG2n vg2n tap2 vss sky130_fd_pr__res_high_po_0p35 l=21
XCC3p tp vg3p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMV3p vctrl vg3p vctrl vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16 ; tap3
XRG3p vg3p tap3 vss sky130_fd_pr__res_high_po_0p35 l=21
XCC3n tn vg3n sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMV3n vctrl vg3n vctrl vss sky130_fd_pr__nfet_01v8 w=22 l=0.5 nf=2 ad=3.19 as=6.38 pd=22.58 ps=45.16
XRG3n vg3n tap3 vss sky130_fd_pr__res_high_po_0p35 l=21

* OFFSET DIVIDER
* Two diodes at the bottom make the taps fall with temperature, as the varactor
* threshold does. This holds the frequency at fixed vctrl within the control budget.
XRD0 vdd tap1 vss sky130_fd_pr__res_high_po_0p35 l=26.4 ; tap1 at 1.59 V (tt), about 9 uA
XRD1 tap1 tap2 vss sky130_fd_pr__res_high_po_0p35 l=26.4 ; tap2 at 1.38 V
XRD2 tap2 tap3 vss sky130_fd_pr__res_high_po_0p35 l=26.4 ; tap3 at 1.17 V
XMR1 tap3 tap3 rmid vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 ; low current density, -1.6 mV/C at tap3
XMR2 rmid rmid vss vss sky130_fd_pr__nfet_01v8 w=100 l=1 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4

.ends vco

