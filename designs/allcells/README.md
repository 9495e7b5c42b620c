# allcells: routed block

Written whole by `tclsh tests/checks/block.tcl --design allcells --every --cores 2` (the block test, part of `make check`) on 2026-12-17 09:07 UTC; `make report` copies it here. Do not edit by hand.

## What it is

From the header of `allcells.v`:

```
allcells: a two-client arbitrated dual-rail stage with a dual-rail and a
bundled-data output, built so that every spmuller logic cell does a real
job in one routed block.

Two clients share one 6-bit dual-rail data channel (T[5:0], F[5:0]); each
asks for it by a four-phase request (req1, req2) and drives the channel
only while granted (the clients' own business, outside the block).
  mx:        mutex_1 grants one request (g1, g2; never both).
  The grant is a dual-rail bit of its own: "which client sent this word"
  (g1 on the true rail, g2 on the false rail).
  ct<i>, cf<i>:  the WCHB stage: QT[i] = C(T[i], en), QF[i] = C(F[i], en)
             (12 x c2_1).
  cwt, cwf:  the tag rails QWT = C(g1, en), QWF = C(g2, en) with reset
             (2 x c2r_1, rst_n low empties the tag).
  cd0:       completion of bits 0..3 (drcd4_1), cd1 of bits 4, 5
             (drcd2_1), cdw of the tag (drcd1_1: vw = QWT | QWF).
  cdone:     done = C(d03, d45, vw) (c3_1): the word and its tag are in.
  ak1, ak2:  client acknowledges, asymmetric C-elements (ac2_1):
             ack1 rises when done and the word is client 1's (P = QWT),
             falls when done has fallen and the grant is released
             (M = g1); the same for client 2.
  The stage's word leaves in two forms (a fork):
    dual-rail:  QT, QF, QWT, QWF to a next stage that acknowledges on
                rack_n (active low: 1 = it is empty and ready);
    bundled:    lc, lctrl_1 (Rin = done, Aout = ack_in): req_out = Rout,
                Lt closes six transparent-low latches (hs dlxtn_1,
                GATE_N = Lt) that hold dout[i] = QT[i] while the rails
                return to zero.
  cen:       the fork's join: en = C(rack_n, ain_n) (c2_2: it drives the
             14 rail C-elements); ain_n = ~Ain (hs inv_1).
Kit cells: sky130_fd_sc_hs__dlxtn_1 (6, the bundled-data latches) and
sky130_fd_sc_hs__inv_1 (1, Ain inverted): the library has neither.
The netlist is flat and structural (power pins implicit, as in
cells/<cell>/<cell>.v); the flow's own synthesis reads it and keeps every
instance (tests/checks/synth.tcl).
```

## The flow

OpenROAD-flow-scripts (`$FLOW_HOME`), `config.mk` (with `designs/spmuller.mk`) and `constraint.sdc` of this folder, from the structural netlist `allcells.v` through the flow's own synthesis, run fresh to `finish` (final GDS written) with `NUM_CORES=2` and at most 16 detailed-routing iterations:

| setting | value |
|---|---|
| PLATFORM | sky130hs |
| TAP_CELL_NAME | spmuller__tap_1 |
| FILL_CELLS | spmuller__fill_4 spmuller__fill_2 spmuller__fill_1 |
| DECAP_CELL | spmuller__decap_4 |
| DECAP_TARGET_FF | 111 |
| DONT_USE_CELLS | spmuller__ac2_1 spmuller__c2_1 spmuller__c2_2 spmuller__c2r_1 spmuller__c3_1 spmuller__decap_4 spmuller__drcd1_1 spmuller__drcd2_1 spmuller__drcd4_1 spmuller__fill_1 spmuller__fill_2 spmuller__fill_4 spmuller__lctrl_1 spmuller__mutex_1 spmuller__tap_1 |
| CORE_UTILIZATION | 25 |
| PLACE_DENSITY | 0.60 |
| OR_SEED | 1 |

## Measured

| figure | value |
|---|---|
| flow time (to finish) | 92 s on 2 cores |
| core | 47.04 x 43.29 um = 2036.4 um^2 |
| cell area (logic, 73 instances) | 850.3 um^2 |
| utilisation (logic area / core) | 41.8 % |
| tap, fill and decap cells (237 instances) | 1186.0 um^2 |
| signal nets routed | 93 |
| wire length (detailed routing) | 1109 um |
| detailed-routing violations | 0 |
| check_placement | legal |

## Cells by master

Instances the netlist does not name were placed by the flow: its port buffers, tap, fill and decap cells.

| master | type | instances | in the netlist | area each (um^2) |
|---|---|---|---|---|
| sky130_fd_sc_hs__buf_1 | CORE | 42 | 0 | 6.39 |
| sky130_fd_sc_hs__buf_2 | CORE | 1 | 0 | 7.99 |
| sky130_fd_sc_hs__dlxtn_1 | CORE | 6 | 6 | 22.38 |
| sky130_fd_sc_hs__inv_1 | CORE | 1 | 1 | 4.80 |
| spmuller__ac2_1 | CORE | 2 | 2 | 17.58 |
| spmuller__c2_1 | CORE | 12 | 12 | 17.58 |
| spmuller__c2_2 | CORE | 1 | 1 | 15.98 |
| spmuller__c2r_1 | CORE | 2 | 2 | 20.78 |
| spmuller__c3_1 | CORE | 1 | 1 | 19.18 |
| spmuller__decap_4 | CORE_SPACER | 10 | 0 | 6.39 |
| spmuller__drcd1_1 | CORE | 1 | 1 | 6.39 |
| spmuller__drcd2_1 | CORE | 1 | 1 | 28.77 |
| spmuller__drcd4_1 | CORE | 1 | 1 | 39.96 |
| spmuller__fill_1 | CORE_SPACER | 28 | 0 | 1.60 |
| spmuller__fill_2 | CORE_SPACER | 28 | 0 | 3.20 |
| spmuller__fill_4 | CORE_SPACER | 149 | 0 | 6.39 |
| spmuller__lctrl_1 | CORE | 1 | 1 | 23.98 |
| spmuller__mutex_1 | CORE | 1 | 1 | 12.79 |
| spmuller__tap_1 | CORE_WELLTAP | 22 | 0 | 1.60 |

## Running it

The check (`PASS block allcells (...)` or `FAIL block allcells: reason`; outputs in `build/block/allcells/`):

    tclsh tests/checks/block.tcl --design allcells --every --cores 2

The flow by hand (from the repository root; nothing in the repository or in `$FLOW_HOME` changes):

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=designs/allcells/config.mk WORK_HOME=build/block/allcells NUM_CORES=2 finish
