* Multi-modulus divider, extended-range 2/3 chain

* INVERTER
.subckt mmd_inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fanout of about three
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ near equal edges
.ends mmd_inv

* OUTPUT DRIVER
.subckt mmd_drive a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PFD input and route
XMP y a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ near equal edges
.ends mmd_drive

* NAND AND NOR
.subckt mmd_nand2 a b y vdd vss
XMN1 y a mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two
XMN2 mid b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two
XMP1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
XMP2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parallel pull-up
.ends mmd_nand2

.subckt mmd_nor2 a b y vdd vss
XMN1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pull-down
XMN2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ parallel pull-down
XMP1 mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two
XMP2 y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of two
.ends mmd_nor2

.subckt mmd_and2 a b y vdd vss
Xnand a b yb vdd vss mmd_nand2
Xinv yb y vdd vss mmd_inv
.ends mmd_and2

* TSPC FLIP-FLOPS
* The stored node q takes the value of the first stage at the rising clock
* edge, so q = not d here. Every flop in the chain stores a node that never
* stays high over two edges, which keeps it clear of the TSPC output glitch.
.subckt mmd_tspc clk d q vdd vss
XMP1 p1 d vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ series with clock device
XMP2 x clk p1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ series with data device
XMN1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single device
XMP3 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge only
XMN2 y x n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast evaluate
XMN3 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast evaluate
XMP4 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives two buffers
XMN4 q clk n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than stage two
XMN5 n2 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than stage two
.ends mmd_tspc

* Same flop with a clocked AOI21 first stage, q = not (c or (a and b))
.subckt mmd_tspc_aoi clk a b c q vdd vss
XMP1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMP2 p1 b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMP3 p2 c p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMP4 x clk p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMN1 x c vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single device
XMN2 x a n0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two
XMN3 n0 b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ stack of two
XMP5 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge only
XMN4 y x n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast evaluate
XMN5 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast evaluate
XMP6 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives two buffers
XMN6 q clk n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than stage two
XMN7 n2 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than stage two
.ends mmd_tspc_aoi

* Same flop with a clocked NOR2 first stage, q = not (a or b)
.subckt mmd_tspc_nor clk a b q vdd vss
XMP1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMP2 p2 b p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMP3 x clk p2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ stack of three
XMN1 x a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single device
XMN2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ single device
XMP5 y clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ precharge only
XMN4 y x n1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast evaluate
XMN5 n1 clk vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ fast evaluate
XMP6 q y vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ drives two buffers
XMN6 q clk n2 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than stage two
XMN7 n2 y vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weaker than stage two
.ends mmd_tspc_nor

* STATIC FLIP-FLOP
* Holds the ratio for a whole output cycle, so it must not be dynamic.
.subckt mmd_dff clk d q vdd vss
Xck1 clk clkb vdd vss mmd_inv
Xck2 clkb clki vdd vss mmd_inv
XMT1N d clkb ma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ master input gate
XMT1P d clki ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ master input gate
Xm1 ma mb vdd vss mmd_inv
Xm2 mb mc vdd vss mmd_inv
XMT2N mc clki ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback gate
XMT2P mc clkb ma vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback gate
XMT3N mb clki sa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ slave input gate
XMT3P mb clkb sa vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ slave input gate
Xs1 sa q vdd vss mmd_inv
Xs2 q sc vdd vss mmd_inv
XMT4N sc clkb sa vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback gate
XMT4P sc clki sa vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback gate
.ends mmd_dff

* LATCH
* Transparent while clk is low, so q follows d until the rising clock edge
* and holds it while clk is high.
.subckt mmd_latch clk d q vdd vss
Xck1 clk clkb vdd vss mmd_inv
Xck2 clkb clki vdd vss mmd_inv
XMT1N d clkb ma vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ input gate
XMT1P d clki ma vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ input gate
Xm1 ma mb vdd vss mmd_inv
Xm2 mb mc vdd vss mmd_inv
XMT2N mc clki ma vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback gate
XMT2P mc clkb ma vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak feedback gate
Xo mb q vdd vss mmd_inv
.ends mmd_latch

* 2/3 CELL
* fo = q, next q = not (q or (mo and p)), next mo = q and modin.
* mo is high for one input cycle per output cycle, and the cell swallows
* one input cycle at the edge that ends it when p is set.
.subckt mmd_cell fin modinb p fo mo mob vdd vss
Xq fin mo p fo qn vdd vss mmd_tspc_aoi
Xq1 qn qb vdd vss mmd_inv
Xq2 qb fo vdd vss mmd_inv
Xm fin qb modinb mon vdd vss mmd_tspc_nor
Xm1 mon mob vdd vss mmd_inv
Xm2 mob mo vdd vss mmd_inv
.ends mmd_cell

* Last cell. With e low it is parked at q = 0 and mo = 1, the state that
* it holds just after its own modulus window, so the next cycle after e
* rises already counts with it.
.subckt mmd_last fin e p fo mo mob vdd vss
Xe e eb vdd vss mmd_inv
Xc qb e c vdd vss mmd_nand2
Xq fin mo p c qn vdd vss mmd_tspc_aoi
Xq1 qn qb vdd vss mmd_inv
Xq2 qb fo vdd vss mmd_inv
Xnor fo eb dm vdd vss mmd_nor2
Xm fin dm mon vdd vss mmd_tspc
Xm1 mon mob vdd vss mmd_inv
Xm2 mob mo vdd vss mmd_inv
.ends mmd_last

* DIVIDER
.subckt mmd in ratio4 ratio3 ratio2 ratio1 ratio0 out vdd vss

* CHAIN
Xc1 in mob2 p0 f1 mo1 mob1 vdd vss mmd_cell
Xc2 f1 mob3 p1 f2 mo2 mob2 vdd vss mmd_cell
Xc3 f2 mob4 p2 f3 mo3 mob3 vdd vss mmd_cell
Xc4 f3 e p3 f4 mo4 mob4 vdd vss mmd_last

* RATIO DECODE
* Codes under 8 clear the low bits, so they divide by 8.
Xen ratio4 ratio3 enb vdd vss mmd_nor2
Xeni enb en vdd vss mmd_inv
Xa0 ratio0 en d0 vdd vss mmd_and2
Xa1 ratio1 en d1 vdd vss mmd_and2
Xa2 ratio2 en d2 vdd vss mmd_and2
Xa3 ratio3 ratio4 d3 vdd vss mmd_and2

* RATIO REGISTER
* Every bit is taken at the rising edge of mo1. The first cell decides one
* input cycle later and the last cell about eight cycles later, all with
* the new word.
* Bit 0 passes a latch that is open while mo1 is low, because a flip-flop
* output settles too late for the first cell. At ss_hot p0 fell 260 ps after
* mo1 and the cell's AOI stage could not recharge before the next input
* edge, so a falling bit 0 still swallowed a cycle. The first cell reads p0
* only while mo1 is high, when the latch holds.
Xr0 mo1 d0 p0 vdd vss mmd_latch
Xr1 mo1 d1 p1 vdd vss mmd_dff
Xr2 mo1 d2 p2 vdd vss mmd_dff
Xr3 mo1 d3 p3 vdd vss mmd_dff
Xr4 mo1 ratio4 e vdd vss mmd_dff

* OUTPUT
Xo1 mob1 out vdd vss mmd_drive

.ends mmd
