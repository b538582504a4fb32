* bias
.subckt bias vdd vss en ib_vco ib_buf ib_ilfd ib_cml ib_cp

* ENABLE
XMEP enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum inverter
XMEN enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum inverter
XMOFFP vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ shuts the mirrors off
XMOFFN vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static
XMOFFC vbc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static
XMOFFV vbv en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum, static

* BETA MULTIPLIER
XM1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA core
XM2 vbp vbn src vss sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74  $ K = 4
XRS src vss vss sky130_fd_pr__res_high_po_1p41 l=51.1  $ sets the core current
XM3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long, for mirror accuracy
XM4 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matches XM3

* START-UP
* The kick pulls vbp towards ground rather than bridging vbp to vbn. A bridge lets
* the pfet and nfet diodes settle in series near threshold, a second state that
* holds at -40 C with the kick on and about 3 uA in every mirror.
XMSU kick enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak pull-up, under 1 uA
XMSD kick vbn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ beats the weak pull-up
XMSK kick enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ minimum, static
XMSI vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ off once vbn is up

* OUTPUT MIRRORS
XMOB ib_buf vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74  $ x5 for 50 uA
XMOI ib_ilfd vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74  $ x5 for 50 uA
XMOC ib_cml vbp vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=2 nf=5 ad=6.96 as=6.96 pd=49.74 ps=49.74  $ x5 for 50 uA

* PUMP REFERENCE
* The pump current is (vdd/2)/R on the same poly as the loop filter, so Icp*R1 holds over the
* resistor corner and temperature and Icp follows vdd.
XMDV dtop enb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ negligible drop at 5 uA
XRDA dtop vhalf vss sky130_fd_pr__res_high_po_0p35 l=180  $ 180 kOhm, 5 uA
XRDB vhalf vss vss sky130_fd_pr__res_high_po_0p35 l=180  $ 180 kOhm
XMA1 oa x tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long pair for low offset
XMA2 vbc vhalf tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ long pair for low offset
XMA3 oa oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load
XMA4 vbc oa vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load
XMA5 tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA tail
XCC vbc vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, dominant pole
XMPC x vbc vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ 25 uA into RC
XRC x mid vss sky130_fd_pr__res_high_po_1p41 l=75.5  $ 36 kOhm in two halves
XRC2 mid vss vss sky130_fd_pr__res_high_po_1p41 l=75.5  $ 18 kOhm
XMOP ib_cp vbc vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16  $ x2 for 50 uA

* VCO REFERENCE
* ib_vco falls with temperature, so that the VCO swing shrinks when hot and its
* frequency holds. A loop like the pump's forces two stacked low-density diodes
* (1.25 V at tt, -1.6 mV/C) across a resistor, which gives 58, 50 and 39 uA at
* -40, 27 and 125 C.
XMVF vref vbc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ about 0.6 uA
XMVD1 vref vref vd vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ low density, steep Vgs
XMVD2 vd vd vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ matches XMVD1
XMVA1 ov x2 tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same pair as the pump reference
XMVA2 vbv vref tail2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same pair as the pump reference
XMVA3 ov ov vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load
XMVA4 vbv ov vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ mirror load
XMVA5 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 10 uA tail
XCV vbv vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ 1 pF, dominant pole
XMPV x2 vbv vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=14.5 pd=81.16 ps=101.45  $ wide, x2 reaches 1.36 V at ss, 1.71 V, -40 C
XRV x2 vss vss sky130_fd_pr__res_high_po_1p41 l=97.3  $ about 23 kOhm, 50 uA at tt
XMOV ib_vco vbv vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=1 nf=4 ad=11.6 as=14.5 pd=81.16 ps=101.45  $ x1 for 50 uA

.ends bias
