# Drawn ILFD: free-running map 6 % low

## Failure

The first extraction of the drawn ILFD (C1 and C2 of 0.7 pF, 6.76 nH tank halves) ran its
free-running map well below the schematic's: at tt code 7 ran at 1544 MHz against 1642 MHz, and code
15 at 1636 MHz against 1750 MHz. In the ilfd bench on that netlist the calibration window at
3.192 GHz spread over codes 0 to 13, its middle code 6 ran free at 1514 MHz, and that code's lock
ended at 3.241 GHz, short of the 3.30 GHz row. (That bench run used the first merged form of the
extraction, with each device's fingers folded into one nf device, which D1 of the design review
replaced. Its map was 14 MHz lower again.)

## Cause

Extracted capacitance on the tank. Each tank node carries about 140 fF of wiring, sa and sb about
180 fF and the tail 90 fF. Splitting the first extraction's shift at code 7 (tt, the folded form)
gave about 69 MHz from the wiring and 48 MHz from the extracted junctions. Magic also reads high in
two places, both kept as it reports them: a varactor whose drain and source are one net gets its
node's whole diffusion on one finger's source as well as each finger's drain (126 um2 against the
82 um2 drawn), and metal4 over metal3 inside each MIM is counted as wiring on top of the MIM.

## Attempts

Free-running maps of the extracted ILFD run by hand with the ilfd bench's free deck (tt unless
listed). The first six used the folded form, the last three the extraction as D1 now writes it:

| netlist and change | code 7 (MHz) | gain at code 0 | gain at code 0, ss_hot |
|---|---|---|---|
| schematic | 1642 | 0.954 | |
| folded, as drawn | 1530 | 0.917 | |
| folded, tank halves 5.9 nH | 1626 | 0.851 | 0.755 |
| folded, tank halves 6.3 nH | 1579 | 0.882 | |
| folded, C1 and C2 14 x 14 um | 1605 | 0.893 | |
| folded, C1 and C2 12 x 12 um | 1632 | 0.883 | 0.765 |
| as drawn | 1544 | 0.974 | |
| C1 and C2 14 x 14 um | 1625 | 0.954 | |
| C1 and C2 12 x 12 um | 1656 | 0.945 | |

A shorter coil costs the most start-up gain for each MHz, because the tank's parallel resistance falls
with it. The whole ilfd bench with 5.9 nH at ss_hot (folded form) found a window of only codes 10 to
12 at 3.222 GHz.

## Fix

C1 and C2 are 12 x 12 um (about 0.3 pF) with the 6.76 nH halves kept, and the layout script places
the smaller MIMs where their wires reach the same plate corners. The extracted map at tt runs from
1550 to 1780 MHz against the schematic's 1537 to 1750 MHz, with a start-up gain of 0.945 to 1.896
against 0.954 to 1.893.
