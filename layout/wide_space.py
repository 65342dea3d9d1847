# Wide-line spacing of the drawn cells: the kit's rules M1.e, M1.f, Mn.e and Mn.f (Metal2 to
# Metal5), with the kit's own values from its DRC rule table.
#
# The kit's KLayout deck checks these rules as a separation between a metal and its own wide
# part, which shields itself where both lines are wide, so a space between two wide lines is
# never reported there. This check takes every space on the metal under the rule's value with
# a parallel run over the rule's length, and keeps those where a wide line is on one side.
#
#   wide_space.py GDS [GDS ...]     prints a line a rule and cell; exit 1 on any violation,
#                                   2 when the rule table or a layout can't be read
import json
import os
import sys

import klayout.db as db

TABLE = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
METALS = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0)}
# rule name, metal, the table's key for its space (with _w for the width, _cr for the run)
RULES = [("M1.e", "M1", "M1_e"), ("M1.f", "M1", "M1_f")] + [
    (f"{m}.{r}", m, f"Mn_{r}") for m in ("M2", "M3", "M4", "M5") for r in ("e", "f")]
SHOWN = 3


def rule_table():
    with open(os.path.join(os.environ["PDK_ROOT"], TABLE)) as f:
        return json.load(f)["drc_rules"]


def violations(metal, space, width, run):
    """Edge pairs closer than space over a parallel run of more than run, beside a line wider
    than width; all in database units."""
    wide_edges = metal.sized(-width // 2).sized(width // 2).edges()
    pairs = metal.space_check(space, False, db.Metrics.Projection, None, run + 1, None)
    found = [pair for pair in pairs.each()
             if not (db.Edges([pair.first]) & wide_edges).is_empty()
             or not (db.Edges([pair.second]) & wide_edges).is_empty()]
    return sorted(found, key=lambda pair: (pair.bbox().center().x, pair.bbox().center().y))


def main(paths):
    try:
        table = rule_table()
        rules = [(name, metal, table[key], table[key + "_w"], table[key + "_cr"]) for name, metal, key in RULES]
    except (KeyError, OSError, ValueError) as error:
        print(f"wide_space: the kit's rule table can't be read: {error!r}", file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            print(f"wide_space: {path} can't be read: {error}", file=sys.stderr)
            return 2
        if len(layout.top_cells()) != 1:
            print(f"wide_space: {path} has {len(layout.top_cells())} top cells, not one", file=sys.stderr)
            return 2
        top = layout.top_cell()
        um = round(1 / layout.dbu)
        for name, metal, space, width, run in rules:
            region = db.Region(top.begin_shapes_rec(layout.layer(*METALS[metal])))
            region.merge()
            found = violations(region, round(space * um), round(width * um), round(run * um))
            where = ", ".join(f"({p.bbox().center().x / um:g}, {p.bbox().center().y / um:g})" for p in found[:SHOWN])
            more = f" and {len(found) - SHOWN} more" if len(found) > SHOWN else ""
            verdict = "FAIL" if found else "pass"
            print(f"{verdict} {top.name}/{name}: {len(found)} spaces under {space} um beside a line wider than "
                  f"{width} um over a run of more than {run} um" + (f" at {where}{more}" if found else ""))
            failed |= bool(found)
    return 1 if failed else 0


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print("usage: wide_space.py GDS [GDS ...]", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1:]))
