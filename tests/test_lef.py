# ----------------------------------------------------------------------------
# test_lef.py    built LEF abstract of the macro against its GDS
# ----------------------------------------------------------------------------

import struct

from conftest import ROOT

CELL = "towgain_g4"
LEF = ROOT / "build" / "lef" / f"{CELL}.lef"
GDS = ROOT / "build" / "layout" / f"{CELL}.gds"
LVS = ROOT / "build" / "xschem" / "lvs" / f"{CELL}.spice"

# GDS label layer of each routing metal
METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}

# ----------------------------------------------------------------------------
# GDS
# ----------------------------------------------------------------------------

UNITS, BGNSTR, STRNAME, ENDSTR = 0x03, 0x05, 0x06, 0x07
BOUNDARY, PATH, SREF, AREF, TEXT, BOX = 0x08, 0x09, 0x0A, 0x0B, 0x0C, 0x2D
LAYER, XY, ENDEL, SNAME, COLROW, STRING = 0x0D, 0x10, 0x11, 0x12, 0x13, 0x19
STRANS, MAG, ANGLE = 0x1A, 0x1B, 0x1C


def real(data):
    """GDS eight-byte real: sign, excess-64 exponent of 16, 56-bit mantissa."""
    value = int.from_bytes(data, "big")
    sign = -1 if value >> 63 else 1
    exponent = (value >> 56) & 0x7F
    return sign * (value & ((1 << 56) - 1)) / (1 << 56) * 16.0 ** (exponent - 64)


def records(path):
    data = path.read_bytes()
    offset = 0
    while offset + 4 <= len(data):
        length, kind = struct.unpack(">HB", data[offset:offset + 3])
        if length < 4:
            break
        yield kind, data[offset + 4:offset + length]
        offset += length


def structures(path):
    """Cells as {name: [element]}, each element a dict of its records, and the um of a database unit."""
    cells, name, element, scale = {}, None, None, None
    for kind, body in records(path):
        if kind == UNITS:
            scale = real(body[8:16]) * 1e6
        elif kind == STRNAME:
            name = body.rstrip(b"\0").decode()
            cells[name] = []
        elif kind in (BOUNDARY, PATH, SREF, AREF, TEXT, BOX):
            element = {"kind": kind}
        elif kind == ENDEL:
            cells[name].append(element)
            element = None
        elif element is not None:
            if kind in (LAYER, STRANS):
                element[kind] = struct.unpack(">H", body[:2])[0]
            elif kind == XY:
                values = struct.unpack(f">{len(body) // 4}i", body)
                element[XY] = list(zip(values[0::2], values[1::2]))
            elif kind == COLROW:
                element[COLROW] = struct.unpack(">HH", body)
            elif kind in (SNAME, STRING):
                element[kind] = body.rstrip(b"\0").decode()
            elif kind in (MAG, ANGLE):
                element[kind] = real(body)
    return cells, scale


def placed(points, element):
    """Points of a child cell as the SREF or AREF element places them."""
    mirror = element.get(STRANS, 0) & 0x8000
    magnification = element.get(MAG, 1.0)
    turns = round(element.get(ANGLE, 0.0) / 90) % 4
    x0, y0 = element[XY][0]
    result = []
    for x, y in points:
        y = -y if mirror else y
        x, y = x * magnification, y * magnification
        for _ in range(turns):
            x, y = -y, x
        result.append((x + x0, y + y0))
    return result


def extent(cells, name, memo=None):
    """Corners of the cell's bounding box over its shapes and children."""
    memo = {} if memo is None else memo
    if name in memo:
        return memo[name]
    points = []
    for element in cells[name]:
        if element["kind"] in (BOUNDARY, PATH, BOX):
            points += element[XY]
        elif element["kind"] in (SREF, AREF):
            child = extent(cells, element[SNAME], memo)
            if not child:
                continue
            (x1, y1), (x2, y2) = child
            corners = placed([(x1, y1), (x1, y2), (x2, y1), (x2, y2)], element)
            if element["kind"] == SREF:
                points += corners
                continue
            columns, rows = element[COLROW]
            (x0, y0), (xc, yc), (xr, yr) = element[XY]
            column_step = ((xc - x0) / columns, (yc - y0) / columns)
            row_step = ((xr - x0) / rows, (yr - y0) / rows)
            for column in (0, columns - 1):
                for row in (0, rows - 1):
                    dx = column * column_step[0] + row * row_step[0]
                    dy = column * column_step[1] + row * row_step[1]
                    points += [(x + dx, y + dy) for x, y in corners]
    if points:
        xs, ys = [x for x, _ in points], [y for _, y in points]
        memo[name] = ((min(xs), min(ys)), (max(xs), max(ys)))
    else:
        memo[name] = None
    return memo[name]


def layout():
    """Size in um and {label: (metal, x, y)} of the top cell's own labels."""
    cells, scale = structures(GDS)
    (x1, y1), (x2, y2) = extent(cells, CELL)
    labels = {}
    for element in cells[CELL]:
        if element["kind"] == TEXT and element[LAYER] in METALS:
            x, y = element[XY][0]
            labels[element[STRING]] = (METALS[element[LAYER]], x * scale, y * scale)
    return (round((x2 - x1) * scale, 3), round((y2 - y1) * scale, 3)), labels


# ----------------------------------------------------------------------------
# LEF
# ----------------------------------------------------------------------------

def macros(path):
    """{macro: {"size": (w, h), "pins": {pin: {"use": USE, "shapes": [(layer, rect)]}}}}."""
    found, macro, pin, layer = {}, None, None, None
    for line in path.read_text().split("\n"):
        words = line.replace(";", " ").split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "MACRO":
            macro = found[words[1]] = {"size": None, "pins": {}}
        elif macro is None:
            continue
        elif words[0] == "SIZE":
            macro["size"] = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            pin = macro["pins"][words[1]] = {"use": "SIGNAL", "shapes": []}
        elif words[0] == "USE" and pin is not None:
            pin["use"] = words[1]
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT" and pin is not None:
            pin["shapes"].append((layer, tuple(float(value) for value in words[1:5])))
        # a named END closes a pin or the macro, and OBS holds no pin shapes
        elif words[0] == "OBS" or (words[0] == "END" and len(words) > 1):
            pin = None
            if words[-1] in found:
                macro = None
    return found


def schematic_ports():
    for line in LVS.read_text().split("\n"):
        words = line.split()
        if words[:2] == [".subckt", CELL]:
            return words[2:]
    raise AssertionError(f"no .subckt {CELL} in {LVS}")


# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

def built():
    for path in (LEF, GDS, LVS):
        assert path.is_file(), f"{path} is missing: run make first"
    return macros(LEF)


def test_the_macro_has_the_size_of_its_layout():
    found = built()
    assert list(found) == [CELL]
    size, _ = layout()
    assert found[CELL]["size"] == size


def test_every_label_of_the_layout_is_a_pin_on_its_metal():
    pins = built()[CELL]["pins"]
    _, labels = layout()
    assert {"vdd", "vss"} <= set(labels)
    assert sorted(pins) == sorted(labels)
    for name, (metal, x, y) in labels.items():
        assert any(layer == metal and x1 <= x <= x2 and y1 <= y <= y2
                   for layer, (x1, y1, x2, y2) in pins[name]["shapes"]), f"{name} has no {metal} shape at its label"


def test_the_pins_are_ports_of_the_schematic():
    pins = built()[CELL]["pins"]
    assert set(pins) <= set(schematic_ports())
    assert pins["vdd"]["use"] == "POWER" and pins["vss"]["use"] == "GROUND"
