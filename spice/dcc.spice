* Duty-cycle corrector for the 1.6 GHz output

.subckt dcc in out vdd vss

* REFERENCE AND BIASES
XRR1 vdd vref vss sky130_fd_pr__res_high_po_0p69 l=80 $ about 38 kohm, matched pair
XRR2 vref vss vss sky130_fd_pr__res_high_po_0p69 l=80 $ about 38 kohm, matched pair
XCR vref vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ quiet reference
XRB vdd nb vss sky130_fd_pr__res_high_po_0p69 l=60 $ about 40 uA into the diode
XMB nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching

* DUTY DETECTOR
XRD out det vss sky130_fd_pr__res_high_po_0p69 l=42 $ 20 kohm with 0.5 pF, 10 ns
XCD det vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF

* OTA
* A high average pulls vctl down, which slows the falling edge of the
* starved stage and shortens the output high time. The pair runs in
* moderate inversion at vdd/2, so that both halves stay saturated under the
* 1 V PMOS threshold of the load.
XMT tail nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 20 uA tail, sets the slew
XM1 o1 vref tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=13.16 ps=19.74 $ moderate inversion, low offset
XM2 vctl det tail vss sky130_fd_pr__nfet_01v8 w=16 l=2 nf=4 ad=2.32 as=3.48 pd=13.16 ps=19.74 $ moderate inversion, low offset
XM3 o1 o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain and matching
XM4 vctl o1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for gain and matching
XCI vctl vss sky130_fd_pr__cap_mim_m3_1 w=46 l=46 $ 4.2 pF, crossover near 6 MHz

* DELAY STAGE
XMN0 a in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light input load
XMP0 a in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light input load
XMN1 b a sn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch above the starved pair
XMS1 sn vctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 60 % per volt near the middle
XMS3 sn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ floor current, output never stalls
XMP1 b a sp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch below the fixed pull-up
XMS2 sp vss vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ puts 50 % near vctl = 0.95 V

* OUTPUT BUFFER
XMN2 c b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ light load on b
XMP2 c b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ light load on b
XMN3 d c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.44 as=0.87 pd=3.58 ps=7.16 $ taper of three
XMP3 d c vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ taper of three
XMN4 out d vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 100 fF in about 30 ps
XMP4 out d vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=13.16 ps=19.74 $ equal edges into 100 fF

Cb b vss 2f $ wire load, dropped once drawn
Cout out vss 10f $ wire load, dropped once drawn

.ends dcc
