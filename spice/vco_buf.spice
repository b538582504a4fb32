* vco_buf
.subckt vco_buf inp inn outp outn ib vdd vss

* BIAS
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 50 uA reference diode
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ x40 for 2 mA

* INPUT COMMON MODE
XRT vdd vcm vss sky130_fd_pr__res_high_po_0p35 l=31.7  $ 1.15 V at 20 uA
XRB vcm vss vss sky130_fd_pr__res_high_po_0p35 l=56.2
XCCM vcm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20  $ quiet bias node
XCP inp gp sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ 200 fF, little loss into the pair
XCN inn gn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRP gp vcm vss sky130_fd_pr__res_high_po_0p35 l=9.6  $ 10 kOhm, corner 80 MHz
XRN gn vcm vss sky130_fd_pr__res_high_po_0p35 l=9.6

* PAIR AND LOADS
XM1 outn gp tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32  $ switches fully at 0.3 V per side
XM2 outp gn tail vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
XRLP vdd outp vss sky130_fd_pr__res_high_po_2p85 l=3.5  $ about 0.43 V amplitude into the injection gate at 3.2 GHz
XRLN vdd outn vss sky130_fd_pr__res_high_po_2p85 l=3.5

* DUMMY INJECTION DEVICE
XMD vss dg vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  $ copy of the ILFD injection device
XCD outn dg sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XRD dg vdd vss sky130_fd_pr__res_high_po_0p35 l=9.6
* wire load, dropped once drawn
Cwp outp vss 8f
* wire load, dropped once drawn
Cwn outn vss 8f

.ends vco_buf
