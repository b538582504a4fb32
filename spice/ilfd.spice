* ilfd
.subckt ilfd inj outp outn vtune ta tb td ts ib vdd vss

* BIAS
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 50 uA reference diode
XMN pbias ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 200 uA into the PMOS diode
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPT tp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=90 l=0.35 nf=15 ad=13.92 as=13.92 pd=100.64 ps=100.64  $ x9 for 1.8 mA

* SWITCHING PAIR
XM3 sa tb tp tp sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54  $ steers the tail to the rising side
XM4 sb ta tp tp sky130_fd_pr__pfet_01v8 w=120 l=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* COLPITTS PAIR
XM1 ta vss sa sa sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18  $ wide, so sa stays low enough for M3
XM2 tb vss sb sb sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XC1A ta sa sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4  $ C1, 0.7 pF
XC1B tb sb sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4
XC2A sa vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4  $ C2, 0.7 pF
XC2B sb vss sky130_fd_pr__cap_mim_m3_1 w=18.4 l=18.4

* VARACTORS AND INJECTION DEVICE
XVA ta td ta vss sky130_fd_pr__nfet_01v8 w=280 l=0.3 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82  $ gate on td, inverted by vtune
XVB tb ts tb vss sky130_fd_pr__nfet_01v8 w=280 l=0.3 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
XMI td ig ts vss sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9  $ mixer
XCI inj ig sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF against about 70 fF of gate
* The gate bias follows vtune, because td and ts sit at vtune and a fixed bias
* either turns the device off at the upper codes or weakens the injection.
XRI ig gb vss sky130_fd_pr__res_high_po_0p35 l=9.6
XMG gb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 20 uA
XMF vss vtune gb gb sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ shifts vtune up by about 1 V
XCT vtune vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ small, so vtune settles in a few ns

* OUTPUTS
XRT vdd vocm vss sky130_fd_pr__res_high_po_0p35 l=44  $ 0.9 V at 20 uA
XRB vocm vss vss sky130_fd_pr__res_high_po_0p35 l=44
XCOM vocm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCOP ta outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ tank sits at 0 V, so the outputs are AC coupled
XCON tb outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XROP outp vocm vss sky130_fd_pr__res_high_po_0p35 l=9.6
XRON outn vocm vss sky130_fd_pr__res_high_po_0p35 l=9.6

.ends ilfd
