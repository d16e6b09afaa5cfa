# nair_core abstract view

import argparse
import re
import sys

import klayout.db as db

MACRO = "nair_core"
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
PIN_PURPOSE, TEXT_PURPOSE = 2, 25
USES = {"AVDD": ("INOUT", "POWER"), "AVSS": ("INOUT", "GROUND"),
        "VREF": ("OUTPUT", "ANALOG"), "VREF_S": ("INPUT", "ANALOG"),
        "VREF2": ("OUTPUT", "ANALOG"), "VREF2_S": ("INPUT", "ANALOG"),
        **{f"TRIM{bit}": ("INPUT", "SIGNAL") for bit in range(4)}}


class LefError(Exception):
    pass


def ports(schematic):
    with open(schematic) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == MACRO:
                return words[2:]
    raise LefError(f"{schematic} has no .subckt {MACRO}")


def microns(value):
    return f"{value / 1000:.3f}".rstrip("0").rstrip(".")


# Pin shapes of the drawn macro, each named by the label inside it
def drawn_pins(layout, cell, outline):
    pins = {}
    for layer, number in METALS.items():
        shapes = layout.layer(number, PIN_PURPOSE)
        texts = layout.layer(number, TEXT_PURPOSE)
        labels = [(shape.text_string, db.Point(shape.text.trans.disp)) for shape in cell.shapes(texts).each() if shape.is_text()]
        for shape in cell.shapes(shapes).each():
            box = shape.bbox()
            names = [name for name, point in labels if box.contains(point)]
            if len(names) != 1:
                raise LefError(f"a {layer} pin at {box} holds {len(names)} labels")
            if not (box.left == outline.left or box.right == outline.right
                    or box.bottom == outline.bottom or box.top == outline.top):
                raise LefError(f"pin {names[0]} at {box} does not reach the macro's edge")
            pins.setdefault(names[0], []).append((layer, box))
    return pins


def write_lef(gds, schematic):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(MACRO)
    if cell is None:
        raise LefError(f"{gds} has no cell {MACRO}")
    outline = cell.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"the macro's lower left corner is at {outline.p1}, not at the origin")
    pins = drawn_pins(layout, cell, outline)
    names = ports(schematic)
    if missing := [name for name in names if name not in pins]:
        raise LefError("ports without a pin at the edge: " + " ".join(missing))
    if extra := [name for name in pins if name not in names]:
        raise LefError("pins that are no port: " + " ".join(extra))
    if unknown := [name for name in names if name not in USES]:
        raise LefError("ports of no known use: " + " ".join(unknown))

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {MACRO}",
             "  CLASS BLOCK ;", "  ORIGIN 0 0 ;", f"  FOREIGN {MACRO} 0 0 ;",
             f"  SIZE {microns(outline.width())} BY {microns(outline.height())} ;", "  SYMMETRY X Y ;"]

    # Write each pin with its shapes
    for name in names:
        direction, use = USES[name]
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, box in pins[name]:
            lines += [f"      LAYER {layer} ;",
                      f"        RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;"]
        lines += ["    END", f"  END {name}"]

    # Obstruct the whole outline on every metal but the pins, so that no wire of the top level
    # and no stripe of its power grid crosses the macro
    lines.append("  OBS")
    for layer in METALS:
        region = db.Region(outline)
        for shapes in pins.values():
            region -= db.Region([box for pin_layer, box in shapes if pin_layer == layer])
        lines.append(f"    LAYER {layer} ;")
        for polygon in region.each_merged():
            for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                box = piece.bbox()
                lines.append(f"      RECT {microns(box.left)} {microns(box.bottom)} {microns(box.right)} {microns(box.top)} ;")
    lines += ["  END", f"END {MACRO}", "", "END LIBRARY", ""]
    return "\n".join(lines)


# Read back what this script writes; any other statement is an error
def read_lef(text):
    lef = {"size": None, "pins": {}, "obs": {}}
    pin, layer, section, line = None, None, None, ""
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        if match := re.fullmatch(r"SIZE (\S+) BY (\S+) ;", line):
            lef["size"] = (float(match[1]), float(match[2]))
        elif match := re.fullmatch(r"PIN (\w+)", line):
            pin, section = match[1], "pin"
            lef["pins"][pin] = []
        elif line == "OBS":
            section = "obs"
        elif match := re.fullmatch(r"LAYER (\w+) ;", line):
            if match[1] not in METALS:
                raise LefError(f"line {number}: unknown layer {match[1]}")
            layer = match[1]
        elif match := re.fullmatch(r"RECT (\S+) (\S+) (\S+) (\S+) ;", line):
            if layer is None or section is None:
                raise LefError(f"line {number}: a RECT outside a PIN or OBS layer")
            try:
                rect = tuple(float(value) for value in match.groups())
            except ValueError:
                raise LefError(f"line {number}: {line}") from None
            if section == "pin":
                lef["pins"][pin].append((layer, rect))
            else:
                lef["obs"].setdefault(layer, []).append(rect)
        elif re.fullmatch(r'(VERSION \S+|BUSBITCHARS "\[\]"|DIVIDERCHAR "/"|CLASS BLOCK|ORIGIN 0 0|FOREIGN \w+ 0 0'
                          r'|SYMMETRY X Y|DIRECTION (INPUT|OUTPUT|INOUT)|USE (POWER|GROUND|SIGNAL|ANALOG)) ;', line):
            pass
        elif re.fullmatch(r"MACRO \w+|PORT|END( \w+)?", line):
            if line == "END" and section == "obs":
                section = None
            layer = None if line in ("END", "PORT") or line.startswith("END ") else layer
        else:
            raise LefError(f"line {number}: {line}")
    if lef["size"] is None:
        raise LefError("no SIZE")
    if line != "END LIBRARY":
        raise LefError("the file stops before END LIBRARY")
    return lef


# Area in um2 of the outline that neither an obstruction nor a pin covers on one layer
def uncovered_um2(lef, layer):
    scale = 1000
    width, height = lef["size"]
    region = db.Region(db.Box(0, 0, round(width * scale), round(height * scale)))
    rects = list(lef["obs"].get(layer, []))
    rects += [rect for shapes in lef["pins"].values() for pin_layer, rect in shapes if pin_layer == layer]
    for x1, y1, x2, y2 in rects:
        region -= db.Region(db.Box(round(x1 * scale), round(y1 * scale), round(x2 * scale), round(y2 * scale)))
    return region.area() / scale**2


def main():
    parser = argparse.ArgumentParser(description=f"Write the LEF of {MACRO} from its GDS.")
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("--schematic", default="circuits/nair_core.sp")
    args = parser.parse_args()
    try:
        text = write_lef(args.gds, args.schematic)
        lef = read_lef(text)
        for layer in METALS:
            if gap := uncovered_um2(lef, layer):
                raise LefError(f"{gap:.3f} um2 of the outline left open on {layer}")
    except (LefError, OSError, RuntimeError) as error:
        sys.exit(f"lef: {error}")
    with open(args.lef, "w") as handle:
        handle.write(text)
    print(f"lef: wrote {args.lef}: {lef['size'][0]:g} x {lef['size'][1]:g} um, {len(lef['pins'])} pins, "
          f"obstructions on {', '.join(METALS)}")


if __name__ == "__main__":
    main()
