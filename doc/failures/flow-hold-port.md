# Flow: hold port late on its half cycle

With the calibration paths split, the routed run missed setup by 12 ps at ss, 100 C, 1.60 V, on the path from the hold register (falling edge of ref_clk) to the hold port, whose output delay leaves 3 ns of the half cycle (flow bench, by hand, 2026-12-21). The register also fed the MASH's clear and the lock detector's enable, about 70 loads, so the flow built it as dfstp_4 behind a buf_8 and it took 1.37 ns from its clock.

The rising-edge logic now reads running, which the hold register follows half a cycle later, so both see the same level at every rising edge and nothing changes cycle for cycle. The hold register drives only its port. The logic bench passed all 16 cases after the change.
