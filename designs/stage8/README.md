# stage8: routed block

Written whole by `tclsh tests/checks/block.tcl --design stage8 --cores 2` (the block test, part of `make check`) on 2026-12-17 09:07 UTC; `make report` copies it here. Do not edit by hand.

## What it is

From the header of `stage8.v`:

```
stage8: an 8-bit dual-rail four-phase pipeline stage, a WCHB-style
(weak-condition) half buffer built from spmuller cells and kit hs inverters.

  Inputs  T[i], F[i]   dual-rail data from the previous stage (bit i valid
                       when T[i] | F[i], empty when both are 0)
          rack         acknowledge from the next stage (active high: the
                       next stage has latched our data)
  Outputs QT[i], QF[i] dual-rail data to the next stage
          lack_n       acknowledge to the previous stage, active low
                       (= the inverted done: 1 = empty, ready for new data)

Structure (power pins implicit, as in cells/<cell>/<cell>.v):
  ien:            en = ~rack                       (sky130_fd_sc_hs__inv_1)
  ct<i>, cf<i>:     QT[i] = C(T[i], en), QF[i] = C(F[i], en)   (16 x c2_1)
  cd0:            d03 = completion of output bits 0..3 (drcd4_1)
  cd1, cd2:       d45, d67 = completion of bits 4, 5 and 6, 7 (2 x drcd2_1)
  ca, cr:         done = C(d03, C(d45, d67))        (2 x c2_1)
  (drcd4_1 for all eight bits, two of them and one c2_1, is smaller; the
  completion is mixed on purpose so that the block test routes both
  completion cells)
  iack:           lack_n = ~done                     (sky130_fd_sc_hs__inv_1)
Four-phase cycle: data arrives -> rails set (en = 1) -> done rises ->
lack_n falls; next stage acks (rack = 1, en = 0) and the previous stage
returns to empty -> rails reset -> done falls -> lack_n rises.
The c2's A input is its faster one: the rail data goes on A, en on B.
The netlist is flat and written out instance by instance (no generate):
the flow's own synthesis reads it and keeps every instance.
```

## The flow

OpenROAD-flow-scripts (`$FLOW_HOME`), `config.mk` (with `designs/spmuller.mk`) and `constraint.sdc` of this folder, from the structural netlist `stage8.v` through the flow's own synthesis, run fresh to `finish` (final GDS written) with `NUM_CORES=2` and at most 16 detailed-routing iterations:

| setting | value |
|---|---|
| PLATFORM | sky130hs |
| TAP_CELL_NAME | sky130_fd_sc_hs__tapvpwrvgnd_1 |
| FILL_CELLS | sky130_fd_sc_hs__fill_1 sky130_fd_sc_hs__fill_2 sky130_fd_sc_hs__fill_4 sky130_fd_sc_hs__fill_8 |
| DONT_USE_CELLS | spmuller__ac2_1 spmuller__c2_1 spmuller__c2_2 spmuller__c2r_1 spmuller__c3_1 spmuller__decap_4 spmuller__drcd1_1 spmuller__drcd2_1 spmuller__drcd4_1 spmuller__fill_1 spmuller__fill_2 spmuller__fill_4 spmuller__lctrl_1 spmuller__mutex_1 spmuller__tap_1 |
| CORE_UTILIZATION | 25 |
| PLACE_DENSITY | 0.60 |
| OR_SEED | 1 |

## Measured

| figure | value |
|---|---|
| flow time (to finish) | 88 s on 2 cores |
| core | 40.32 x 36.63 um = 1476.9 um^2 |
| cell area (logic, 57 instances) | 641.0 um^2 |
| utilisation (logic area / core) | 43.4 % |
| tap, fill and decap cells (113 instances) | 836.0 um^2 |
| signal nets routed | 74 |
| wire length (detailed routing) | 689 um |
| detailed-routing violations | 0 |
| check_placement | legal |

## Cells by master

Instances the netlist does not name were placed by the flow: its port buffers, tap, fill and decap cells.

| master | type | instances | in the netlist | area each (um^2) |
|---|---|---|---|---|
| sky130_fd_sc_hs__buf_1 | CORE | 34 | 0 | 6.39 |
| sky130_fd_sc_hs__fill_1 | CORE_SPACER | 18 | 0 | 1.60 |
| sky130_fd_sc_hs__fill_2 | CORE_SPACER | 20 | 0 | 3.20 |
| sky130_fd_sc_hs__fill_4 | CORE_SPACER | 11 | 0 | 6.39 |
| sky130_fd_sc_hs__fill_8 | CORE_SPACER | 51 | 0 | 12.79 |
| sky130_fd_sc_hs__inv_1 | CORE | 2 | 2 | 4.80 |
| sky130_fd_sc_hs__tapvpwrvgnd_1 | CORE_WELLTAP | 13 | 0 | 1.60 |
| spmuller__c2_1 | CORE | 18 | 18 | 17.58 |
| spmuller__drcd2_1 | CORE | 2 | 2 | 28.77 |
| spmuller__drcd4_1 | CORE | 1 | 1 | 39.96 |

## Running it

The check (`PASS block stage8 (...)` or `FAIL block stage8: reason`; outputs in `build/block/stage8/`):

    tclsh tests/checks/block.tcl --design stage8 --cores 2

The flow by hand (from the repository root; nothing in the repository or in `$FLOW_HOME` changes):

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=designs/stage8/config.mk WORK_HOME=build/block/stage8 NUM_CORES=2 finish
