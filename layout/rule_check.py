#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# rule_check.py: latch-up tie distance and wide-metal spacing
# ----------------------------------------------------------------------------
"""Measures two of the kit's rules on a GDS file with the klayout module.

Both follow the derivations of the kit's KLayout deck (LU.b, M1.e/f, Mn.e/f,
TM2.bR); notes/bench-methods.md describes the script's use.
"""
import argparse
import math
import os
import sys

try:
    import klayout.db as db
except ImportError:
    # the kit's own Python carries the module where the system one does not
    other = os.environ.get("PYTHON_EXE")
    if other and os.path.realpath(other) != os.path.realpath(sys.executable):
        os.execv(other, [other] + sys.argv)
    sys.exit("rule_check: the klayout module is missing (pip install klayout, or set PYTHON_EXE)")

# ---- Layers (layer, datatype) of the kit -----------------------------------
ACTIV      = (1, 0)
PSD        = (14, 0)
NSD_BLOCK  = (7, 21)
NWELL      = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal2": (134, 0),
}

# ---- Rules (um) ------------------------------------------------------------
LU_B_MAX = 20.0
#              layer        wider than  run above  space
WIDE_RULES = [("Metal1",     0.30,       1.0,      0.22),
              ("Metal1",    10.0,       10.0,      0.60)]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_RULES += [(name, 0.39, 1.0, 0.24), (name, 10.0, 10.0, 0.60)]
WIDE_RULES += [("TopMetal2", 5.0, 50.0, 5.0)]

DISC_POINTS = 64


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(cell.begin_shapes_rec(index))
    found.merge()
    return found


def disc(radius):
    """Polygon around the origin whose edges lie outside a circle of radius."""
    outer = radius / math.cos(math.pi / DISC_POINTS)
    points = [db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / DISC_POINTS)),
                       round(outer * math.sin(2 * math.pi * (k + 0.5) / DISC_POINTS)))
              for k in range(DISC_POINTS)]
    return db.Polygon(points)


def lub_max(layout, cell):
    """Largest distance (um) from N+ Activ outside NWell to a P+ tie outside NWell."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    outside = db.Region(cell.bbox().enlarged(10, 10)) - region(layout, cell, NWELL) \
        - region(layout, cell, PWELL_BLOCK)
    n_active = (activ - (psd + region(layout, cell, NSD_BLOCK))) & outside
    ties = (activ & psd) & outside
    if n_active.is_empty():
        raise ValueError("no N+ Activ outside NWell: nothing to measure")
    if ties.is_empty():
        raise ValueError("N+ Activ outside NWell but no substrate tie at all")

    # bisection on the radius that covers every N+ part, to 1 dbu
    low, high = 0, int(cell.bbox().perimeter()) + 1
    while high - low > 1:
        mid = (low + high) // 2
        if (n_active - ties.minkowski_sum(disc(mid))).is_empty():
            high = mid
        else:
            low = mid
    return high * layout.dbu


def wide_space_violations(layout, cell):
    """Gaps beside a wide line, over a run above the rule's, narrower than its space."""
    dbu = layout.dbu
    count = 0
    for name in METALS:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        markers = db.Region()
        for layer, width, run, space in WIDE_RULES:
            if layer != name:
                continue
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)
            if wide.is_empty():
                continue
            # unshielded: with shielding the line's own edge hides the wide part's
            # edge behind it, and two wide lines would never be measured
            pairs = metal.separation_check(wide, round(space / dbu), False, db.Region.Euclidian,
                                           None, round(run / dbu) + 1, None, False)
            markers += pairs.polygons(1)
        markers.merge()
        count += markers.count()
    return count


def subcircuit_ports(path, name):
    """Ports of .subckt name in a SPICE file, continuation lines joined."""
    text = open(path).read().replace("\n+", " ")
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return [w for w in words[2:] if "=" not in w]
    return None


def labels(layout, cell):
    found = set()
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            found.add(shape.text_string)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure (default: the only top cell)")
    parser.add_argument("--netlist", help="netlist extracted from this GDS, to match its cell and ports")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"rule_check: {args.gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"rule_check: {args.gds}: unreadable ({error})")
    if args.cell:
        cell = layout.cell(args.cell)
        if cell is None:
            sys.exit(f"rule_check: no cell {args.cell} in {args.gds}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            sys.exit(f"rule_check: {len(tops)} top cells in {args.gds}; name one with --cell")
        cell = tops[0]

    if args.netlist:
        if not os.path.isfile(args.netlist):
            sys.exit(f"rule_check: {args.netlist}: no such file")
        ports = subcircuit_ports(args.netlist, cell.name)
        if ports is None:
            sys.exit(f"rule_check: no subcircuit {cell.name} in {args.netlist}")
        missing = sorted(set(ports) - labels(layout, cell))
        if missing:
            sys.exit(f"rule_check: ports of {cell.name} with no label in {args.gds}: {' '.join(missing)}")

    try:
        distance = lub_max(layout, cell)
    except ValueError as error:
        sys.exit(f"rule_check: {error}")
    print(f"lub_max_um = {distance:.3f}")
    print(f"wide_space_violations = {wide_space_violations(layout, cell)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
