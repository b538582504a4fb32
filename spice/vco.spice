* vco
.subckt vco tp tn vctrl band3 band2 band1 band0 ib vdd vss

* BIAS
XMB0 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 50 uA reference diode
XMB1 pgate ib vss vss sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; x3, 150 uA into the pmos diode
XMB2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 ; short channel for headroom
* The tail has about 0.2 V left under the pair because of the high pfet threshold.
* It is sized for 3 mA but runs close to triode, so the pair sets the current.
XMT ptail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8 ; x20 of the diode

* CROSS-COUPLED PAIR
XMP1 tp tn ptail vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; wide for the pfet threshold
XMP2 tn tp ptail vdd sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 ; wide for the pfet threshold
XMN1 tp tn vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; start-up margin with a Q=10 coil
XMN2 tn tp vss vss sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 ; start-up margin with a Q=10 coil
XCT ptail vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 ; 0.8 pF tail filter
XCF tp tn sky130_fd_pr__cap_mim_m3_1 w=24.45 l=24.45 ; fixed 1.2 pF, centres the bank with the 1.2 nH coil
* wire load, dropped once drawn
Cwp tp vss 20f
* wire load, dropped once drawn
Cwn tn vss 20f

* BAND BANK
* A high band bit closes the switch and adds its capacitor, so the frequency falls.
* The small pfets hold the plates at vdd while a bit is low. This reverse-biases
* the switch junctions so the tank swing cannot forward-bias them.
XCA0 tp ba0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 ; lsb, 124 fF a side
XCB0 tn bb0 sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7
XMS0 ba0 band0 bb0 vss sky130_fd_pr__nfet_01v8 w=33 l=0.15 nf=3 ad=6.38 as=6.38 pd=45.16 ps=45.16 ; on-resistance against off capacitance
XMDA0 ba0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dc path when on
XMDB0 bb0 band0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA0 ba0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; dc path when off
XMUB0 bb0 band0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA1 tp ba1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; x2
XCB1 tn bb1 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMS1 ba1 band1 bb1 vss sky130_fd_pr__nfet_01v8 w=66 l=0.15 nf=6 ad=9.57 as=12.76 pd=67.74 ps=90.32 ; x2
XMDA1 ba1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB1 bb1 band1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA1 ba1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB1 bb1 band1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA2 tp ba2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6 ; x4
XCB2 tn bb2 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
XMS2 ba2 band2 bb2 vss sky130_fd_pr__nfet_01v8 w=132 l=0.15 nf=12 ad=19.14 as=22.33 pd=135.5 ps=158.1 ; x4
XMDA2 ba2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB2 bb2 band2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUA2 ba2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUB2 bb2 band2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCA3 tp ba3 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1 ; x8
XCB3 tn bb3 sky130_fd_pr__cap_mim_m3_1 w=22.1 l=22.1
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
XRD0 vdd tap1 vss sky130_fd_pr__res_high_po_0p35 l=26.4 ; tap1 at 0.88 vdd, about 9 uA in all
XRD1 tap1 tap2 vss sky130_fd_pr__res_high_po_0p35 l=26.4 ; tap2 at 0.76 vdd
XRD2 tap2 tap3 vss sky130_fd_pr__res_high_po_0p35 l=26.4 ; tap3 at 0.64 vdd
XRD3 tap3 vss vss sky130_fd_pr__res_high_po_0p35 l=141

.ends vco
