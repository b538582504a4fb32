* cp
.subckt cp up upb dn dnb out ib vdd vss

* NMOS BIAS
* The resistor lifts the cascode gates 0.2 V above the mirror gates, which keeps every
* source device just in saturation at 0.45 V of compliance.
XRBN ib vbn vss sky130_fd_pr__res_high_po_1p41 l=16.2  $ 4 kOhm at 50 uA
XNCR vbn ib nsr vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ cascode, short for headroom
XNSR nsr vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ 50 uA reference
XCBN vbn vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, holds the gate against switch kicks
XCCN ib vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF on the cascode gate

* PMOS BIAS
XNCM vcp ib nsm vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16  $ copy of XNCR
XNSM nsm vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ copy of XNSR, 50 uA into the pmos side
XRBP vbp vcp vss sky130_fd_pr__res_high_po_1p41 l=9.64  $ 2.5 kOhm, more room for the pfets
XPCR vbp vcp psr vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ cascode, short for headroom
XPSR psr vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ 50 uA reference
XCBP vbp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF
XCCP vcp vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF

* UP SOURCE
XPSU psu vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40.8 l=0.5 nf=8 ad=5.916 as=7.395 pd=43.12 ps=53.9  $ 100 uA, 2% up for its lower drain voltage
XPCU pcu vcp psu vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74  $ x2 of XPCR
XPSW out upb pcu vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ wide, 65 mV drop at 100 uA
XPDM out up out vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ half-size dummy takes the switch charge

* DN SINK
XNSD nsd vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9  $ 100 uA
XNCD ncd ib nsd vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ x2 of XNCR
XNSW out dn ncd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, 30 mV drop at 100 uA
XNDM out dnb out vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ half-size dummy

* OFFSET SINK
* A constant 12.5 uA sink, so that the loop locks with ref leading by about 0.9 ns and the
* fractional-N phase excursions stay clear of the dead zone.
XNSO nso vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one eighth of XNSD
XNCO out ib nso vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ one eighth of XNCD

.ends cp
