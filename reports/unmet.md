# Goals not yet met

One row per stated goal the project does not meet today, with the value as
measured and the command that measures it. `tests/run.tcl` prints this file
at the end of every check. No release is tagged while it holds a row.

| goal | measured | command | date |
|---|---|---|---|
| characterisation of every cell, 3 corners, 2 cores: at most 10 min (issue 12) | build (views, 45 characterisation jobs, merges) 17.6 min on 2 cores (whole check 32.3 min: met); drcd4_1 alone 21.9 CPU-min of it (ss 494 s, tt 419 s, ff 401 s) | `make bench` (reports/ci_time.md) | 2026-12-16 |
| no job longer than 3 min on one core (issue 12) | check jobs: longest 128 s (met); characterisation jobs of spmuller__drcd4_1: 401-494 s (one ngspice process each) | `make bench` (reports/ci_time.md) | 2026-12-16 |
| C-element area at most 0.9 x the hd construction (tt) | c2_1 1.76, lctrl_1 1.74, c2_2 1.42, c2r_1 1.28, drcd2_1 1.28, c3_1 1.18, ac2_1 1.17 | `tclsh scripts/vs_kit.tcl` (reports/vs_kit.md) | 2026-12-17 |
| C-element area at most 0.9 x the hs construction (tt) | c2_1 1.38, lctrl_1 1.36, c2_2 1.00, c2r_1 1.00, drcd2_1 1.00, ac2_1 0.92 (met: c3_1 0.86) | `tclsh scripts/vs_kit.tcl` (reports/vs_kit.md) | 2026-12-17 |
| C-element slower-edge delay at most 0.7 x the hd construction (tt) | c2_2 0.88, ac2_1 0.81, lctrl_1 1.31 (met: c2r_1 0.51, c2_1 0.64, c3_1 0.69, drcd2_1 0.69) | `tclsh scripts/vs_kit.tcl` (reports/vs_kit.md) | 2026-12-17 |
| C-element slower-edge delay at most 0.7 x the hs construction (tt) | none meets it: c2r_1 0.97, c2_1 1.17, drcd2_1 1.22, c2_2 1.29, c3_1 1.38, ac2_1 1.48, lctrl_1 2.35 | `tclsh scripts/vs_kit.tcl` (reports/vs_kit.md) | 2026-12-17 |
| every C-element holds by a Schmitt-trigger feedback pair | drcd4_1 holds by a conditional keeper (no feedback pair; `window` has nothing to measure) | `tclsh tests/checks/window.tcl spmuller__drcd4_1` | 2026-12-16 |
| a declared reduction agrees with the full condition set within 0.5 % (issue 12): drcd4_1 `rail_equivalent`, timing | transitions 1.66 % (ss F1->D rise_transition [2,0]), delays 0.66 % (ff F2->D cell_rise [0,0]); the full set finds a slower rail configuration | `tclsh scripts/equiv.tcl` (reports/equiv.md) | 2026-12-16 |
| the same, input-pin internal power | up to 21 % (->F0 rise_power, 0.0015 vs 0.0019 pJ): the table is the mean over the walk's non-switching changes, a different set in the reduced and the full walk | `tclsh scripts/equiv.tcl` (reports/equiv.md) | 2026-12-16 |
| the same, leakage (one state per class plus each bit's rail difference) | 0.81 % at ff on one state (0.3784 vs 0.3814 nW); tt 0.18 %, ss 0.03 % | `tclsh scripts/equiv.tcl` (reports/equiv.md) | 2026-12-16 |
| c2_1, c2_2, c2r_1 redrawn with a non-fighting hold path and a feedback pair fed from the rails (issue 26) | c2_1 and c2r_1 redrawn (conditional keeper, pair fed through PF / NF); c2_2 not built: it still has the long-channel keeper (NK/PK L 1.6) and the pair's far terminal on input A; the study's c2_2 (P0/P1 W 1.50) does not fit the row, a re-sized schematic is in wip/c2_2_next | `grep -n "^X" cells/spmuller__c2_2/spmuller__c2_2.spice` | 2026-12-17 |
| C-element every input pin no heavier than the kit construction's (issue 26: c2_1 and c2r_1 <= 5.4 fF, c2_2 <= 5.6 fF) | c2_1 A 5.55 / 5.46 / 5.64 fF (tt / ss / ff; B 4.60 at tt), c2r_1 A 5.53 / 5.43 / 5.62 (B 4.53, RESET_B 3.10 at tt): set by A's gates N1 / P1 / NA / PA and their Miller charge at the grid's slow slews; c2_2 81.3 fF (old circuit); the Liberty's largest over the 7 x 7 grid of the charge drawn during the input ramp; maj3_1 5.3 fF, maj3_2 5.6 fF | `tclsh scripts/vs_kit.tcl` (reports/vs_kit.md, heaviest input column) | 2026-12-17 |
| C-element slower-edge delay at most 1.0 x and energy at most 1.1 x the hs construction (issue 26) | delay: c2_1 1.17 (Q fall 0.256 ns against 0.220: QB rises through the 2-high PMOS stack while P2 and NF, the hysteresis, hold Y low), c2_2 1.29; energy: c2_2 1.11 (met: c2r_1 delay 0.97 and energy 0.70, c2_1 energy 0.92) | `tclsh scripts/vs_kit.tcl` (reports/vs_kit.md) | 2026-12-17 |
| c2_1 in at most 10 sites (issue 26; c2_2 <= 11 and c2r_1 <= 12 are met: 10 and 12) | c2_1 11 sites: its N row needs two diffusion trails, 4.84 um by the rules against 4.80 for 10; c2r_1 no longer meets its 12: 13 sites (row below) | `grep SIZE -B3 lib/spmuller.lef` | 2026-12-17 |
| c2r_1 in at most 12 sites (issue 26) | 13 sites (redrawn; was 12): its P row has six odd nodes, three diffusion trails, 5.79 um by the rules against 5.76 for 12 | `grep SIZE -B3 lib/spmuller.lef` | 2026-12-17 |
| window mean - 4.5 sigma of 200 Monte Carlo samples > 200 mV at every corner (reports/schmitt.md 4.2) | c2_1 (redrawn): ss 136 mV, fs_100 143 mV, ss_n40 162 mV (tt 240, sf_n40 244, fs_n40 286), every sample >= 280.5 mV; c2r_1 (redrawn): fs_100 133 mV, ss 166 mV, every sample >= 313.5 mV: the ViL distribution has two modes (NF on or not at the falling trip), so sigma is wide | `tclsh model/window.tcl spmuller__c2_1 --mc 200 --mc-corners "tt ss ss_n40 sf_n40 fs_n40 fs_100" --seed 26 --ramp 1e-5` (reports/schmitt.md 4.8; the same for spmuller__c2r_1: 4.9) | 2026-12-17 |
