Design review
=============

The plan was read before design work by reviewers who had no part in it, given only the requirements
and the plan, each hunting one kind of fault: ordinary operation (O), limits, errors and mode changes
(L), and budgets (B). A second reading of the plan added the cases R1 to R4. Each row names the test or
run that covers it, or the part that will. A row marked "not built yet" stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 28 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - O1, L4, B1
     - C3 sat almost in parallel with C2, so the real poles were 2.6 and 29 MHz. At Kvco +30% and vdd
       +5% the margin fell to 49.9 degrees, and at Kvco -30% and 1.71 V the crossover fell to 0.65 MHz.
     - high
     - Filter sized on the loaded network (R1 20 kohm, C1 100 pF, C2 2.2 pF, R3 10 kohm, C3 0.75 pF
       with the varactors). Kvco held within +-10% by four offset-biased varactor segments.
     - vco bench prints kvco_mhz_per_v and kvco_flatness_pct over 0.6 to 1.2 V. The bandwidth and
       phase_margin rows need the model bench, not built yet (next issue).
   * - O2, B3
     - MASH 1-1-1 quantisation (625 ps quantum) passes up to 2.1 ps at the fast corner through the
       filter, against 0.4 ps first budgeted.
     - medium
     - Budget carries 1.8 ps for the MASH, the other sources share 1.0 ps.
     - Jitter row with each source printed: model bench, not built yet.
   * - O3, L2, B2
     - The search ends up to 58 MHz from target and down-spread adds 51 MHz of pull, beyond the
       varactor's reach at 1.71 V, so the pump leaves compliance at ss_hot.
     - high
     - Varactor tunes 3% within the pump's compliance (Kvco about 100 MHz/V). Search aims at the
       middle of the spread, then compares the final band with its neighbour over 512 cycles.
     - vco bench: range and overlap measured only within 0.45 V to vdd - 0.45 V (vctrl_range_low_v,
       vctrl_range_high_v). Calibration and spread_lock rows: model bench, not built yet.
   * - O4, L1
     - A band where div_clk is 100.2 MHz reads 256, 257, 256, 257, so no run of equal counts forms.
       Where the varactor flattens, unlocked codes can step by under one count and read as a window.
     - high
     - Counts within +-1 belong to one window. DAC taps give every code a step of 3 counts or more.
     - ilfd bench prints dac_step_mhz_min and dac_step_counts_min. The fractional count case is for the
       logic bench, not built yet.
   * - O5, B5
     - Calibration took 184 us and lock detection 41 us against the 100 us cold-start stretch.
     - low
     - Sweeps start at the predicted code and stop once the window closes, with 16 settling cycles
       and 256-cycle lock windows (about 93 us).
     - cold_start stretch row: model bench, not built yet.
   * - L3
     - The pump ran during calibration with hold only on vctrl, so the pump node sat at a rail and
       release stepped the VCO by 36 to 48 MHz.
     - high
     - hold resets the PFD and ties the pump node to a vdd/2 divider, so release leaves no step.
     - pfdcp bench: hold_node_error_mv, pfd_pulses_in_hold and release_step_mv.
   * - L5
     - A slipped ILFD drives vctrl to a rail with only lol set, and a dead div_clk left the count
       handshake waiting for ever.
     - high
     - On lol the sequencer holds and repeats the DAC sweep (the whole calibration if that fails).
       Every count has a 512-cycle time-out that reads as no window.
     - Logic bench cases for the ILFD slip and the dead div_clk, not built yet.
   * - B4
     - The plan's CPU sum was 263 CPU-minutes, and the transistor loop 21 to 43 minutes a corner.
     - medium
     - The loop starts with 0.5 ns of phase error. Faults aim at short benches. The two-run form
       stands by for a corner over 30 minutes.
     - loop bench prints settle_cpu_s and transistor_cpu_s at each corner, and the README records
       them. The whole transistor loop costs about 3 CPU-seconds a simulated nanosecond, so the
       bench uses the specification's two-run form.
   * - R1
     - The lock detector compares each 256-cycle window on its own, so a frozen VCO at the spread's
       low end reads 257.3 counts and never raises lol. A VCO stuck 20 MHz off, or a stopped VCO with
       a free-running ILFD, also reads within 3 counts.
     - high
     - Lock detection must accumulate the div_clk minus ref_clk count across windows without
       clearing it, declare lock when the total stays within 1 over four windows, and raise lol when
       it moves by 3 since lock.
     - Not built yet (lock detector and logic bench, next issue). The rule stands in signoff/pending.
   * - R2
     - Calibration at -40 C and 1.71 V leaves about 10 MHz of control range for drift, while the
       varactor threshold alone moves the VCO some 16 MHz over 165 C, so a chip that warms after
       calibration loses lock. Every bench calibrates and runs at one temperature.
     - high
     - Budget the VCO drift at a fixed code and compensate it in the varactor segment biases, then
       add a case that calibrates at each temperature extreme and holds lock at the other.
     - vco bench prints drift_mhz at a fixed code and vctrl = vdd/2 between -40 and 125 C, and
       drift_budget_mhz. The lower varactor taps now sit on two diode-connected nfets, so they
       track the threshold, and the drift is inside its budget at every corner. The case that
       calibrates at one extreme and holds lock at the other is listed in signoff/pending.
   * - R3
     - After a word change beyond the control range, lol repeats the DAC sweep at the same band,
       finds a window there and releases again, without end and without a flag.
     - high
     - After the sweep, compare its count with the target and run the whole calibration if they
       differ by over 2 counts, or if lock does not follow release within 50 us. Set cal_fail if
       that fails too.
     - Not built yet (sequencer, next issue). The rule stands in signoff/pending.
   * - R4
     - The ilfd bench calibrated at one input, where a code can sit centred by chance. The chip
       calibrates to a held VCO up to about 22 MHz from target, with the window middle up to half a
       DAC step off, so the range at the chip's code can miss 3.10 to 3.30 GHz.
     - medium
     - The ilfd bench calibrates at the target and at target +-30 MHz, as the logic does, and prints
       the worst lock edges of the three.
     - ilfd bench: lock_low_ghz and lock_high_ghz are the worst of the three calibrations.
