#!/usr/bin/env python3
import os
import sys

USAGE = "usage: layout_check.py [--rows] GDS [CELL]"

LAYERS = {
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "nwell": (64, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
}

# conductors, bottom up
STACK = ["poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4"]

GDS_HEADER = b"\x00\x06\x00\x02"

RING_FOR = {"NMOS": "p+", "PMOS": "n+"}
IMPLANT_FOR = {"NMOS": "nsdm", "PMOS": "psdm"}


class CheckError(Exception):
    pass


def um(value, dbu):
    text = "%.3f" % (value * dbu)
    text = text.rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


# boolean results come out unmerged; min_coherence keeps corners that only touch from closing a ring
def merged(region):
    region = region.dup()
    region.min_coherence = True
    region.merge()
    return region


def read_layout(path):
    if not os.path.isfile(path):
        raise CheckError("%s: no such file" % path)
    with open(path, "rb") as handle:
        head = handle.read(len(GDS_HEADER))
    # klayout guesses the format from the content and could read a text file as some other one
    if head != GDS_HEADER:
        raise CheckError("%s: not a GDS file" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError("%s: cannot be read: %s" % (path, str(error).splitlines()[0]))
    return layout


def find_cell(layout, path, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise CheckError("%s: no cell named %s" % (path, name))
        return cell
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        listed = " ".join(tops) or "none"
        raise CheckError("%s: %d top cells (%s), name the one to check" % (path, len(tops), listed))
    return layout.top_cell()


def read_layers(layout, cell):
    layers = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        layers[name] = merged(db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)))
    return layers


def inner_point(polygon, dbu):
    # centre of a convex piece
    piece = polygon.decompose_convex()[0]
    points = list(piece.each_point())
    x = sum(point.x for point in points) / len(points)
    y = sum(point.y for point in points) / len(points)
    return db.DPoint(x * dbu, y * dbu)


def extract_nets(cell, dbu, layers, sd):
    extractor = db.LayoutToNetlist(cell.name, dbu)
    conductors = {name: layers[name].dup() for name in STACK}
    conductors["sd"] = sd.dup()
    for name, region in conductors.items():
        extractor.register(region, name)
        extractor.connect(region)
    for lower, upper in zip(STACK, STACK[1:]):
        extractor.connect(conductors[lower], conductors[upper])
    extractor.connect(conductors["sd"], conductors["licon"])
    extractor.extract_netlist()

    def probe(layer, polygon):
        point = inner_point(polygon, dbu)
        net = extractor.probe_net(conductors[layer], point)
        if net is None:
            raise RuntimeError("no %s net at %s" % (layer, point))
        return net.cluster_id

    return probe


class Row:
    def __init__(self, island, kind, dbu):
        self.island = island
        self.kind = kind
        self.dbu = dbu
        self.devices = []
        self.problems = []

    def where(self):
        box = self.island.bbox()
        count = len(self.devices)
        devices = "1 device" if count == 1 else "%d devices" % count
        return "%s row at (%s, %s) um, %s" % (
            self.kind or "mixed", um(box.left, self.dbu), um(box.bottom, self.dbu), devices)

    def ordered(self):
        xs = [device["centre"].x for device in self.devices]
        ys = [device["centre"].y for device in self.devices]
        if max(ys) - min(ys) > max(xs) - min(xs):
            return sorted(self.devices, key=lambda device: device["centre"].y), ("bottom", "top")
        return sorted(self.devices, key=lambda device: device["centre"].x), ("left", "right")

    def matched(self):
        active = [device for device in self.devices if not device["dummy"]]
        gates = {device["gate"] for device in active}
        # drains as pairs of nets, since source and drain swap
        channels = {frozenset(device["channel"]) for device in active}
        return len(gates) >= 2 or len(channels) >= 2


def find_rows(layers, gates, sd, probe, dbu):
    nwell = layers["nwell"]
    rows = []
    for island in layers["diff"].each():
        here = db.Region(island)
        island_gates = merged(gates & here)
        if island_gates.is_empty():
            continue
        island_sd = merged(sd & here)

        if (here - nwell).is_empty():
            kind = "PMOS"
        elif (here & nwell).is_empty():
            kind = "NMOS"
        else:
            kind = None
        row = Row(island, kind, dbu)
        if kind is None:
            row.problems.append("diffusion crosses the n-well edge")
        elif not (here - layers[IMPLANT_FOR[kind]]).is_empty():
            row.problems.append("diffusion is not all under %s" % IMPLANT_FOR[kind])

        for gate in island_gates.each():
            pieces = list(island_sd.interacting(db.Region(gate)).each())
            centre = gate.bbox().center()
            gate_net = probe("poly", gate)
            channel = [probe("sd", piece) for piece in pieces]
            if len(pieces) != 2:
                row.problems.append(
                    "gate at (%s, %s) um does not split its diffusion in two (source/drain pieces touching it: %d)"
                    % (um(centre.x, dbu), um(centre.y, dbu), len(pieces)))
            row.devices.append({
                "centre": centre,
                "gate": gate_net,
                "channel": channel,
                "dummy": len(pieces) == 2 and all(net == gate_net for net in channel),
            })
        rows.append(row)
    return rows


def ring_holes(ring):
    holes = []
    for polygon in merged(ring).each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            holes.append((hole.bbox(), db.Region(hole)))
    return holes


def enclosed(island, holes):
    box = island.bbox()
    here = db.Region(island)
    for hole_box, hole in holes:
        if hole_box.contains(box.p1) and hole_box.contains(box.p2) and (here - hole).is_empty():
            return True
    return False


def check_rows(rows, layers):
    tap = layers["tap"]
    nwell = layers["nwell"]
    holes = {
        "p+": ring_holes((tap & layers["psdm"]) - nwell),
        "n+": ring_holes(tap & layers["nsdm"] & nwell),
    }

    for row in rows:
        if row.kind is not None:
            ring = RING_FOR[row.kind]
            other = "n+" if ring == "p+" else "p+"
            if not enclosed(row.island, holes[ring]):
                message = "no closed %s guard ring around it" % ring
                if enclosed(row.island, holes[other]):
                    message += " (only a closed %s ring)" % other
                row.problems.append(message)

        if row.matched():
            ordered, ends = row.ordered()
            for device, end in ((ordered[0], ends[0]), (ordered[-1], ends[1])):
                if not device["dummy"]:
                    row.problems.append("matched row has no dummy at its %s end" % end)


def gate_patterns(rows):
    letters = {}
    patterns = []
    for row in rows:
        text = ""
        for device in row.ordered()[0]:
            if device["dummy"]:
                text += "d"
                continue
            if device["gate"] not in letters:
                letters[device["gate"]] = chr(ord("A") + len(letters)) if len(letters) < 26 else "?"
            text += letters[device["gate"]]
        patterns.append(text)
    return patterns


def check(path, name, list_rows):
    layout = read_layout(path)
    cell = find_cell(layout, path, name)
    dbu = layout.dbu
    layers = read_layers(layout, cell)

    gates = merged(layers["diff"] & layers["poly"])
    sd = merged(layers["diff"] - layers["poly"])
    probe = extract_nets(cell, dbu, layers, sd)
    rows = find_rows(layers, gates, sd, probe, dbu)
    if not rows:
        raise CheckError("%s: no transistor (poly over diffusion)" % cell.name)
    check_rows(rows, layers)

    # reading order
    rows.sort(key=lambda row: (-row.island.bbox().bottom, row.island.bbox().left))
    lines = []
    if list_rows:
        for row, pattern in zip(rows, gate_patterns(rows)):
            lines.append("layout check: %s: %s, %s, gates %s" % (
                cell.name, row.where(), "matched" if row.matched() else "not matched", pattern))
    problems = ["layout check: %s: %s: %s" % (cell.name, row.where(), problem)
                for row in rows for problem in row.problems]
    if problems:
        return lines + problems, 1
    matched = sum(1 for row in rows if row.matched())
    lines.append("layout check: %s: pass (%d rows, %d matched)" % (cell.name, len(rows), matched))
    return lines, 0


def main(arguments):
    list_rows = "--rows" in arguments
    arguments = [argument for argument in arguments if argument != "--rows"]
    if len(arguments) not in (1, 2) or any(argument.startswith("-") for argument in arguments):
        print("layout check: " + USAGE)
        return 2
    path = arguments[0]
    name = arguments[1] if len(arguments) == 2 else None
    try:
        lines, status = check(path, name, list_rows)
    except CheckError as error:
        print("layout check: %s" % error)
        return 2
    except Exception as error:
        print("layout check: internal error: %s: %s" % (type(error).__name__, error))
        return 2
    for line in lines:
        print(line)
    return status


if __name__ == "__main__":
    try:
        import klayout.db as db
    except ImportError as error:
        print("layout check: the klayout module cannot be loaded (%s); run it with $PYTHON_EXE" % error)
        sys.exit(2)
    sys.exit(main(sys.argv[1:]))
