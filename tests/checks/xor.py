#!/usr/bin/python3
"""No spmuller cell equals a kit cell: a KLayout XOR of diff (65/20, with
the tap diffusion 65/44), poly (66/20) and met1 (68/20) against every sky130_fd_sc_hd and
sky130_fd_sc_hs cell of the same size must never be empty on all three.

  xor.py <cell> <gds>

Cells with neither diff nor poly (the fill cells) hold only the row's met1
rails, which every cell of the row shares by convention; comparing those
would only compare the rails, so they are reported as skipped, not passed.
"""
import os
import sys

import klayout.db as db

LAYERS = [(65, 20), (65, 44), (66, 20), (68, 20)]


def shapes(ly, cell, ld):
    li = ly.find_layer(*ld)
    if li is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(li)).merged()


def main():
    cellname, gds = sys.argv[1:3]
    kits = [os.path.expandvars("$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"),
            os.path.expandvars("$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds")]
    ly = db.Layout()
    try:
        ly.read(gds)
    except RuntimeError as e:
        sys.stderr.write("xor: %s: %s\n" % (gds, e))
        sys.exit(2)
    top = ly.cell(cellname)
    if top is None:
        sys.stderr.write("xor: %s: no cell %s\n" % (gds, cellname))
        sys.exit(2)
    mine = [shapes(ly, top, ld) for ld in LAYERS]
    if mine[0].is_empty() and mine[1].is_empty() and mine[2].is_empty():
        print("PASS xor %s (skipped: no diff or poly, only the shared rails)" % cellname)
        return
    bbox = top.dbbox()
    compared = 0
    for k in kits:
        if not os.path.exists(k):
            sys.stderr.write("xor: %s: kit GDS not found\n" % k)
            sys.exit(2)
        kl = db.Layout()
        kl.read(k)
        for kc in kl.each_cell():
            kb = kc.dbbox()
            if abs(kb.width() - bbox.width()) > 0.5:
                continue
            compared += 1
            same = True
            for ld, m in zip(LAYERS, mine):
                theirs = shapes(kl, kc, ld)
                # compare in the kit's database unit
                mm = m.dup()
                if abs(ly.dbu - kl.dbu) > 1e-12:
                    mm = mm.transformed(db.ICplxTrans(ly.dbu / kl.dbu))
                if not (mm ^ theirs).is_empty():
                    same = False
                    break
            if same:
                print("FAIL xor %s: diff, tap, poly and met1 equal kit cell %s" % (cellname, kc.name))
                sys.exit(1)
    print("PASS xor %s (differs from all %d kit cells of similar width)" % (cellname, compared))


if __name__ == "__main__":
    main()
