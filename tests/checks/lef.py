#!/usr/bin/python3
"""LEF-versus-layout check for one cell (KLayout Python, /usr/bin/python3).

  lef.py <cell> <lef> <gds>

Every PORT rectangle of every pin must lie inside one drawn shape of the same
layer whose connected net (li1 - mcon - met1) carries that pin's label in the
GDS; SIZE must equal the cell boundary (prBoundary 235/4) and SITE must be
"unit".  The well pins are checked against the well layers (nwell drawing;
pwell has no mask: it is the cell area outside the n-well, plus Magic's
pwell pin layer 122/16).  A well rectangle belongs to the pin that labels the
well (body pins VPB/VNB) or to the net of a tap contact inside it (tap cell).
Prints PASS/FAIL lines, exits 1 on failure, 2 on bad input.
"""
import re
import sys

try:
    import klayout.db as db
except ImportError:
    sys.stderr.write("lef: the klayout Python module is missing (use /usr/bin/python3)\n")
    sys.exit(2)

LAYERS = {"li1": (67, 20), "met1": (68, 20), "nwell": (64, 20), "pwell": (122, 16)}
LABELS = {"li1": (67, 5), "met1": (68, 5), "nwell": (64, 5), "pwell": (64, 59)}
MCON = (67, 44)


def parse_lef(path, cell):
    text = open(path).read()
    m = re.search(r"^MACRO %s\s*$(.*?)^END %s\s*$" % (re.escape(cell), re.escape(cell)), text, re.S | re.M)
    if not m:
        raise ValueError("%s: no MACRO %s" % (path, cell))
    body = m.group(1)
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", body)
    site = re.search(r"SITE\s+(\S+)\s*;", body)
    pins = {}
    for pm in re.finditer(r"^\s*PIN (\S+)\s*$(.*?)^\s*END \1\s*$", body, re.S | re.M):
        rects = []
        for port in re.finditer(r"PORT(.*?)END", pm.group(2), re.S):
            layer = None
            for line in port.group(1).splitlines():
                lm = re.match(r"\s*LAYER (\S+)", line)
                if lm:
                    layer = lm.group(1)
                rm = re.match(r"\s*RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", line)
                if rm:
                    rects.append((layer, tuple(float(v) for v in rm.groups())))
        pins[pm.group(1)] = rects
    return (tuple(float(v) for v in size.groups()) if size else None,
            site.group(1) if site else None, pins)


def main():
    if len(sys.argv) != 4:
        sys.stderr.write("usage: lef.py <cell> <lef> <gds>\n")
        sys.exit(2)
    cell, lefp, gdsp = sys.argv[1:]
    for p in (lefp, gdsp):
        try:
            open(p).close()
        except OSError as e:
            sys.stderr.write("lef: %s: %s\n" % (p, e.strerror))
            sys.exit(2)
    try:
        size, site, pins = parse_lef(lefp, cell)
    except ValueError as e:
        sys.stderr.write("lef: %s\n" % e)
        sys.exit(2)
    ly = db.Layout()
    ly.read(gdsp)
    top = ly.cell(cell)
    if top is None:
        sys.stderr.write("lef: %s: no cell %s\n" % (gdsp, cell))
        sys.exit(2)
    dbu = ly.dbu
    problems = []

    def region(ld):
        li = ly.find_layer(*ld)
        return db.Region() if li is None else db.Region(top.begin_shapes_rec(li)).merged()

    def texts(ld):
        li = ly.find_layer(*ld)
        out = []
        if li is None:
            return out
        it = top.begin_shapes_rec(li)
        while not it.at_end():
            s = it.shape()
            if s.is_text():
                t = s.text.transformed(it.trans())
                out.append((t.string, t.x, t.y))
            it.next()
        return out

    # boundary and site
    bnd = region((235, 4))
    if bnd.is_empty():
        problems.append("no prBoundary (235/4) in the GDS")
    else:
        b = bnd.bbox()
        w, h = round(b.width() * dbu, 3), round(b.height() * dbu, 3)
        if size is None or (round(size[0], 3), round(size[1], 3)) != (w, h) or b.left != 0 or b.bottom != 0:
            problems.append("SIZE %s differs from the boundary %.3f x %.3f" % (size, w, h))
    if site != "unit":
        problems.append("SITE is %s, not unit" % site)

    # nets: polygons of li1 and met1 joined through mcon, named by labels
    polys = []  # (layer, polygon)
    for name in ("li1", "met1"):
        for p in region(LAYERS[name]).each():
            polys.append((name, p))
    parent = list(range(len(polys)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for c in region(MCON).each():
        cr = db.Region(c)
        hits = [i for i, (l, p) in enumerate(polys) if not (db.Region(p) & cr).is_empty()]
        for i in hits[1:]:
            parent[find(i)] = find(hits[0])
    names = {}
    for lname in ("li1", "met1"):
        for (s, x, y) in texts(LABELS[lname]):
            for i, (l, p) in enumerate(polys):
                if l == lname and p.inside(db.Point(x, y)):
                    names.setdefault(find(i), set()).add(s)
    wells = {k: region(LAYERS[k]) for k in ("nwell", "pwell")}
    # sky130 has no pwell mask: the p-well is the substrate outside the n-well
    wells["pwell"] = (wells["pwell"] + (bnd - wells["nwell"])).merged()
    welllabels = {k: {s for (s, x, y) in texts(LABELS[k])} for k in ("nwell", "pwell")}

    for pin, rects in sorted(pins.items()):
        if not rects:
            problems.append("pin %s has no PORT rectangle" % pin)
        for layer, (x1, y1, x2, y2) in rects:
            box = db.Box(round(x1 / dbu), round(y1 / dbu), round(x2 / dbu), round(y2 / dbu))
            rr = db.Region(box)
            if layer in wells:
                # a well rect belongs to the pin that labels the well (body
                # pin) or to the net of a tap contact inside it (tap cell)
                if (rr - wells[layer]).is_empty() and pin not in welllabels[layer]:
                    cuts = (region((66, 44)) & region((65, 44)) & rr)
                    for c in cuts.each():
                        on = [i for i, (l, p) in enumerate(polys) if l == "li1" and not (db.Region(p) & db.Region(c)).is_empty()]
                        if any(pin in names.get(find(i), set()) for i in on):
                            break
                    else:
                        problems.append("pin %s %s rect %s: no tap of net %s in it" % (pin, layer, (x1, y1, x2, y2), pin))
                    continue
                if not (rr - wells[layer]).is_empty() or pin not in welllabels[layer]:
                    problems.append("pin %s %s rect %s not on a %s shape labelled %s" % (pin, layer, (x1, y1, x2, y2), layer, pin))
                continue
            if layer not in LAYERS:
                problems.append("pin %s on unexpected layer %s" % (pin, layer))
                continue
            owner = [i for i, (l, p) in enumerate(polys) if l == layer and (rr - db.Region(p)).is_empty()]
            if not owner:
                problems.append("pin %s %s rect %s is not on one %s shape" % (pin, layer, (x1, y1, x2, y2), layer))
                continue
            net = names.get(find(owner[0]), set())
            if pin not in net:
                problems.append("pin %s %s rect %s lies on net %s" % (pin, layer, (x1, y1, x2, y2), sorted(net) or "unnamed"))
    nrect = sum(len(r) for r in pins.values())
    if problems:
        print("FAIL lef %s: %s" % (cell, "; ".join(problems[:4])))
        sys.exit(1)
    print("PASS lef %s (%d pins, %d rects, SIZE %.3f x %.3f, SITE unit)" % (cell, len(pins), nrect, size[0], size[1]))


if __name__ == "__main__":
    main()
