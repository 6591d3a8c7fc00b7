"""Ring check

Proves on written GDS files what LVS cannot see about the guard rings:

- every arm's devices (diffusion under gate poly) lie in the hole of one closed
  substrate ring, a loop of p+ Activ with pSD outside nBuLay and NWell, whose
  diffusion is on the net of the top cell's VSS label and carries contacts to
  Metal1 all round;
- every isolated well (an nBuLay box) lies inside an n-well ring: a closed
  NWell loop around the box that overlaps it all round, with every device on
  the box inside the loop's hole;
- every n-well ring carries a closed contact ring: a closed Metal1 loop over a
  closed n+ Activ loop inside the NWell loop, with contacts all round, and the
  Metal1 loop is on the net of one end of an rppd whose other end is on VDD
  (on the ring cell itself, on the net of its NW label).

The well itself is in neither netlist, so LVS passes a ring that is not
tapped. "All round" means that no two neighbouring contacts lie further
apart along the loop than GAP_PITCHES least contact pitches (Cnt_a + Cnt_b),
centre to centre.

Run it as `python -m ditlay.ringcheck GDS [GDS ...]` or call check_files(). The
rule of a top cell follows from its name: arm_*, switch_cell_*,
substrate_ring_*, nwell_ring_*, pair_*, ladder_* and attenuator_*. A pair's
gates and the resistor bodies of a ladder or an attenuator must lie inside a
closed substrate ring on VSS. A cell
of any other name is a fault, and so is a missing or unreadable file.
"""

import math
import statistics
import sys
from dataclasses import dataclass, field

import klayout.db as db

from . import checks
from .tech import KitError, kit

# Greatest contact gap along an n-well ring, in least contact pitches
GAP_PITCHES = 3

# Conductors from diffusion up to Metal4, bottom up, with the layer each connects to below
STACK = (("Metal1", "Cont"), ("Via1", "Metal1"), ("Metal2", "Via1"), ("Via2", "Metal2"),
         ("Metal3", "Via2"), ("Via3", "Metal3"), ("Metal4", "Via3"))
METALS = ("Metal1", "Metal2", "Metal3", "Metal4")

# Roles of top cells by the start of their name
ROLES = (("arm_", "arm"), ("switch_cell_", "switch cell"),
         ("substrate_ring_", "substrate ring cell"), ("nwell_ring_", "n-well ring cell"),
         ("pair_", "pair"), ("ladder_", "ladder"), ("attenuator_", "attenuator"))


class RingCheckError(RuntimeError):
    """An input that the ring check cannot read."""


@dataclass
class Finding:
    """One line of the report: what was checked, where, and its faults."""

    subject: str
    cell: str
    text: str
    faults: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    @property
    def passed(self):
        return not self.faults

    def line(self):
        verdict = "pass" if self.passed else "FAIL: " + "; ".join(self.faults)
        return f"{self.subject} {self.cell}: {verdict}: {self.text}"


def gap_limit():
    """Greatest allowed contact gap along an n-well ring, in um."""
    rules = kit()
    return GAP_PITCHES * float(rules.rule("Cnt_a") + rules.rule("Cnt_b"))


# Reading


def read_layout(path):
    """The layout of a GDS file; a missing or unreadable file raises RingCheckError."""
    try:
        layout, _ = checks.read_gds(path)
    except checks.CheckError as error:
        raise RingCheckError(str(error)) from error
    return layout


def role_of(name):
    """The rule a top cell is checked by, from its name; None when no rule fits."""
    for prefix, role in ROLES:
        if name.startswith(prefix):
            return role
    return None


class CellShapes:
    """Flat layers, port labels and nets of one top cell, in dbu."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.dbu = layout.dbu
        self.kit = kit()
        self._regions = {}

        # Derived layers
        activ, psd, poly = self.region("Activ"), self.region("pSD"), self.region("GatPoly")
        buried, nwell = self.region("nBuLay"), self.region("NWell")
        self.gates = (activ & poly).merged()
        self.ptap = ((activ & psd) - buried - nwell).merged()
        self.nplus = (activ - psd).merged()
        self.resistor_bodies = self.region("PolyRes")
        self.conductors = {
            "ndiff": (activ - psd) - poly,
            "pdiff": (activ & psd) - poly,
            "poly": poly - self.resistor_bodies,
        }
        for name in ("Cont",) + tuple(upper for upper, _ in STACK):
            self.conductors[name] = self.region(name)

        # Nets over every conductor
        self.netlist = db.LayoutToNetlist(cell.name, layout.dbu)
        for name, region in self.conductors.items():
            self.netlist.register(region, name)
            self.netlist.connect(region)
        for lower in ("ndiff", "pdiff", "poly"):
            self.netlist.connect(self.conductors["Cont"], self.conductors[lower])
        for upper, lower in STACK:
            self.netlist.connect(self.conductors[upper], self.conductors[lower])
        self.netlist.extract_netlist()
        self.labels = self._labels()

    def region(self, name):
        """Merged shapes of one kit layer in the cell and all below it."""
        if name not in self._regions:
            layer, datatype = self.kit.layer(name)
            index = self.layout.find_layer(layer, datatype)
            region = db.Region() if index is None else db.Region(self.cell.begin_shapes_rec(index))
            self._regions[name] = region.merged()
        return self._regions[name]

    def _labels(self):
        """Nets of the top cell's port labels by text; a label off its metal gives no net."""
        labels = {}
        for metal in METALS:
            layer, datatype = self.kit.layer(metal + ".pin")
            index = self.layout.find_layer(layer, datatype)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if not shape.is_text():
                    continue
                point = shape.text_trans.disp
                net = self.netlist.probe_net(self.conductors[metal], db.Point(point.x, point.y))
                if net is not None:
                    labels.setdefault(shape.text_string, set()).add(net.cluster_id)
        return labels

    def net_of(self, conductor, polygon):
        """Net id of a conductor polygon, or None."""
        net = self.netlist.probe_net(self.conductors[conductor], inside_point(polygon))
        return None if net is None else net.cluster_id

    def um(self, box):
        return f"({box.left * self.dbu:g}, {box.bottom * self.dbu:g})-({box.right * self.dbu:g}, {box.top * self.dbu:g})"


# Geometry


def inside_point(polygon):
    """A point inside a polygon: the mean of the corners of its first convex piece."""
    points = list(polygon.decompose_trapezoids()[0].each_point())
    x = round(sum(point.x for point in points) / len(points))
    y = round(sum(point.y for point in points) / len(points))
    return db.Point(x, y)


def holes(polygon):
    """The holes of a polygon, each as a Region."""
    return [db.Region(db.Polygon(list(polygon.each_point_hole(index)))) for index in range(polygon.holes())]


def hull(polygon):
    """A polygon with its holes filled, as a Region."""
    return db.Region(db.Polygon(list(polygon.each_point_hull())))


def loops_around(region, hole):
    """Polygons of a region that form a closed loop around a hole region.

    Such a loop holds the whole hole within its outer edge, and its own hole
    overlaps the hole, so that it may reach into the hole but not across it.
    """
    found = []
    for polygon in region.each():
        if not (hole - hull(polygon)).is_empty():
            continue
        if any(not (inner & hole).is_empty() for inner in holes(polygon)):
            found.append(polygon)
    return found


def contact_gaps(centres, hole):
    """Gaps in dbu between neighbouring contact centres along a loop around a hole region.

    Each centre is placed on a path that runs around the hole at the median
    distance of the centres from the hole's edge, and the gaps are measured
    along that path, the last one from the final contact back to the first.
    """
    if not centres:
        return []
    edge = list(hole.edges().each())
    offset = statistics.median(min(_distance_to_edge(centre, item) for item in edge) for centre in centres)
    path = list(hole.sized(round(offset)).each())
    if len(path) != 1:
        raise RingCheckError(f"the contact path around a hole splits into {len(path)} pieces")
    corners = list(path[0].each_point_hull())
    segments, lengths = [], [0.0]
    for index, start in enumerate(corners):
        end = corners[(index + 1) % len(corners)]
        segments.append((start, end))
        lengths.append(lengths[-1] + math.hypot(end.x - start.x, end.y - start.y))
    perimeter = lengths[-1]

    positions = []
    for centre in centres:
        best = None
        for index, (start, end) in enumerate(segments):
            distance, along = _project(centre, start, end)
            if best is None or distance < best[0]:
                best = (distance, lengths[index] + along)
        positions.append(best[1] % perimeter)
    positions.sort()
    gaps = [later - earlier for earlier, later in zip(positions, positions[1:])]
    gaps.append(perimeter - positions[-1] + positions[0])
    return gaps


def _project(point, start, end):
    """Distance from a point to a segment, and how far along the segment its foot lies."""
    dx, dy = end.x - start.x, end.y - start.y
    length = math.hypot(dx, dy)
    if length == 0:
        return math.hypot(point.x - start.x, point.y - start.y), 0.0
    along = max(0.0, min(length, ((point.x - start.x) * dx + (point.y - start.y) * dy) / length))
    foot_x, foot_y = start.x + dx * along / length, start.y + dy * along / length
    return math.hypot(point.x - foot_x, point.y - foot_y), along


def _distance_to_edge(point, edge):
    return _project(point, edge.p1, edge.p2)[0]


# Rules


def check_substrate_ring(shapes, subject, devices, noun="gates"):
    """A closed substrate ring whose hole holds every device, on the net of the VSS label."""
    finding = Finding(subject, shapes.cell.name, "")
    vss = shapes.labels.get("VSS")
    closed = [(polygon, inner) for polygon in shapes.ptap.each() for inner in holes(polygon)]
    holding = [(polygon, inner) for polygon, inner in closed if (devices - inner).is_empty()]
    gates = devices.count()
    finding.figures["gates"] = gates
    if not closed:
        finding.text = f"{gates} {noun}"
        finding.faults.append("no closed substrate ring (p+ Activ with pSD outside nBuLay and NWell)")
        return finding
    if not holding:
        finding.text = f"{gates} {noun}, {len(closed)} closed p+ loops"
        finding.faults.append(f"no closed substrate ring holds all {gates} {noun}")
        return finding
    if not vss:
        finding.text = f"{gates} {noun} inside substrate ring {shapes.um(holding[0][0].bbox())}"
        finding.faults.append("no VSS label on metal in the top cell")
        return finding
    for polygon, inner in holding:
        if shapes.net_of("pdiff", polygon) in vss:
            finding.text = f"{gates} {noun} inside substrate ring {shapes.um(polygon.bbox())} on VSS"
            _contacts_all_round(shapes, finding, db.Region(polygon) & shapes.region("Metal1"), inner, "p+")
            return finding
    finding.text = f"{gates} {noun} inside substrate ring {shapes.um(holding[0][0].bbox())}"
    finding.faults.append("the substrate ring is not on the net of VSS")
    return finding


def check_nwell_rings(shapes, subject, bias):
    """One finding for each nBuLay box: closed n-well ring, closed contact ring, tapped to its bias.

    bias is 'rppd' (the contact ring is on one end of an rppd whose other end
    is on VDD) or the text of a port label that the contact ring must carry.
    """
    findings = []
    boxes = list(shapes.region("nBuLay").each())
    if not boxes:
        findings.append(Finding(subject, shapes.cell.name, "no isolated well", ["no nBuLay box in the cell"]))
        return findings
    for box in boxes:
        findings.append(_check_well(shapes, subject, box, bias))
    return findings


def _check_well(shapes, subject, box, bias):
    finding = Finding(subject, shapes.cell.name, f"nBuLay box {shapes.um(box.bbox())}")
    buried = db.Region(box)
    gates = shapes.gates.interacting(buried)
    finding.figures["gates"] = gates.count()

    # NWell loop around the box, overlapping it all round
    ring = None
    for polygon in shapes.region("NWell").each():
        for inner in holes(polygon):
            if (buried - hull(polygon)).is_empty() and (inner.sized(1) - buried).is_empty():
                ring, hole = polygon, inner
                break
        if ring is not None:
            break
    if ring is None:
        finding.faults.append("the nBuLay box is not closed by an NWell loop that overlaps it all round")
        return finding
    finding.text = f"ring {shapes.um(ring.bbox())}, {finding.figures['gates']} gates"
    if not (gates - hole).is_empty():
        finding.faults.append("gates on the nBuLay box lie outside the ring's hole")

    # Closed n+ loop inside the NWell loop, closed Metal1 loop over it
    ring_region = db.Region(ring)
    actives = [polygon for polygon in loops_around(shapes.nplus, hole)
               if (db.Region(polygon) - ring_region).is_empty()]
    metals = [polygon for polygon in loops_around(shapes.region("Metal1"), hole)
              if not (db.Region(polygon) & db.Region(actives)).is_empty()]
    if not actives:
        finding.faults.append("no closed n+ Activ loop inside the NWell ring")
        return finding
    if not metals:
        finding.faults.append("no closed Metal1 loop over the n+ loop")
        return finding

    # Contacts on both loops, all round
    if not _contacts_all_round(shapes, finding, db.Region(actives) & db.Region(metals), hole, "n+"):
        return finding

    # Bias of the Metal1 loop
    nets = {shapes.net_of("Metal1", polygon) for polygon in metals} - {None}
    if bias == "rppd":
        finding.faults.extend(_rppd_to_vdd_faults(shapes, nets))
        if not finding.faults:
            finding.text += ", tapped through an rppd to VDD"
    else:
        if not nets & shapes.labels.get(bias, set()):
            finding.faults.append(f"the contact ring is not on the net of the {bias} label")
        else:
            finding.text += f", on {bias}"
    return finding


def _contacts_all_round(shapes, finding, band, hole, diffusion):
    """Hold the contacts in a ring's band to the gap rule; False when the band has no contact."""
    contacts = shapes.region("Cont").inside(band)
    centres = [polygon.bbox().center() for polygon in contacts.each()]
    gaps = contact_gaps(centres, hole)
    limit = gap_limit()
    greatest = max(gaps) * shapes.dbu if gaps else math.inf
    finding.figures["contacts"] = len(centres)
    finding.figures["greatest_gap_um"] = greatest
    finding.text += f", {len(centres)} contacts, greatest gap {greatest:.3f} um (limit {limit:.3f} um)"
    if not centres:
        finding.faults.append(f"no contact joins the Metal1 loop to the {diffusion} loop")
        return False
    if greatest > limit + 1e-9:
        finding.faults.append(f"contact gap {greatest:.3f} um over {limit:.3f} um")
    return True


def _rppd_to_vdd_faults(shapes, ring_nets):
    """Faults unless one rppd joins a ring net to the net of the VDD label."""
    vdd = shapes.labels.get("VDD")
    if not vdd:
        return ["no VDD label on metal in the top cell"]
    if ring_nets & vdd:
        return ["the contact ring is on VDD itself, not through an rppd"]
    for body in shapes.resistor_bodies.each():
        heads = shapes.conductors["poly"].interacting(db.Region(body).sized(1))
        nets = {shapes.net_of("poly", head) for head in heads.each()}
        if len(nets) == 2 and nets & ring_nets and nets & vdd:
            return []
    return ["no rppd joins the contact ring to VDD"]


# Files


def check_cell(layout, cell):
    """Findings of one top cell by the rule of its name."""
    role = role_of(cell.name)
    if role is None:
        return [Finding("cell", cell.name, "no ring rule for this name", ["not an arm, switch cell, ring cell, pair, ladder or attenuator"])]
    shapes = CellShapes(layout, cell)
    if role == "arm":
        findings = [check_substrate_ring(shapes, "arm", shapes.gates)]
        if shapes.gates.is_empty():
            findings[0].faults.append("no device in the arm")
        return findings + check_nwell_rings(shapes, "n-well ring", "rppd")
    if role == "switch cell":
        findings = check_nwell_rings(shapes, "n-well ring", "rppd")
        outside = shapes.gates - shapes.region("nBuLay")
        if shapes.gates.is_empty():
            findings[0].faults.append("no device in the switch cell")
        if not outside.is_empty():
            findings[0].faults.append(f"{outside.count()} gates lie outside every isolated well")
        return findings
    if role == "substrate ring cell":
        return [check_substrate_ring(shapes, "substrate ring", shapes.gates)]
    if role == "pair":
        finding = check_substrate_ring(shapes, "pair", shapes.gates)
        if shapes.gates.is_empty():
            finding.faults.append("no device in the pair")
        return [finding]
    if role in ("ladder", "attenuator"):
        finding = check_substrate_ring(shapes, role, shapes.resistor_bodies, "resistor bodies")
        if shapes.resistor_bodies.is_empty():
            finding.faults.append(f"no resistor in the {role}")
        return [finding]
    return check_nwell_rings(shapes, "n-well ring", "NW")


def check_file(path):
    """Findings of every top cell of one GDS file; raises RingCheckError on an unreadable file."""
    layout = read_layout(path)
    findings = []
    for cell in layout.top_cells():
        findings.extend(check_cell(layout, cell))
    return findings


def check_files(paths, out=print):
    """Check every file, print one line a finding and a verdict; True when all passed."""
    if not paths:
        out("ring check: FAIL: no GDS file given")
        return False
    findings, errors = checks.findings_of_files(paths, check_file, (RingCheckError, KitError), out)
    failed = [finding for finding in findings if not finding.passed]
    arms = sum(finding.subject == "arm" for finding in findings)
    rings = len(findings) - arms
    summary = f"{_count(len(paths), 'file')}, {_count(arms, 'arm')} and {_count(rings, 'ring')} checked"
    if failed or errors:
        out(f"ring check: FAIL: {summary}, {len(failed)} failed, {len(errors)} not read")
        return False
    if not findings:
        out(f"ring check: FAIL: {summary}, nothing found to check")
        return False
    out(f"ring check: PASS: {summary}")
    return True


def _count(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0].startswith("-"):
        print("usage: python -m ditlay.ringcheck GDS [GDS ...]", file=sys.stderr)
        return 2
    return 0 if check_files(argv) else 1


if __name__ == "__main__":
    sys.exit(main())
