"""zu/signoff/notkit_xor.py -- is a cell of ours a kit cell in disguise?  KLayout
(klayout.db) XOR of the layers that make a cell what it is -- diff 65/20, tap
65/44, poly 66/20, li1 67/20, met1 68/20 -- against every sky130_fd_sc_hd
cell of the kit GDS (read where it lies, never copied), in the four
orientations a placer uses (R0, MX, MY, R180).

Each kit cell is placed so that the bounding box of its compared layers
sits on ours (lower-left corners together), so a kit cell shifted inside its
boundary is found as well.

Cost is kept small without losing an answer:
  * Equality needs equal bounding-box width and height of the compared
    layers (R0/MX/MY/R180 keep both), and equal area on every layer.
  * The XOR area of two layouts on a layer is at least the difference of
    their areas on it, so sum_layers |area_ours - area_kit| is a lower bound
    of the XOR area in every orientation.  Kit cells are taken in order of
    that bound and exact XORs stop once the bound reaches the best exact
    XOR found; the nearest cell is then exact over the whole library.

Run:  $PYTHON_EXE zu/signoff/notkit_xor.py compare OURS.gds CELL KIT.gds PREFIX
      $PYTHON_EXE zu/signoff/notkit_xor.py copy KIT.gds KITCELL OUT.gds NEWNAME ORIENT DX DY [DROP]
(DROP: a layer "n/d" left out of the copy, for a near-miss that is not equal.)
Prints lines "key value ..." that zu/signoff/notkit.tcl reads.
"""
import sys
import klayout.db as db

LAYERS = [(65, 20), (65, 44), (66, 20), (67, 20), (68, 20)]
ORIENTS = {
    # db.Trans(rotation in quarter turns, mirror at the x axis first, dx, dy)
    "R0": db.Trans(0, False, 0, 0),
    "MX": db.Trans(0, True, 0, 0),      # y -> -y
    "MY": db.Trans(2, True, 0, 0),      # (x, -y) turned half: x -> -x
    "R180": db.Trans(2, False, 0, 0),
}


def regions(layout, cell):
    """Merged region of every compared layer of cell (hierarchy flattened)."""
    out = []
    for (ln, dt) in LAYERS:
        li = layout.find_layer(ln, dt)
        if li is None:
            out.append(db.Region())
            continue
        r = db.Region(cell.begin_shapes_rec(li))
        r.merge()
        out.append(r)
    return out


def bbox_of(regs):
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b


def placed(regs, trans, target):
    """regs transformed by trans, then shifted so that their joint bbox's
    lower-left corner meets target's."""
    moved = [r.transformed(trans) for r in regs]
    b = bbox_of(moved)
    shift = db.Trans(target.left - b.left, target.bottom - b.bottom)
    return [r.transformed(shift) for r in moved]


def xor_area(a, b):
    return sum((ra ^ rb).area() for ra, rb in zip(a, b))


def compare(ours_gds, cell_name, kit_gds, prefix):
    ours = db.Layout()
    ours.read(ours_gds)
    if not ours.has_cell(cell_name):
        print("error no cell %s in %s" % (cell_name, ours_gds))
        return 2
    dbu = ours.dbu
    a = regions(ours, ours.cell(cell_name))
    abox = bbox_of(a)
    if abox.empty():
        print("error %s has no shapes on the compared layers" % cell_name)
        return 2
    a_areas = [r.area() for r in a]
    kit = db.Layout()
    kit.read(kit_gds)
    if abs(kit.dbu - dbu) > 1e-12:
        print("error database units differ: ours %g, kit %g" % (dbu, kit.dbu))
        return 2
    cands = []
    for c in kit.each_cell():
        if not c.name.startswith(prefix):
            continue
        k = regions(kit, c)
        kbox = bbox_of(k)
        if kbox.empty():
            bound = sum(a_areas)
        else:
            bound = sum(abs(x - r.area()) for x, r in zip(a_areas, k))
        same_size = (not kbox.empty()) and kbox.width() == abox.width() and kbox.height() == abox.height()
        cands.append((bound, c.name, k, same_size))
    cands.sort(key=lambda t: (t[0], t[1]))
    print("kitcells %d" % len(cands))
    print("samesize %d" % sum(1 for t in cands if t[3]))
    print("samesize_samearea %d" % sum(1 for t in cands if t[3] and t[0] == 0))
    best = None
    exact = 0
    for bound, name, k, same_size in cands:
        # Stop when no later cell can be nearer; keep going through every
        # zero-bound cell so that every equal one is named.
        if best is not None and bound >= best[0] and bound > 0:
            break
        if bbox_of(k).empty():
            continue
        exact += 1
        for oname, t in ORIENTS.items():
            x = xor_area(a, placed(k, t, abox))
            print("xor %s %s %.6f" % (name, oname, x * dbu * dbu))
            if x == 0:
                print("equal %s %s" % (name, oname))
            if best is None or x < best[0]:
                best = (x, name, oname)
    print("exact %d" % exact)
    if best is None:
        print("nearest none none 0")
    else:
        print("nearest %s %s %.6f" % (best[1], best[2], best[0] * dbu * dbu))
    print("ours_area_um2 %.6f" % (sum(a_areas) * dbu * dbu))
    return 0


def copy(kit_gds, kit_cell, out_gds, new_name, orient, dx, dy, drop=None):
    """A kit cell, flattened, transformed and renamed, as the only cell of
    out_gds: the damage copies that the gate must find equal."""
    kit = db.Layout()
    kit.read(kit_gds)
    if not kit.has_cell(kit_cell):
        print("error no cell %s in %s" % (kit_cell, kit_gds))
        return 2
    src = kit.cell(kit_cell)
    out = db.Layout()
    out.dbu = kit.dbu
    dst = out.create_cell(new_name)
    t = db.Trans(int(round(float(dx) / kit.dbu)), int(round(float(dy) / kit.dbu))) * ORIENTS[orient]
    for li in kit.layer_indexes():
        info = kit.get_info(li)
        if drop is not None and "%d/%d" % (info.layer, info.datatype) == drop:
            continue
        oli = out.layer(info)
        for it in src.begin_shapes_rec(li).each():
            dst.shapes(oli).insert(it.shape(), db.ICplxTrans(t) * it.trans())
    out.write(out_gds)
    print("copied %s %s %s" % (kit_cell, orient, new_name))
    return 0


if __name__ == "__main__":
    args = sys.argv[1:]
    if args[:1] == ["compare"] and len(args) == 5:
        sys.exit(compare(*args[1:]))
    if args[:1] == ["copy"] and len(args) in (8, 9):
        sys.exit(copy(*args[1:]))
    print("error usage: compare OURS.gds CELL KIT.gds PREFIX | copy KIT.gds KITCELL OUT.gds NEWNAME ORIENT DX DY [DROP]")
    sys.exit(2)
