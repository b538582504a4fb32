* CML to CMOS converter for the 1.6 GHz divider output

.subckt cml2cmos inp inn out_dcc out_mmd ib vdd vss

* INPUT COUPLING
* The input is AC coupled and re-biased, so the ILFD common mode does not matter.
XCP inp gp sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, corner near 16 MHz
XCN inn gn sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, corner near 16 MHz
XRP gp vb vss sky130_fd_pr__res_high_po_0p69 l=42 $ about 20 kohm
XRN gn vb vss sky130_fd_pr__res_high_po_0p69 l=42 $ about 20 kohm
XRT vdd vb vss sky130_fd_pr__res_high_po_0p69 l=50 $ sets vb near 1.1 V
XRB vb vss vss sky130_fd_pr__res_high_po_0p69 l=80 $ sets vb near 1.1 V
XCB vb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ quiet gate bias

* TAIL
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 uA reference
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=20 ad=5.8 as=5.8 pd=48 ps=48 $ twenty times, 1 mA

* PAIR AND MIRROR LOAD
XM1 d1 gp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ gain near 10 at 1.6 GHz
XM2 amp gn tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ gain near 10 at 1.6 GHz
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.5 as=1.5 pd=13 ps=13 $ idle output near inverter threshold
XM4 amp d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=4 ad=1.5 as=1.5 pd=13 ps=13 $ idle output near inverter threshold

* DCC CHAIN
XMN1 a1 amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on amp
XMP1 a1 amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on amp
XMN2 out_dcc a1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the DCC input
XMP2 out_dcc a1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drives the DCC input

* MMD CHAIN
XMN3 b1 amp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on amp
XMP3 b1 amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on amp
XMN4 out_mmd b1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ first cell clock load
XMP4 out_mmd b1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ first cell clock load

Camp amp vss 5f $ wire load, dropped once drawn
Cdcc out_dcc vss 10f $ wire load, dropped once drawn
Cmmd out_mmd vss 10f $ wire load, dropped once drawn

.ends cml2cmos
