* ilfd
.subckt ilfd inj outp outn vtune ta tb td ts ib vdd vss

* BIAS
* The tail follows the core's need for gm. A resistor across a low-density PMOS
* diode takes Vsg/R out of a flat 50 uA. Vsg falls and R rises when slow and hot,
* so the tail is about 1.25 times its typical value at ss_hot and 0.77 at ff_cold.
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 50 uA reference diode
XMS q ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 50 uA into the sensing node
XMQ q q vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=5 ad=7.25 as=8.7 pd=52.9 ps=63.48  $ low density, Vsg near threshold
XRQ vdd q vss sky130_fd_pr__res_high_po_0p35 l=50  $ about 50 kOhm, takes 23 uA at tt
XMQC nd q vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=2 nf=5 ad=7.25 as=8.7 pd=52.9 ps=63.48  $ copies the remainder
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMN pbias nd vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ about 120 uA at tt
XMPD pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XMPT tp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=150 l=0.35 nf=25 ad=21.75 as=23.2 pd=161.74 ps=173.3  $ x15 for 1.8 mA, low density so pbias leaves XMN in saturation

* REPLICA REFERENCE
* The replica keeps a flat current, so only the tail tracks the corner.
XMNR gq ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 50 uA
XMRD gq gq vdd vdd sky130_fd_pr__pfet_01v8 w=4.4 l=0.5 ad=1.28 as=1.28 pd=9.38 ps=9.38  $ 20 uA in each 1.75 um copy

* SWITCHING PAIR
XM3 sa tb tp tp sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06  $ narrow, the same loop gain as 120 um with less tank capacitance
XM4 sb ta tp tp sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06

* COLPITTS PAIR
XM1 ta vss sa sa sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18  $ wide, so sa stays low enough for M3
XM2 tb vss sb sb sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.18
XC1A ta sa sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ C1, 0.3 pF, cut from 0.7 pF to recentre the map after extraction
XC1B tb sb sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XC2A sa vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12  $ C2, 0.3 pF
XC2B sb vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* VARACTORS AND INJECTION DEVICE
XVA ta td ta vss sky130_fd_pr__nfet_01v8 w=280 l=0.3 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82  $ gate on td, inverted by vtune
XVB tb ts tb vss sky130_fd_pr__nfet_01v8 w=280 l=0.3 nf=56 ad=40.6 as=42.05 pd=296.24 ps=306.82
XMI td ig ts vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22  $ mixer, wide so its channel adds little loss to the varactor branch
XCI inj ig sky130_fd_pr__cap_mim_m3_1 w=16 l=16  $ 0.5 pF against about 140 fF of gate
XRI ig gr vss sky130_fd_pr__res_high_po_0p35 l=9.6  $ 10 kOhm

* INJECTION GATE REPLICA
* MR copies the injection device with its source on vtune, so the gate bias
* is vtune plus one threshold, body effect included, plus a fixed overdrive.
XMR gr gr vtune vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 20 uA, 0.85 V gate to source at tt
XCG gr vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XMG gr gq vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08  $ about 20 uA, small so the source and sink mismatch moves vtune little
* The replica current is taken back out of vtune by a sink fed from an
* identical PMOS copy, so the DAC carries only the mismatch of the two.
XMGK gk gq vdd vdd sky130_fd_pr__pfet_01v8 w=1.75 l=0.5 ad=0.51 as=0.51 pd=4.08 ps=4.08
XMKD gk gk vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK vtune gk vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* VTUNE BYPASS
* The widening coils return to vtune, so it is bypassed at 1.6 GHz.
XCT vtune vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36  $ 2.6 pF, settles with the DAC in about 30 ns

* OUTPUTS
XRT vdd vocm vss sky130_fd_pr__res_high_po_0p35 l=44  $ 0.9 V at 20 uA
XRB vocm vss vss sky130_fd_pr__res_high_po_0p35 l=44
XCOM vocm vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCOP ta outp sky130_fd_pr__cap_mim_m3_1 w=10 l=10  $ tank sits at 0 V, so the outputs are AC coupled
XCON tb outn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XROP outp vocm vss sky130_fd_pr__res_high_po_0p35 l=9.6
XRON outn vocm vss sky130_fd_pr__res_high_po_0p35 l=9.6

.ends ilfd
