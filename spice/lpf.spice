* lpf
.subckt lpf in vctrl hold vdd vss

* LOOP FILTER
XR1 in c1top vss sky130_fd_pr__res_high_po_1p41 l=85.56  $ R1 20 kOhm
XC1A c1top vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56  $ C1 100 pF as ten 10 pF plates
XC1B c1top vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1C c1top vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1D c1top vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1E c1top vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1F c1top vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1G c1top vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1H c1top vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1I c1top vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC1J c1top vss sky130_fd_pr__cap_mim_m3_1 w=70.56 l=70.56
XC2 in vss sky130_fd_pr__cap_mim_m3_1 w=33.02 l=33.02  $ C2 2.2 pF
XR3 in vctrl vss sky130_fd_pr__res_high_po_1p41 l=42.18  $ R3 10 kOhm
* C3 is 0.75 pF with the VCO varactors, which add about 0.25 pF at the control node.
XC3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF

* HOLD DIVIDER
XPHB holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XNHB holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter
XPDT dtop holdb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16  $ 0.45 mA, drawn only in hold
* The top resistor is 9% short, so the node sits at vdd/2 while the pump's 25 uA offset
* sink flows through the hold path. That sink is (vdd/2)/R on the same poly, so the trim
* follows vdd and the resistor corner.
XRDT dtop half vss sky130_fd_pr__res_high_po_1p41 l=6.68  $ 1.82 kOhm
XRDB half dbot vss sky130_fd_pr__res_high_po_1p41 l=7.47  $ 2 kOhm
XNDB dbot hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ matches the top switch drop

* HOLD SWITCHES
XNT1 in hold half vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ about 600 Ohm with XPT1 at mid-rail
XPT1 in holdb half vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 2:1 against XNT1
XNT2 c1top hold half vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ C1 settles at once, not over R1*C1
XPT2 c1top holdb half vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 2:1 against XNT2

.ends lpf
