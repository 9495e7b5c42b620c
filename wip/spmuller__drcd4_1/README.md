# spmuller__drcd4_1: drawn, not yet in the library

Kept out of `cells/` on purpose: everything in `cells/` is built,
characterised and checked by `make check`, and this cell cannot be yet
(see below). Move the four cell files to `cells/spmuller__drcd4_1/` once
the open points are solved. Not read by any build or check.

| file | what |
|---|---|
| `spmuller__drcd4_1.draw.tcl`, `.mag` | layout, 24 sites (11.52 um), drawn with `tech/draw.tcl` |
| `spmuller__drcd4_1.spice` | hand-written schematic (30 devices) |
| `spmuller__drcd4_1.v` | behavioural model (same conventions as drcd2_1) |
| `tblayout.patch` | change to `scripts/tblayout.tcl` the abutment bench needs for it |
| `drcd4_report.patch` | change to `scripts/drcd4.tcl` that measures the drawn cell |

Circuit: Ei = NOR(Ti, Fi) per bit; Z = 4-input inverting C-element of
E0..E3 (4-high stacks, N W 0.74, P W 1.25); ZB = INV(Z); keeper on Z gated
by ZB (W 0.42, L 2.0; no Schmitt pair); D = INV(ZB).

Measured 2026-12-16 with the cell placed in `cells/` of a scratch clone:
- `tclsh tests/run.tcl -j 4 spmuller__drcd4_1 spmuller__tap_1`: drc_magic,
  drc_klayout, lvs (30 devices), lef, xor, sim tt and ss (1232 steps, 10 us
  hold), static tt (max 1.53 nA, 430 hold pairs, 1851 s) and ss (max
  8.91 nA, 1704 s) pass.
- `tclsh scripts/drcd4.tcl` with `drcd4_report.patch`: worst empty-to-done /
  done-to-empty, 5 fF, 0.1 ns slew: tt 691 / 457 ps, ss 912 / 667 ps; the
  tree of 2 drcd2_1 + c2_1: tt 668 / 792 ps, ss 864 / 1086 ps. The drawn
  cell is smaller (24 against 48 sites) and faster over a cycle.

Open (why it is not in `cells/`):
1. Cold corners: `tests/checks/sim.tcl spmuller__drcd4_1 ss_n40` and
   `sf_n40` fail (all bits valid, D stays 0: the 4-high PMOS stack does not
   overpower the L 2.0 NMOS keeper). Tried on copies of the extracted
   netlist: a conditional keeper (its far end to VGND through four parallel
   W 0.42 nfets gated E0..E3, keeper L 0.15, as drcd2_1 has) gives ss -40 C
   655 / 641 ps, sf -40 C 576 / 569 ps, tt 407 / 433 ps: needs a redraw.
2. Characterisation: `scripts/char_lib.tcl`'s walk over every sensitising
   condition took about 35 min per corner for 8 inputs, and the leakage deck
   (one copy per stable pair) used about 7.5 GB per ngspice process (two of
   three corners killed by the OOM killer). The characteriser needs a
   reduced condition set for wide cells before this cell fits the 15-min
   budget.
3. The static check runs 430 hold pairs in one deck, about 30 min per
   corner: too long for the check's 60-min budget on 2 cores.
4. Abutment: three drcd4_1 in a row are 34.56 um, so the middle one is
   over 15 um from a tap and Magic reports LU.2/LU.3 on the bench itself;
   `tblayout.patch` inserts a tap into such groups (same pairs abutted).
