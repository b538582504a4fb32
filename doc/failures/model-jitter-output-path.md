# Model: jitter estimate without the ILFD and the DCC

The third review (E3) found that the jitter estimate left out two blocks in the output path. The ILFD is an LC oscillator whose own phase noise reaches the output and the divider, and the DCC's five inverting stages add edge jitter after the loop, where nothing filters it.

## Cause

The budget held only the sources that the bench measured. The bench ran the ILFD for its map and lock range alone, with no noise deck, and the DCC appeared only as a load in the divider run.

## Fix

- The ILFD's free-running phase noise is estimated as the VCO's is, from .noise into its tank at 12 bias points of its locked cycle and the sensitivity of its LC tank. It is high-passed at half its measured lock range at the output, and it enters the loop beside the VCO.
- Each DCC stage is simulated alone at its trip point for its output noise. The divider run gives the slew of each stage on both edges, and the edge jitter enters after the loop.
- The bench prints jitter_ilfd_ps and jitter_dcc_ps, and both join jitter_ps. doc/jitter.md gives the method and its source.

## Results

Model bench, `signoff sim signoff/sarild.toml model --corner X`, 2026-12-22 (tt at 17:16, ss_hot at 17:20, ff_cold at 17:24 UTC).

| corner | jitter_ps | jitter_ilfd_ps | jitter_dcc_ps | ILFD corner (MHz) | DCC edge jitter (fs) |
|---|---|---|---|---|---|
| tt | 1.406 | 0.019 | 0.079 | 67.6 | 448 |
| ss_hot | 1.278 | 0.023 | 0.137 | 40.4 | 772 |
| ff_cold | 1.798 | 0.019 | 0.052 | 68.0 | 293 |

Both blocks add less than 0.01 ps to the total at every corner. The row stays met, and the stretch at ff_cold sits on its limit.
