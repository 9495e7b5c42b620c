# stage8: place-and-route block test

`stage8.v` is an 8-bit dual-rail four-phase pipeline stage (WCHB-style half
buffer) built from spmuller cells: 16 `spmuller__c2_1` output rails
(`QT[i] = C(T[i], en)`, `QF[i] = C(F[i], en)`, `en = ~rack`), completion of
bits 0..3 by one `spmuller__drcd4_1`, of bits 4..7 by 2 `spmuller__drcd2_1`
and a `spmuller__c2_1`, `done` = a `spmuller__c2_1` of the two (mixed on
purpose: the test routes both completion cells), and `lack_n = ~done` to
the previous stage; two
`sky130_fd_sc_hs__inv_1`. See the header of `stage8.v` for the ports and
their polarity.

`config.mk` and `constraint.sdc` are an OpenROAD-flow-scripts design for
platform `sky130hs` (`$FLOW_HOME`). The SDC has no clock, only a virtual
clock `vclk` (5 ns) as reference for input and output delays, so every
input-to-output path is timed.

The netlist goes to the flow as the synthesised netlist
(`SYNTH_NETLIST_FILES`): it is already structural. ORFS's Yosys step cannot
read `lib/spmuller__*.lib` today: its `read_liberty -wb` stops at
`Can't resolve wire name IQ in spmuller__ac2_1` (the statetable outputs'
`function : "IQ"`). `STAGE8_YOSYS=1` on the make line sends the netlist
through Yosys to reproduce it.

## Running it

The check (a fresh flow through detailed routing into `build/block/`, then
checks on the flow's outputs; prints `PASS block stage8 (...)` or
`FAIL block stage8: reason`):

    tclsh tests/checks/block.tcl                      # committed lib/spmuller.lef, 2 cores
    tclsh tests/checks/block.tcl --cores 4
    tclsh tests/checks/block.tcl --lef build/spmuller__c2_1/spmuller__c2_1.lef \
        --lef build/spmuller__drcd2_1/spmuller__drcd2_1.lef   # per-cell LEFs instead

The flow by hand, no wrapper (from the repository root; everything lands in
`build/block/`, nothing in the repository or in `$FLOW_HOME` changes):

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=designs/stage8/config.mk \
        WORK_HOME=build/block NUM_CORES=2 route

The check asserts: the flow reaches `5_route.odb`; every spmuller instance
of the netlist is in the routed design, counted by master (and none that
the netlist lacks); detailed routing ends with 0 violations (last DRT-0199
count in the route log, and none listed in `5_route_drc.rpt`);
`check_placement` passes on the routed design; every signal net with two or
more pins has wires. The PASS line gives flow time, cores, instance counts,
cell and core area, nets routed and wire length.

## Measured

2026-12-16, with drcd4_1 in the netlist and `CORE_UTILIZATION` 25 (at 40 the
core was too narrow for the met5 PDN straps, PDN-0185),
`time taskset -c 5-7 tclsh tests/checks/block.tcl --cores 3 --lef build/spmuller__c2_1/spmuller__c2_1.lef --lef build/spmuller__drcd4_1/spmuller__drcd4_1.lef --lef build/spmuller__drcd2_1/spmuller__drcd2_1.lef`
(machine loaded by other jobs):

    PASS block stage8 (routed in 296 s on 3 cores: 18 spmuller__c2_1, 2 spmuller__drcd2_1, 1 spmuller__drcd4_1;
    57 std-cell instances in all, 669.7 um2 of cells in a 41.76 x 39.96 um core (1669 um2, 40 %);
    74 nets routed, 744 um of wire; 0 DRC violations; placement legal)

Before drcd4_1 (19 c2_1, 4 drcd2_1): 706.5 um2 of cells, routed in 151 s on
2 cores.

The instances include the hs `buf_1` port buffers the resizer adds; 11
tap cells are not counted. Synthesis is bypassed (see above).

What the check found before (each a real defect, each fixed):

| run | result | fix |
|---|---|---|
| committed `lib/spmuller.lef` | `ODB-0292`: the LEF discarded; `scripts/mergelef.tcl` cut every macro at its first pin's `END` | the merge runs to `END <macro>`; `committed` checks every macro is whole |
| per-cell LEFs | `DRT-0073 No access point for ca/B (spmuller__c2_1)`: 0.50 um of free met1 over B between the QB strap and A's strap, a router's mcon pad needs 0.51 | A's strap raised by 0.10 um |
| drcd4_1 in the netlist | `DRT-0073 No access point for cd0/T0 (spmuller__drcd4_1)`: the NOR outputs' met1 columns ran 0.055 um from the via pads of the input pins beside them | the N-to-P links of the NOR outputs moved to the 1 um gaps between pin pairs |
| `c2_2` in place of `c2_1` (diagnostic) | met1 shorts T0-F0 inside every `drcd2_1` after 50 iterations (40 min): T0's met1 was 0.23 um high, a via1 pad is 0.26, with 0.14 to F0 and to the DB track | DB track lowered 0.05, T0 strip 0.285 high |

The check caps detailed routing at 16 iterations (ORFS allows 64) so that a
block that does not converge fails in minutes, not in 40.
