"""Wide-line space check

The kit's rules M1.e, M1.f, Mn.e and Mn.f ask for a larger space beside a
wide metal line where it runs beside another line for some length. The kit's
KLayout deck measures each rule as the separation between a metal layer and
that layer's own wide part, with KLayout's shielding on. Each wide line is then
also in the metal layer, and its edge there shields the line beside it, so the
deck passes two wide lines that stand too close. The drc of `signoff` runs
that deck, and this check stands in for it.

It reads each rule from the kit's rule table and measures it as the table
states it. Two facing edges of one metal layer fail where they lie closer
than the space, face each other over more than the run, and one of them lies
on a part of its line wider than the width, also over more than the run. A
line counts as wider than the width where it survives shrinking by half the
width and growing back, as in the kit's deck.

Run it as `python -m ditlay.wide_space GDS [GDS ...]` or call check_files().
A missing or unreadable file, or a rule missing from the kit, is a fault.
"""

import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import checks
from .tech import DBU, KitError, kit

# Metal layers with the rule names of their kit rule table entries
RULES = (
    ("Metal1", "M1.e", "M1_e"), ("Metal1", "M1.f", "M1_f"),
    ("Metal2", "M2.e", "Mn_e"), ("Metal2", "M2.f", "Mn_f"),
    ("Metal3", "M3.e", "Mn_e"), ("Metal3", "M3.f", "Mn_f"),
    ("Metal4", "M4.e", "Mn_e"), ("Metal4", "M4.f", "Mn_f"),
    ("Metal5", "M5.e", "Mn_e"), ("Metal5", "M5.f", "Mn_f"),
)


class WideSpaceError(RuntimeError):
    """An input that the check cannot read."""


@dataclass(frozen=True)
class Rule:
    """One wide-line space rule, in dbu."""

    layer: str
    name: str
    space: int
    width: int
    run: int

    def text(self, dbu):
        return (f"{self.name}: space under {self.space * dbu:g} um beside a {self.layer} line wider than "
                f"{self.width * dbu:g} um, over a run of more than {self.run * dbu:g} um")


@dataclass
class Finding:
    """One checked cell and its faults."""

    cell: str
    faults: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.faults

    def line(self):
        verdict = "pass" if self.passed else "FAIL: " + "; ".join(self.faults)
        return f"wide-line space {self.cell}: {verdict}"


# Rules


def rules(dbu=DBU):
    """Every rule of RULES, in dbu, from the kit's rule table."""
    table = kit()
    found = []
    for layer, name, key in RULES:
        try:
            values = [table.rule(key), table.rule(key + "_w"), table.rule(key + "_cr")]
        except KeyError as error:
            raise WideSpaceError(f"the kit's rule table has no {error.args[0]} for rule {name}") from None
        space, width, run = (round(float(value) / dbu) for value in values)
        if width % 2:
            # The wide part is found by shrinking half the width, which must be a whole dbu
            raise WideSpaceError(f"rule {name}: width {width} dbu is odd, so half of it is off the grid")
        found.append(Rule(layer, name, space, width, run))
    return found


# Measuring


def violations(metal, rule):
    """Edge pairs of a metal region that break one rule."""
    merged = metal.merged()
    wide = merged.sized(-rule.width // 2).sized(rule.width // 2)
    if wide.is_empty():
        return []
    boundary = wide.edges()

    # Facing edges closer than the space over more than the run
    pairs = merged.space_check(rule.space, False, db.Metrics.Euclidian, None, rule.run + 1, None)

    # Kept where one edge is wide line over more than the run
    found = []
    for pair in pairs.each():
        if any((db.Edges([edge]) & boundary).length() > rule.run for edge in (pair.first, pair.second)):
            found.append(pair)
    return found


def describe(pair, rule, dbu):
    """One fault as text, with its space and the centre of the pair's box."""
    box = pair.bbox()
    centre = box.center()
    return (f"{rule.text(dbu)}: {pair.distance() * dbu:.3f} um at "
            f"({centre.x * dbu:g}, {centre.y * dbu:g})")


def check_cell(layout, cell, checked_rules):
    """The finding of one cell over every rule."""
    finding = Finding(cell.name)
    table = kit()
    for rule in checked_rules:
        index = layout.find_layer(*table.layer(rule.layer))
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index))
        for pair in violations(metal, rule):
            finding.faults.append(describe(pair, rule, layout.dbu))
    return finding


def check_file(path):
    """Findings of every top cell of one GDS file; raises WideSpaceError on an unreadable file."""
    try:
        layout, _ = checks.read_gds(path)
    except checks.CheckError as error:
        raise WideSpaceError(str(error)) from error
    checked_rules = rules(layout.dbu)
    return [check_cell(layout, cell, checked_rules) for cell in layout.top_cells()]


def check_files(paths, out=print):
    """Check every file, print one line a cell and a verdict; True when all passed."""
    if not paths:
        out("wide-line space check: FAIL: no GDS file given")
        return False
    findings, errors = checks.findings_of_files(paths, check_file, (WideSpaceError, KitError), out)
    failed = [finding for finding in findings if not finding.passed]
    summary = f"{len(findings)} cells of {len(paths)} files checked"
    if failed or errors:
        out(f"wide-line space check: FAIL: {summary}, {len(failed)} failed, {len(errors)} not read")
        return False
    out(f"wide-line space check: PASS: {summary}")
    return True


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0].startswith("-"):
        print("usage: python -m ditlay.wide_space GDS [GDS ...]", file=sys.stderr)
        return 2
    return 0 if check_files(argv) else 1


if __name__ == "__main__":
    sys.exit(main())
