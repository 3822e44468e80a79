#!/usr/bin/env python3
#-----------------------------------------------------------------------
# spacing.py            diffusion spacing between storage copies
#-----------------------------------------------------------------------

import argparse
import itertools
import math
import os
import sys

import klayout.db as db

# GDS layers of IHP SG13G2, from sg13g2.lyp
ACTIV   = (1, 0)
GATPOLY = (5, 0)
CONT    = (6, 0)
METAL1  = (8, 0)
PSD     = (14, 0)
METAL2  = (10, 0)
VIA1    = (19, 0)
VIA2    = (29, 0)
METAL3  = (30, 0)

# Label layer of each metal, as the LVS deck reads them
LABELS = {
    "metal1": (8, 25),
    "metal2": (10, 25),
    "metal3": (30, 25),
}

GDS_HEADER = b"\x00\x06\x00\x02"


class Failure(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Failure(message)


#-----------------------------------------------------------------------
# Layout and nets
#-----------------------------------------------------------------------

def read_cell(path, name):
    if not os.path.isfile(path):
        raise Failure(f"no GDS file {path}")
    try:
        with open(path, "rb") as handle:
            header = handle.read(4)
    except OSError as error:
        raise Failure(f"cannot read {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise Failure(f"{path} is not a GDS file")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        reason = (str(error).splitlines() or ["unknown error"])[0]
        reason = reason.partition(", in file:")[0].removesuffix(" in Layout.read")
        raise Failure(f"cannot read {path}: {reason}")

    cell = layout.cell(name)
    if cell is None:
        raise Failure(f"no cell {name} in {path}")

    # Nets and labels of instanced cells are taken flat
    cell.flatten(True)
    return layout, cell


class Extraction:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

        activ   = self.layer(ACTIV, "activ")
        gatpoly = self.layer(GATPOLY, "gatpoly")
        psd     = self.layer(PSD, "psd")
        cont    = self.layer(CONT, "cont")
        via1    = self.layer(VIA1, "via1")
        via2    = self.layer(VIA2, "via2")
        self.metals = {
            "metal1": self.layer(METAL1, "metal1"),
            "metal2": self.layer(METAL2, "metal2"),
            "metal3": self.layer(METAL3, "metal3"),
        }

        # Source and drain, split by implant as in the deck
        diffusion = activ - gatpoly
        self.ndiff = diffusion - psd
        self.pdiff = diffusion & psd
        self.l2n.register(self.ndiff, "ndiff")
        self.l2n.register(self.pdiff, "pdiff")

        metal1 = self.metals["metal1"]
        metal2 = self.metals["metal2"]
        metal3 = self.metals["metal3"]
        for layer in (self.ndiff, self.pdiff, gatpoly, cont, metal1, via1, metal2, via2, metal3):
            self.l2n.connect(layer)
        for lower, upper in ((self.ndiff, cont), (self.pdiff, cont), (gatpoly, cont),
                             (cont, metal1), (metal1, via1), (via1, metal2),
                             (metal2, via2), (via2, metal3)):
            self.l2n.connect(lower, upper)

        self.l2n.extract_netlist()

    def layer(self, source, name):
        return self.l2n.make_layer(self.layout.layer(*source), name)

    # Labels of a name, each with the net under it
    def nets_labelled(self, name):
        found = []
        for metal, source in LABELS.items():
            index = self.layout.find_layer(*source)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each(db.Shapes.STexts):
                if shape.text_string != name:
                    continue
                position = shape.text.trans.disp
                point = db.Point(position.x, position.y)
                net = self.l2n.probe_net(self.metals[metal], point)
                if net is None:
                    raise Failure(f"label {name} at {point.to_dtype(self.layout.dbu)} "
                                  f"is on no {metal.capitalize()}")
                found.append(net)
        return found

    def node(self, name):
        nets = self.nets_labelled(name)
        if not nets:
            raise Failure(f"no label {name} in {self.cell.name}")
        clusters = {net.cluster_id for net in nets}
        if len(clusters) > 1:
            raise Failure(f"labels {name} are on {len(clusters)} separate nets")
        net = nets[0]

        region = (self.l2n.shapes_of_net(net, self.ndiff, True)
                  + self.l2n.shapes_of_net(net, self.pdiff, True))
        region.merge()
        if region.is_empty():
            raise Failure(f"net {name} has no source or drain diffusion")
        return net.cluster_id, region


#-----------------------------------------------------------------------
# Distance
#-----------------------------------------------------------------------

def point_to_segment(point, edge):
    px, py = point.x, point.y
    ax, ay = edge.p1.x, edge.p1.y
    bx, by = edge.p2.x, edge.p2.y
    dx, dy = bx - ax, by - ay
    length = dx * dx + dy * dy
    if length == 0:
        return math.hypot(px - ax, py - ay)
    along = max(0.0, min(1.0, ((px - ax) * dx + (py - ay) * dy) / length))
    return math.hypot(px - ax - along * dx, py - ay - along * dy)


# Least distance between two regions in database units. Edges that do
# not cross are nearest at an end point of one of them.
def least_distance(first, second):
    if not first.interacting(second).is_empty():
        return 0.0
    best = math.inf
    first_edges = list(first.edges().each())
    second_edges = list(second.edges().each())
    for one in first_edges:
        for other in second_edges:
            best = min(best,
                       point_to_segment(one.p1, other), point_to_segment(one.p2, other),
                       point_to_segment(other.p1, one), point_to_segment(other.p2, one))
    return best


#-----------------------------------------------------------------------
# Report
#-----------------------------------------------------------------------

def split_list(text):
    return [item.strip() for item in text.split(",") if item.strip()]


def copy_of(node, copies):
    for copy in copies:
        if node.endswith("_" + copy):
            return copy
    raise Failure(f"node {node} belongs to none of the copies {','.join(copies)}")


def rst(cell, gds, rows, least):
    first, second, distance = least
    lines = [
        "=" * (len(cell) + 24),
        f"{cell} storage node spacing",
        "=" * (len(cell) + 24),
        "",
        "1 Spacing",
        "=========",
        "",
        f"The storage nodes of {cell} were extracted from {gds}. The table below",
        "gives the least edge-to-edge distance between the source and drain",
        "diffusion of every pair of nodes that belong to different copies.",
        f"The nearest pair is {first} and {second}, at {distance} um.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for row in [("Node", "Node", "Distance (um)")] + rows:
        mark = "*"
        for field in row:
            lines.append(f"   {mark} - {field}")
            mark = " "
    return "\n".join(lines) + "\n"


def run(arguments):
    parser = Parser(prog="spacing.py")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--nodes")
    parser.add_argument("--copies", default="a,b,c")
    parser.add_argument("--out")
    options = parser.parse_args(arguments)

    copies = split_list(options.copies)
    if len(set(copies)) != len(copies):
        raise Failure(f"copies {options.copies} name a copy twice")
    if len(copies) < 2:
        raise Failure(f"at least two copies are needed, got {','.join(copies) or 'none'}")
    if options.nodes is None:
        nodes = [f"{kind}_{copy}" for copy in copies for kind in ("m", "s")]
    else:
        nodes = split_list(options.nodes)
    if len(set(nodes)) != len(nodes):
        raise Failure(f"nodes {options.nodes} name a node twice")
    node_copies = {node: copy_of(node, copies) for node in nodes}
    if len(set(node_copies.values())) < 2:
        raise Failure(f"nodes {','.join(nodes)} belong to fewer than two copies")

    layout, cell = read_cell(options.gds, options.cell)
    extraction = Extraction(layout, cell)
    regions = {}
    owners = {}
    for node in nodes:
        cluster, regions[node] = extraction.node(node)
        if cluster in owners:
            raise Failure(f"nodes {owners[cluster]} and {node} are one net")
        owners[cluster] = node

    pairs = []
    for first, second in itertools.combinations(nodes, 2):
        if node_copies[first] != node_copies[second]:
            pairs.append((least_distance(regions[first], regions[second]) * layout.dbu,
                          first, second))
    rows = [(first, second, f"{distance:.3f}") for distance, first, second in pairs]
    least = rows[pairs.index(min(pairs, key=lambda pair: pair[0]))]

    text = rst(options.cell, options.gds, rows, least)
    if options.out:
        try:
            with open(options.out, "w") as handle:
                handle.write(text)
        except OSError as error:
            raise Failure(f"cannot write {options.out}: {error.strerror}")

    for first, second, distance in rows:
        print(f"spacing: {first} {second} {distance}")
    print(f"spacing: least {least[0]} {least[1]} {least[2]}")


def main():
    try:
        run(sys.argv[1:])
    except Failure as failure:
        print(f"spacing: {failure}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
