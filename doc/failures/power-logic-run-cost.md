# Power bench: the routed logic on transistors took too long

## Failure

The first deck of the logic share put the sarild_ctrl netlist (about 3100 cells and 31000
transistors) on the kit's cell netlists as they are, with the flops' states as `.ic` on their
storage nodes. It did not finish. A bare copy of the same netlist with only the clocks running
spent 300 s before its first time step and rose to 18 GB of memory with ngspice's default solver.
With `.ic` on the 940 storage nodes, the operating point had not converged after 12 CPU-minutes.

## Causes

- Each kit transistor (sky130_fd_pr__nfet_01v8 and the others) is a subcircuit that holds its own
  binned models, whose parameters are expressions of the instance's size. ngspice copies and
  evaluates the models of every transistor: 200 flops (5600 transistors) spent 36 s in subcircuit
  expansion and 18 s in parsing, against 1.6 s and 1.3 s once the models were shared.
- ngspice's default sparse solver filled the matrix of the whole netlist; KLU does not.
- ngspice's operating point with `.ic` on hundreds of latch nodes converges very slowly. The loop
  bench met the same limit and holds its start with switches.

## Fix

- sarild/devices.py writes each transistor size that the cells use (12 to 20 sizes) once, with the
  kit subcircuit's parameters as global parameters and the bins that hold the size as global
  models, with the same expressions. The cells' transistors become M lines that name them. The
  result is exact only with mismatch off, so the bench fails if the header sets MC_MM_SWITCH to
  anything but 0. Every run checks it: each cell type of the netlist is simulated once as the kit
  writes it and once on the shared models, on two supplies from one input, and the two supply
  currents must agree within 0.2 %.
- The deck sets `.options klu`.
- Each storage node is tied to its level through a switch that opens 20 ps into the run, so the
  operating point converges in about 230 iterations, as without any state.

With these, 200 flops on the shared models drew -98.22885 uA against -98.22884 uA on the kit's
own subcircuits, and the whole netlist reached its operating point in 54 s.

## Still over the plan's time

On the routed netlist (4840 cells, 52037 transistors, about 305000 equations with the models'
body networks) the three reference cycles took 1066 CPU-seconds, and the whole bench 1313, against
the plan's 5 CPU-minutes (`signoff sim signoff/sarild.toml power --corner tt`, by hand, 2026-12-21,
started 19:16 UTC). The run took 671 time points and 3634 Newton iterations, about 0.28 s each. One
cycle of the deck of an earlier routed netlist (4786 cells, written 18:29 UTC) was run with other
settings, by hand on the same day, on a machine shared with other runs:

| setting | time points | iterations | CPU-s | mean current (mA) |
|---|---|---|---|---|
| bench (klu, bypass=1, largest step 500 ps) | 243 | 1239 | 407 | 2.4014 |
| itl4=40 | 243 | 1239 | 402 | 2.4014 |
| largest step 200 ps | 257 | 1292 | 358 | 2.3986 |
| trtol=15 | 181 | 1100 | 302 | 2.4295 |

No setting cut the Newton iterations by more than a tenth without moving the current by more
than 1 %, so the bench keeps ngspice's tolerances. The cost follows the netlist: the same three
cycles of the Yosys-mapped netlist (3346 cells, with neither the flow's 371 hold delay cells nor
its 18.0 pF of wire) took 374 CPU-seconds. The next cut in view is fewer hold buffers in the flow,
which would also lower the logic's share.
