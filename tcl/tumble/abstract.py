# ----------------------------------------------------------------------
# abstract.py           router abstract of a drawn cell
# ----------------------------------------------------------------------
"""Pin properties come from Magic's abstract, the shapes from the GDS.

    klayout -b -r abstract.py -rd gds=CELL.gds -rd magic=MAGIC.lef -rd lef=CELL.lef
"""

import sys

import klayout.db as db

# Kit layers (GDS layer, datatype)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL3 = (30, 0)

# Database unit of the GDS that Magic writes (um)
DBU = 0.001

# Routing layers of the abstract: least spacing, and the widest gap that
# OBS fills (um). The platform routes from Metal2 up, so a Metal1 gap
# serves only the Via1 pads on pins; a Metal2 or Metal3 gap narrower
# than a wire and its two spacings takes no route.
LAYERS = [
    ("Metal1", METAL1, 0.18, 1.20),
    ("Metal2", METAL2, 0.21, 0.62),
    ("Metal3", METAL3, 0.21, 0.62),
]

# Filled OBS stays this far from a signal pin (um), so that a Via1 pad
# overhanging the pin keeps its wide-metal spacing.
PIN_HALO = 0.40


class AbstractError(Exception):
    pass


# ----------------------------------------------------------------------
# Magic's abstract
# ----------------------------------------------------------------------

def read_magic(path):
    """Header lines, macro lines and pin properties of Magic's abstract."""
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle]
    except OSError as error:
        raise AbstractError(f"cannot read {path}: {error.strerror}")

    header, macro, pins = [], [], []
    name = None
    pin = None
    skip = False
    for line in lines:
        words = line.replace(";", " ").split()
        if not words or line.startswith("#"):
            continue
        keyword = words[0]
        if name is None:
            if keyword == "MACRO":
                name = words[1]
            elif keyword != "NOWIREEXTENSIONATPIN":
                header.append(line)
        elif keyword in ("PORT", "OBS"):
            skip = True
        elif keyword == "END" and skip and len(words) == 1:
            skip = False
        elif skip:
            continue
        elif keyword == "PIN":
            pin = {"name": words[1], "properties": []}
        elif keyword == "END" and pin is not None and words[1:] == [pin["name"]]:
            pins.append(pin)
            pin = None
        elif keyword == "END" and words[1:] == [name]:
            break
        elif pin is not None:
            pin["properties"].append(line)
        else:
            macro.append(line)

    if name is None:
        raise AbstractError(f"{path} holds no MACRO")
    if not pins:
        raise AbstractError(f"{path} holds no PIN of {name}")
    if not any(line.startswith("SIZE") for line in macro):
        raise AbstractError(f"{path} gives no SIZE for {name}")
    return name, header, macro, pins


# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------

def region(layout, cell, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell, pair):
    index = layout.find_layer(*pair)
    found = {}
    if index is None:
        return found
    for shape in cell.begin_shapes_rec(index).each():
        if shape.shape().is_text():
            text = shape.shape().text.transformed(shape.trans())
            found.setdefault(text.string, []).append(text.position())
    return found


def micron(value):
    return int(round(value / DBU))


def closed(area, gap):
    """Fill every gap narrower than gap."""
    half = micron(gap / 2.0)
    return area.sized(half).sized(-half)


def rectangles(area):
    """Fewest rectangles of the horizontal and vertical cuts, polygon by polygon."""
    boxes = []
    for polygon in area.merged().each():
        cuts = [polygon.decompose_convex(mode)
                for mode in (db.Polygon.PO_horizontal, db.Polygon.PO_vertical)]
        for piece in min(cuts, key=len):
            box = piece.bbox()
            if piece.area() != box.area():
                raise AbstractError(f"shape {piece} is not a rectangle")
            boxes.append(box)
    return sorted(boxes, key=lambda box: (box.bottom, box.left))


def abstract(gds, magic):
    name, header, macro, pins = read_magic(magic)

    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise AbstractError(f"cannot read {gds}: {error}")
    if abs(layout.dbu - DBU) > 1e-12:
        raise AbstractError(f"{gds} has a database unit of {layout.dbu} um, not {DBU}")
    cell = layout.cell(name)
    if cell is None:
        raise AbstractError(f"{gds} holds no cell {name}")

    metal = {layer: region(layout, cell, pair) for layer, pair, _, _ in LAYERS}
    pin_marks = region(layout, cell, METAL1_PIN)
    texts = labels(layout, cell, METAL1_TEXT)

    # Pin metal: the whole Metal1 shape under each pin's label
    pin_metal = {}
    for pin in pins:
        points = texts.get(pin["name"], [])
        marks = db.Region()
        for point in points:
            marks += pin_marks.interacting(db.Region(db.Box(point, point).enlarged(1)))
        if marks.is_empty():
            raise AbstractError(f"pin {pin['name']} of {name} has no Metal1 pin shape "
                                "under its label")
        own = metal["Metal1"].interacting(marks)
        if own.is_empty():
            raise AbstractError(f"pin {pin['name']} of {name} has no Metal1 under its pin shape")
        for other, shapes in pin_metal.items():
            if not (shapes & own).is_empty():
                raise AbstractError(f"pins {other} and {pin['name']} of {name} share Metal1")
        pin_metal[pin["name"]] = own

    signal, supply = db.Region(), db.Region()
    for pin in pins:
        if any(line in ("USE POWER ;", "USE GROUND ;") for line in pin["properties"]):
            supply += pin_metal[pin["name"]]
        else:
            signal += pin_metal[pin["name"]]
    halo = signal.sized(micron(PIN_HALO))

    # OBS: the drawn metal, and the narrow gaps between it filled where
    # they are clear of the pins
    obstructions = {}
    for layer, _, space, gap in LAYERS:
        drawn = metal[layer]
        clear = halo
        if layer == "Metal1":
            drawn = drawn - signal - supply
            clear = halo + supply.sized(micron(space))
        obstructions[layer] = (drawn + (closed(drawn, gap) - clear)).merged()

    return name, header, macro, pins, pin_metal, obstructions


# ----------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------

def rect(box):
    return "        RECT %.3f %.3f %.3f %.3f ;" % (
        box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)


def write(path, name, header, macro, pins, pin_metal, obstructions, stamp):
    lines = [stamp] + header
    lines.append(f"MACRO {name}")
    lines += ["  " + line for line in macro]
    for pin in pins:
        lines.append(f"  PIN {pin['name']}")
        lines += ["    " + line for line in pin["properties"]]
        lines += ["    PORT", "      LAYER Metal1 ;"]
        lines += [rect(box) for box in rectangles(pin_metal[pin["name"]])]
        lines += ["    END", f"  END {pin['name']}"]
    lines.append("  OBS")
    for layer, _, _, _ in LAYERS:
        boxes = rectangles(obstructions[layer])
        if boxes:
            lines.append(f"      LAYER {layer} ;")
            lines += [rect(box) for box in boxes]
    lines += ["  END", f"END {name}", "END LIBRARY"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def main(gds, magic, lef):
    stamp = (f"# {lef.split('/')[-1]}: abstract written by tumble::cell "
             "(Magic's pins and antenna areas, geometry by abstract.py)")
    try:
        write(lef, *abstract(gds, magic), stamp)
    except AbstractError as error:
        print(f"abstract: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    # klayout -rd sets the paths as globals; python takes them as arguments
    try:
        paths = (gds, magic, lef)  # noqa: F821
    except NameError:
        paths = tuple(sys.argv[1:4])
    if len(paths) != 3:
        print("abstract: needs the GDS, Magic's LEF and the LEF to write", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(*paths))
