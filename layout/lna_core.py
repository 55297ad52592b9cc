# LNA core layout

import os
import sys
import tempfile
from pathlib import Path

import gdstk
import klayout.db as kdb

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
GDS = ROOT / "build/gds/lna_core.gds"
PNG = ROOT / "doc/lna_core_layout.png"

# First emitter of each stage stack, and the centre line of the multiplier
S1, S2 = 36.0, 114.0
XC = 75.0

# Horizontal lines: cascode bias, ground, stage bias inputs. The ground and bias input lines
# sit below the longest reference resistors (xrre1 and xrr2).
BIAS_LINE = (9.9, 10.9)
GROUND_LINE = (-43.5, -42.5)
REFERENCE_LINE = (-53.5, -52.5)

# Devices: kind, size and place in um. A stage stack is placed by the first emitter of its
# cascode, with the cascode on top and the inputs in rows below it. The references take
# the input rows beside the stack, in as many columns as they need. Every other device is
# placed by the lower left corner of its body. A place of None is set by the stage drawing.
# A wider stack or more input rows moves the pads and references with it, while the
# resistors, xcc and the lines keep their places, so these may need new ones after a resize.
DEVICES = {
    "xcin": ("cmim", dict(w=21.54, l=21.54), (2.0, -22.0)),
    "xq2": ("npn13G2", dict(nx=8, count=1), (S1, 0.0)),
    "xq1": ("npn13G2", dict(nx=5, count=2), None),
    "xqr1": ("npn13G2", dict(nx=1, count=4), None),
    "xck1": ("cmim", dict(w=8.6, l=23.3), None),
    "xck1s": ("cmim", dict(w=8.6, l=23.3), None),
    "xrk1": ("rsil", dict(w=2, l=7.36), (S1 + 17.6, 2.6)),
    "xrre1": ("rsil", dict(w=1, l=30.44), (S1 + 29.8, -41.9)),
    "xrr1": ("rppd", dict(w=0.5, l=25.7), (S1 + 28.0, -37.83)),
    "xrb1": ("rppd", dict(w=0.5, l=1.69), (S1 - 5.05, -15.0)),
    "xcr1": ("cmim", dict(w=20, l=20), (XC - 36.8, -76.0)),
    "xrd1": ("rsil", dict(w=6, l=28.76), (23.0, 12.0)),
    "xcd1": ("cmim", dict(w=20, l=20), (0.6, 8.0)),
    "xcc": ("cmim", dict(w=5.75, l=5.75), (S2 + 7.7, -13.8)),
    "xq4": ("npn13G2", dict(nx=8, count=1), (S2, 0.0)),
    "xq3": ("npn13G2", dict(nx=8, count=2), None),
    "xqr2": ("npn13G2", dict(nx=1, count=4), None),
    "xck2": ("cmim", dict(w=8.6, l=23.3), None),
    "xck2s": ("cmim", dict(w=8.6, l=23.3), None),
    "xrk2": ("rsil", dict(w=2, l=7.36), (S2 - 19.6, 2.6)),
    "xrre2": ("rsil", dict(w=0.5, l=22.0), (S2 - 32.7, -41.9)),
    "xrr2": ("rppd", dict(w=0.5, l=38.93), (S2 - 30.9, -51.06)),
    "xrb2": ("rppd", dict(w=0.5, l=1.69), (S2 + 4.55, -15.0)),
    "xcr2": ("cmim", dict(w=20, l=20), (XC + 16.8, -76.0)),
    "xrd2": ("rsil", dict(w=6, l=30.48), (119.0, 17.0)),
    "xcd2": ("cmim", dict(w=20, l=20), (129.4, 8.0)),
    "xcout": ("cmim", dict(w=5.0, l=5.0), (S2 + 7.0, -3.0)),
    "xrdamp": ("rsil", dict(w=2, l=13.13), (134.0, -9.0)),
    "xcdamp": ("cmim", dict(w=7.56, l=7.56), (133.0, -17.2)),
    "xqv": ("npn13G2", dict(nx=1, count=1), (XC, 0.0)),
    "xrv1a": ("rhigh", dict(w=0.5, l=2.3), (XC - 2.4, -41.0)),
    "xrv1b": ("rppd", dict(w=0.5, l=30.0), (XC - 2.4, -36.0)),
    "xrv2": ("rhigh", dict(w=0.5, l=8.25), (XC + 4.0, -10.5)),
    "xrqv": ("rppd", dict(w=0.5, l=5.25), (XC - 0.25, 5.2)),
    "xcvc": ("cmim", dict(w=30, l=30), (XC - 15.0, -86.0)),
    "tap": ("ptap1", dict(w=2, l=2), (XC - 1.0, GROUND_LINE[0] - 0.5)),
}

# Space between the two halves of a cascode-base bypass, MIM to MIM
BYPASS_GAP = 2.4

# Metals from the bottom up, and the via above each: GDS layer, size, space, enclosure
METAL = {"M1": 8, "M2": 10, "M3": 30, "M4": 50, "M5": 67, "TM1": 126, "TM2": 134}
LEVELS = list(METAL)
VIA = {"M1": (19, 0.19, 0.29, 0.06), "M2": (29, 0.19, 0.29, 0.06), "M3": (49, 0.19, 0.29, 0.06),
       "M4": (66, 0.19, 0.29, 0.06), "M5": (125, 0.42, 0.42, 0.42), "TM1": (133, 0.9, 1.06, 0.5)}

# Metal1 contact of each resistor PCell, below and above its body
RESISTOR_END = {"rsil": (0.07, 0.33), "rppd": (0.13, 0.43), "rhigh": (0.15, 0.41)}

# Centre of the b and c pads outside the stack ring, from the first emitter outwards
PAD_X = -4.6

library = gdstk.Library("lna_core")
top = library.new_cell("lna_core")
ports = {}


def snap(value):
    return round(round(value / 0.005) * 0.005, 3)


def rect(level, x0, y0, x1, y1):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    top.add(gdstk.rectangle((x0, y0), (x1, y1), layer=METAL[level]))


def vias(level, x0, y0, x1, y1):
    layer, size, space, enclosure = VIA[level]
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    nx = max(1, int((x1 - x0 - 2 * enclosure + space + 1e-6) // (size + space)))
    ny = max(1, int((y1 - y0 - 2 * enclosure + space + 1e-6) // (size + space)))
    left = snap((x0 + x1 - nx * size - (nx - 1) * space) / 2)
    bottom = snap((y0 + y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x, y = snap(left + i * (size + space)), snap(bottom + j * (size + space))
            top.add(gdstk.rectangle((x, y), (snap(x + size), snap(y + size)), layer=layer))


def stack(bottom, upper, x0, y0, x1, y1):
    levels = LEVELS[LEVELS.index(bottom):LEVELS.index(upper) + 1]
    for level in levels:
        rect(level, x0, y0, x1, y1)
    for level in levels[:-1]:
        vias(level, x0, y0, x1, y1)


# A port pad: small lower metals under a minimum TopMetal2 square, to keep the pad's own load low
def pad(x, y, upper="TM2"):
    sizes = {"M1": 0.5, "M2": 0.5, "M3": 0.5, "M4": 0.5, "M5": 0.63, "TM1": 1.0, "TM2": 1.0}
    levels = LEVELS[:LEVELS.index(upper) + 1]
    for level in levels:
        rect(level, x - sizes[level], y - sizes[level], x + sizes[level], y + sizes[level])
    for level in levels[:-1]:
        vias(level, x - sizes[level], y - sizes[level], x + sizes[level], y + sizes[level])


def port(net, level, x, y):
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level], texttype=25))
    ports[net] = (x, y)


def corners(xs, ys):
    return xs[0], ys[0], xs[1], ys[1]


def reach(box, point):
    """Manhattan distance from the nearest point of a box to a point."""
    x0, y0, x1, y1 = box
    x, y = point
    return max(x0 - x, 0, x - x1) + max(y0 - y, 0, y - y1)


# Generate every device from the kit's PCells, one at a time
def generate():
    sys.path += [str(KIT / "libs.tech/klayout/python"), str(KIT / "libs.tech/klayout/python/pycell4klayout-api/source/python")]
    import sg13g2_pycell_lib  # noqa: F401  (registers the SG13_dev library)

    layout = kdb.Layout()
    layout.technology_name = "sg13g2"
    holders, transistors = {}, {}
    for name, (kind, size, _) in DEVICES.items():
        if kind == "npn13G2":
            nx = size["nx"]
            if nx in transistors:
                continue
            print(f"generating npn13G2 Nx {nx}")
            cell = layout.create_cell("npn13G2", "SG13_dev", {"Nx": nx})
            pins = sorted((shape.dbox for shape in cell.shapes(layout.layer(8, 2)).each()), key=lambda box: box.bottom)
            emitter = next(cell.shapes(layout.layer(10, 0)).each()).dbox
            transistors[nx] = {"base": pins[0], "collector": pins[1], "emitter": emitter, "ring": cell.dbbox(),
                               "span": (nx - 1) * 1.85}
            holder = layout.create_cell(f"npn13G2_nx{nx}")
            key = nx
        else:
            print(f"generating {name} ({kind} {' '.join(f'{key}={value}u' for key, value in size.items())})")
            cell = layout.create_cell(kind, "SG13_dev", {key: f"{value}u" for key, value in size.items()})
            holder = layout.create_cell(f"{name}_{kind}")
            key = name
        holder.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans()))
        holders[key] = holder.name
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "pcells.gds")
        layout.write(path)
        generated = gdstk.read_gds(path)
    for cell in generated.cells:
        if not cell.name.startswith("$$$"):
            library.add(cell)
    for nx in transistors:
        transistors[nx]["cell"] = generated[holders[nx]]
    return {key: generated[holder] for key, holder in holders.items() if key not in transistors}, transistors


PCELLS, NPN = generate()


def bounds(box):
    return (box.left, box.bottom, box.right, box.top)


def place(name, x=None, y=None):
    kind, size, table = DEVICES[name]
    x = table[0] if x is None else x
    y = table[1] if y is None else y
    top.add(gdstk.Reference(PCELLS[name], (snap(x), snap(y))))
    if kind in RESISTOR_END:
        near, far = RESISTOR_END[kind]
        return {"x": (x + 0.02, x + size["w"] - 0.02), "bottom": (y - far, y - near),
                "top": (y + size["l"] + near, y + size["l"] + far)}
    if kind == "cmim":
        return {"mim": (x, y, x + size["w"], y + size["l"]),
                "plate": (x + 0.55, y + 0.55, x + size["w"] - 0.55, y + size["l"] - 0.55)}
    return {}


def npn_at(nx, x, y, mirror_x=False, mirror_y=False):
    rotation = 3.141592653589793 if mirror_x else 0
    top.add(gdstk.Reference(NPN[nx]["cell"], (snap(x), snap(y)), rotation=rotation, x_reflection=mirror_x != mirror_y))


# One cascode stage in its own coordinates: x from the first emitter, inwards along +x
# (direction +1) or -x (direction -1), and y as drawn. The cascode is flipped so that its
# base faces the bypass capacitor above it. The inputs alternate in orientation, so that
# neighbouring rows face base to base or collector to collector.
def stage(role, direction):
    x0, y0 = DEVICES[role["cascodes"]][2]
    cascode, inputs, references = (DEVICES[role[key]][1] for key in ("cascodes", "inputs", "references"))
    assert cascode["count"] == 1, "one cascode row keeps every cascode base beside the bypass"
    found = {}

    def X(local):
        return x0 + direction * local

    def R(level, a, b, c, d):
        rect(level, X(a), b, X(c), d)

    def V(level, a, b, c, d):
        vias(level, X(a), b, X(c), d)

    def S(bottom, upper, a, b, c, d):
        stack(bottom, upper, X(a), b, X(c), d)

    def resistor(name):
        body = place(name)
        return dict(body, inner=max(body["x"], key=lambda value: direction * value))

    def bars(nx, x, y, flip):
        sign = -1 if flip else 1
        out = {}
        for key in ("base", "collector", "emitter"):
            left, bottom, right, upper = bounds(NPN[nx][key])
            low, high = sorted((y + sign * bottom, y + sign * upper))
            out[key] = (x + left, low, x + right, high)
        left, bottom, right, upper = bounds(NPN[nx]["ring"])
        low, high = sorted((y + sign * bottom, y + sign * upper))
        out["ring"] = (x + left, low, x + right, high)
        out["centre"] = x + NPN[nx]["span"] / 2
        return out

    # Stack the rows: cascode flipped, then inputs starting upright
    rows = [(cascode["nx"], y0, True)]
    for index in range(inputs["count"]):
        nx, y, flip = rows[-1]
        ring = bounds(NPN[nx]["ring"])
        below = ring[3] if flip else -ring[1]
        upright = index % 2 == 0
        ring = bounds(NPN[inputs["nx"]]["ring"])
        above = ring[3] if upright else -ring[1]
        rows.append((inputs["nx"], y - below - above, not upright))
    for nx, y, flip in rows:
        npn_at(nx, X(0), y, direction < 0, flip)
    top_bars = bars(rows[0][0], 0.0, rows[0][1], rows[0][2])
    input_bars = [bars(nx, 0.0, y, flip) for nx, y, flip in rows[1:]]
    right = max(bar["base"][2] for bar in [top_bars, *input_bars])

    # Lift the cascode bases to TopMetal1 along the whole device
    base = top_bars["base"]
    k_low, k_high = base[1] + 0.78, base[1] + 1.98
    R("M1", base[0], base[1], base[2], k_high)
    S("M1", "M5", base[0], k_low, base[2], k_high)
    V("M5", base[0], k_low, base[2], k_high)

    # Set the two bypass halves side by side over the cascode, the ground half inwards,
    # and run the lift into both top plates
    halves = []
    for key, side in (("cascode_bypass", +1), ("supply_bypass", -1)):
        size = DEVICES[role[key]][1]
        low = top_bars["centre"] + BYPASS_GAP / 2 if side > 0 else top_bars["centre"] - BYPASS_GAP / 2 - size["w"]
        high = low + size["w"]
        halves.append(place(role[key], X(low) if direction > 0 else X(high), k_high + 1.25))
    bypass, supply_bypass = halves
    plate_bottom = max(half["plate"][1] for half in halves)
    R("TM1", base[0], k_low - 0.1, base[2], plate_bottom + 0.5)
    found["bypass_reach"] = bypass["mim"][1] - base[3]
    inner = bypass["mim"][2] + 0.3 if direction > 0 else bypass["mim"][0] - 0.3
    found["cascode_return"] = (inner, (bypass["mim"][1] + bypass["mim"][3]) / 2)
    found["cascode_bypass"] = bypass["mim"]
    found["supply_bypass"] = supply_bypass["mim"]

    # Feed the cascode bases from the bias line through the feed resistor
    feed = resistor(role["cascode_feed"])
    assert base[1] < feed["bottom"][0] and feed["bottom"][1] < k_high, "feed resistor must end on the base lift"
    rect("M1", X(base[2] - 0.5), feed["bottom"][0], feed["inner"], feed["bottom"][1])
    stack("M1", "M3", *corners(feed["x"], BIAS_LINE))
    found["feed"] = feed["x"]

    # Bring the cascode collector out to its pad
    collector = top_bars["collector"]
    centre = (collector[1] + collector[3]) / 2
    R("M1", PAD_X, collector[1], collector[0] + 0.3, collector[3])
    pad(X(PAD_X), centre)
    found["collector"] = (X(PAD_X), centre)

    # Join the cascode emitter and every input collector on a Metal3 strap past the bars
    strap = (right + 0.325, right + 1.125)
    emitter = top_bars["emitter"]
    R("M2", emitter[2] - 0.3, emitter[1], strap[1], emitter[3])
    V("M2", strap[0], emitter[1], strap[1], emitter[3])
    for bar in input_bars:
        junction = bar["collector"]
        R("M1", junction[2] - 0.3, junction[1], strap[1], junction[3])
        V("M1", strap[0], junction[1], strap[1], junction[3])
        R("M2", strap[0], junction[1], strap[1], junction[3])
        V("M2", strap[0], junction[1], strap[1], junction[3])
    R("M3", strap[0], min(bar["collector"][1] for bar in input_bars), strap[1], emitter[3])

    # Join facing input bases at both ends and take each pair out to the base pad
    exits = []
    for upper, lower in zip(input_bars[0::2], input_bars[1::2]):
        high, low = upper["base"][3], lower["base"][1]
        left, right_end = upper["base"][0], upper["base"][2]
        R("M1", left, low, left + 0.425, high)
        R("M1", right_end - 0.425, low, right_end, high)
        exits.append((low + high) / 2)
        R("M1", PAD_X, exits[-1] - 0.2, left + 0.425, exits[-1] + 0.2)
    if len(input_bars) % 2:
        lone = input_bars[-1]["base"]
        exits.append((lone[1] + lone[3]) / 2)
        R("M1", PAD_X, lone[1], lone[0] + 0.3, lone[3])
    R("M1", PAD_X - 0.2, min(exits), PAD_X + 0.2, max(exits))
    pad_y = (min(exits) + max(exits)) / 2
    pad(X(PAD_X), pad_y, "TM2" if role["base_port"] else "M5")
    found["base"] = (X(PAD_X), pad_y)

    # Feed the bases from the bias input through the base resistor under the pad
    base_feed = resistor(role["base_feed"])
    rect("M1", *corners(base_feed["x"], (base_feed["top"][0], pad_y + 0.2)))
    rect("M1", X(PAD_X), pad_y - 0.2, base_feed["inner"], pad_y + 0.2)
    rect("M1", *corners(base_feed["x"], (REFERENCE_LINE[0], base_feed["bottom"][1])))
    stack("M1", "M3", base_feed["x"][0] - 0.3, REFERENCE_LINE[0], base_feed["x"][1] + 0.3, REFERENCE_LINE[1])

    # Lift each input emitter to TopMetal1 at its centre and join the rows there
    middle = input_bars[0]["centre"]
    rows_y = []
    for bar in input_bars:
        emitter = bar["emitter"]
        row = (emitter[1] + emitter[3]) / 2
        rows_y.append(row)
        S("M2", "M5", middle - 1.2, emitter[1], middle + 1.2, emitter[3])
        V("M5", middle - 1.2, emitter[1], middle + 1.2, emitter[3])
        R("TM1", middle - 1.2, row - 0.9, middle + 1.2, row + 0.9)
    R("TM1", middle - 1.2, min(rows_y), middle + 1.2, max(rows_y))
    centre = (min(rows_y) + max(rows_y)) / 2
    S("TM1", "TM2", middle - 1.2, centre - 1.2, middle + 1.2, centre + 1.2)
    found["emitter"] = (X(middle), centre)
    found["emitter_rows"] = rows_y
    found["emitter_half"] = NPN[inputs["nx"]]["span"] / 2

    # Place the references beside the input rows, clear of the junction strap, in columns
    # of one device a row
    reference_nx = references["nx"]
    assert reference_nx == 1, "the reference straps fit an Nx 1 device"
    reference_rows = rows[1:]
    columns = -(-references["count"] // len(reference_rows))
    assert columns * len(reference_rows) == references["count"], "the references fill whole columns"
    input_ring = max(bar["ring"][2] for bar in input_bars)
    first_column = max(input_ring - bounds(NPN[reference_nx]["ring"])[0], strap[1] + 2.2)
    pitch = bounds(NPN[reference_nx]["ring"])[2] - bounds(NPN[reference_nx]["ring"])[0]
    column_places = [first_column + index * pitch for index in range(columns)]
    reference_bars = []
    for column in column_places:
        for nx, y, flip in reference_rows:
            npn_at(reference_nx, X(column), y, direction < 0, flip)
            reference_bars.append(dict(bars(reference_nx, column, y, flip), column=column))

    # Strap each column: collectors on the left, bases on the right, emitters on a Metal2 spine
    collectors = [bar["collector"] for bar in reference_bars]
    bases = [bar["base"] for bar in reference_bars]
    emitters = [bar["emitter"] for bar in reference_bars]
    base_low, base_high = min(box[1] for box in bases), max(box[3] for box in bases)
    emitter_low, emitter_high = min(box[1] for box in emitters), max(box[3] for box in emitters)
    left_straps, right_straps = [], []
    for column in column_places:
        left_strap = (column - 1.95, column - 1.35)
        right_strap = (column + 1.35, column + 1.95)
        left_straps.append(left_strap)
        right_straps.append(right_strap)
        for bar in reference_bars:
            if bar["column"] != column:
                continue
            R("M1", left_strap[0], bar["collector"][1], bar["collector"][0] + 0.3, bar["collector"][3])
            R("M1", bar["base"][2] - 0.3, bar["base"][1], right_strap[1], bar["base"][3])
        R("M1", right_strap[0], base_low, right_strap[1], base_high)
        R("M2", column - 0.4, emitter_low, column + 0.4, emitter_high)

    # Join the columns' bases on Metal3 above the emitter tie, which joins their emitters
    if columns > 1:
        bridge = (base_high - 0.7, base_high)
        for right_strap in (right_straps[0], right_straps[-1]):
            S("M1", "M3", right_strap[0], bridge[0], right_strap[1], bridge[1])
        R("M3", right_straps[0][0], bridge[0], right_straps[-1][1], bridge[1])

    # Drop the reference collectors to the bias input line
    for left_strap in left_straps:
        R("M1", left_strap[0], REFERENCE_LINE[0], left_strap[1], max(box[3] for box in collectors))
        S("M1", "M3", left_strap[0], REFERENCE_LINE[0], left_strap[1], REFERENCE_LINE[1])

    # Rise from the line to TopMetal1 near the inner edge of the bias bypass, and down into it
    reference_bypass = place(role["reference_bypass"])
    plate = reference_bypass["plate"]
    inner = plate[2] if direction > 0 else plate[0]
    riser = sorted((inner - direction * 0.5, inner - direction * 2.2))
    stack("M3", "TM1", riser[0], REFERENCE_LINE[0] - 0.5, riser[1], REFERENCE_LINE[1] + 0.5)
    rect("TM1", riser[0], REFERENCE_LINE[0] - 0.5, riser[1], plate[3] - 0.5)
    found["bias"] = (sum(riser) / 2, (REFERENCE_LINE[0] + REFERENCE_LINE[1]) / 2)
    found["reference_bypass"] = reference_bypass["mim"]
    line_end = max(X(left_straps[-1][1]), riser[0], riser[1], key=lambda value: direction * value)

    # Connect the reference resistor from the bases down to the bias input line
    reference = resistor(role["reference_resistor"])
    assert base_low < reference["top"][0] < base_high, "reference resistor must end on the base strap"
    rect("M1", X(right_straps[-1][0]), reference["top"][0], reference["inner"], reference["top"][1])
    rect("M1", *corners(reference["x"], (REFERENCE_LINE[0], reference["bottom"][1])))
    stack("M1", "M3", *corners(reference["x"], REFERENCE_LINE))
    line_end = max(line_end, reference["inner"], key=lambda value: direction * value)
    line_start = min(X(PAD_X - 1.0), base_feed["x"][0] - 0.3, base_feed["x"][1] + 0.3, key=lambda value: direction * value)
    rect("M3", line_start, REFERENCE_LINE[0], line_end, REFERENCE_LINE[1])

    # Connect the emitter resistor from the reference emitters down to the ground line
    emitter_resistor = resistor(role["emitter_resistor"])
    tie = (emitter_low + emitter_high) / 2
    rect("M2", X(column_places[0] - 0.4), tie - 0.3, emitter_resistor["inner"], tie + 0.3)
    rect("M1", *corners(emitter_resistor["x"], (emitter_resistor["top"][0], tie + 0.3)))
    vias("M1", *corners(emitter_resistor["x"], (tie - 0.3, tie + 0.3)))
    rect("M1", *corners(emitter_resistor["x"], (GROUND_LINE[0], emitter_resistor["bottom"][1])))
    vias("M1", *corners(emitter_resistor["x"], GROUND_LINE))
    found["ground"] = emitter_resistor["x"]
    return found


print("drawing stage 1 and stage 2")
roles = ["inputs", "cascodes", "references", "emitter_resistor", "reference_resistor", "base_feed",
         "reference_bypass", "cascode_feed", "cascode_bypass", "supply_bypass"]
first = stage(dict(zip(roles, ["xq1", "xq2", "xqr1", "xrre1", "xrr1", "xrb1", "xcr1", "xrk1", "xck1", "xck1s"]),
                   base_port=True), +1)
second = stage(dict(zip(roles, ["xq3", "xq4", "xqr2", "xrre2", "xrr2", "xrb2", "xcr2", "xrk2", "xck2", "xck2s"]),
                    base_port=False), -1)

# Input DC block in the lower left corner
cin = place("xcin")

# Interstage DC block beside the stage-2 base pad, joined on Metal5
cc = place("xcc")
b2_x, b2_y = second["base"]
rect("M5", b2_x, b2_y - 0.63, cc["mim"][0], b2_y + 0.63)

# Stage-1 supply feed and decoupling
rd1 = place("xrd1")
cd1 = place("xcd1")
stack("M1", "TM1", rd1["x"][0] - 0.02, rd1["bottom"][0] - 1.8, rd1["x"][1] + 0.02, rd1["bottom"][1])
rect("TM1", cd1["plate"][2] - 0.5, rd1["bottom"][0] - 1.8, rd1["x"][0], rd1["bottom"][1])
rect("M5", rd1["x"][1] - 0.5, rd1["bottom"][0] - 1.8, first["supply_bypass"][0], rd1["bottom"][1])
stack("M1", "TM2", rd1["x"][0] - 0.02, rd1["top"][0], rd1["x"][1] + 0.02, rd1["top"][0] + 2.1)

# Stage-2 supply feed and decoupling
rd2 = place("xrd2")
cd2 = place("xcd2")
stack("M1", "TM1", rd2["x"][0] - 0.02, rd2["bottom"][0] - 1.8, rd2["x"][1] + 0.02, rd2["bottom"][1])
rect("TM1", rd2["x"][1], rd2["bottom"][0] - 1.8, cd2["plate"][0] + 0.5, rd2["bottom"][1])
rect("M5", second["supply_bypass"][2], rd2["bottom"][0] - 1.8, rd2["x"][0] + 0.5, rd2["bottom"][1])
stack("M1", "TM2", rd2["x"][0] - 0.02, rd2["top"][0], rd2["x"][1] + 0.02, rd2["top"][0] + 2.1)

# Supply line along the top
SUPPLY = (max(rd1["top"][0], rd2["top"][0]) + 2.8, max(rd1["top"][0], rd2["top"][0]) + 6.8)
rect("TM2", rd1["x"][0] - 0.02, rd1["top"][0], rd1["x"][1] + 0.02, SUPPLY[1])
rect("TM2", rd2["x"][0] - 0.02, rd2["top"][0], rd2["x"][1] + 0.02, SUPPLY[1])
rect("TM2", rd1["x"][0] - 0.02, SUPPLY[0], rd2["x"][1] + 0.02, SUPPLY[1])

# Output DC block beside the stage-2 collector pad
cout = place("xcout")
c2_x, c2_y = second["collector"]
rect("TM1", c2_x, c2_y - 1.0, cout["plate"][2], c2_y + 1.0)

# Damping resistor and trap capacitor on their shared return
rdamp = place("xrdamp")
cdamp = place("xcdamp")
stack("M1", "M5", rdamp["x"][0] - 0.02, cdamp["mim"][3] + 0.2, rdamp["x"][1] + 0.02, rdamp["bottom"][1])
stack("M1", "TM2", rdamp["x"][0] - 0.02, rdamp["top"][0], rdamp["x"][1] + 0.02, rdamp["top"][0] + 2.1)

# VBE multiplier: lower divider arm beside the device, upper arm below it down to the riser of
# the multiplier bypass, collector resistor up to the cascode bias line
print("drawing the multiplier, bypasses and ground")
qv_x, qv_y = DEVICES["xqv"][2]
qv = NPN[DEVICES["xqv"][1]["nx"]]
npn_at(DEVICES["xqv"][1]["nx"], qv_x, qv_y)
rv1b = place("xrv1b")
rv1a = place("xrv1a")
rv2 = place("xrv2")
qv_base = (qv_x + qv["base"].left, qv_y + qv["base"].bottom, qv_x + qv["base"].right, qv_y + qv["base"].top)
rect("M1", *corners(rv2["x"], (rv2["top"][0], qv_base[3])))
rect("M1", qv_base[2] - 0.3, qv_base[1], rv2["x"][1], qv_base[3])
rect("M1", *corners(rv1b["x"], (rv1b["top"][0], qv_base[3])))
rect("M1", rv1b["x"][0], qv_base[1], qv_base[0] + 0.3, qv_base[3])
rect("M1", *corners(rv1b["x"], (rv1a["top"][0], rv1b["bottom"][1])))
RISER = (XC - 5.0, XC - 3.3)
stack("M1", "TM1", RISER[0], rv1a["bottom"][0] - 0.5, RISER[1], rv1a["bottom"][1] + 1.2)
rect("M1", RISER[1], rv1a["bottom"][0], rv1a["x"][1], rv1a["bottom"][1])
rqv = place("xrqv")
rect("M1", *corners(rqv["x"], (qv_y + qv["collector"].top - 0.1, rqv["bottom"][1])))
rect("M1", *corners(rqv["x"], (rqv["top"][0], BIAS_LINE[1])))
stack("M1", "M3", rqv["x"][0], BIAS_LINE[0], rqv["x"][1], BIAS_LINE[1])

# Cascode bias line from feed to feed, and its riser down to the multiplier bypass
cvc = place("xcvc")
rect("M3", min(first["feed"]), BIAS_LINE[0], max(second["feed"]), BIAS_LINE[1])
stack("M3", "TM1", RISER[0], BIAS_LINE[0] - 0.55, RISER[1], BIAS_LINE[1] + 0.55)
rect("TM1", RISER[0], cvc["plate"][3] - 0.5, RISER[1], BIAS_LINE[1] + 0.55)

# Ground line: reference emitter resistors, multiplier emitter and divider, substrate tap
rect("M2", first["ground"][0], GROUND_LINE[0], second["ground"][1], GROUND_LINE[1])
rect("M2", qv_x - 0.4, GROUND_LINE[0], qv_x + 0.4, qv_y + qv["emitter"].top)
rect("M1", *corners(rv2["x"], (GROUND_LINE[0], rv2["bottom"][1])))
vias("M1", *corners(rv2["x"], GROUND_LINE))
tap_x, tap_y = DEVICES["tap"][2]
top.add(gdstk.Reference(PCELLS["tap"], (tap_x, tap_y)))
vias("M1", tap_x + 0.2, GROUND_LINE[0], tap_x + 1.8, GROUND_LINE[1])

# Merge the bottom plates of the reference and multiplier bypasses into one return
bypasses = [first["reference_bypass"], cvc["mim"], second["reference_bypass"]]
rect("M5", bypasses[0][0] - 0.6, bypasses[0][1] - 0.6, bypasses[-1][2] + 0.6, bypasses[0][3] + 0.6)

# Label the ports on the top cell
port("pad_in", "TM1", cin["plate"][0] + 1.5, cin["plate"][3] - 1.5)
port("match_in", "M5", (cin["mim"][0] + cin["mim"][2]) / 2, cin["mim"][1] - 0.3)
port("b1", "TM2", *first["base"])
port("e1", "TM2", *first["emitter"])
port("c1", "TM2", *first["collector"])
port("vd1", "TM1", (cd1["plate"][0] + cd1["plate"][2]) / 2, (cd1["plate"][1] + cd1["plate"][3]) / 2)
port("couple", "TM1", (cc["plate"][0] + cc["plate"][2]) / 2, (cc["plate"][1] + cc["plate"][3]) / 2)
port("e2", "TM2", *second["emitter"])
port("c2", "TM2", *second["collector"])
port("vd2", "TM1", (cd2["plate"][0] + cd2["plate"][2]) / 2, (cd2["plate"][1] + cd2["plate"][3]) / 2)
port("pad_out", "M5", (cout["mim"][0] + cout["mim"][2]) / 2, cout["mim"][1] - 0.3)
port("damp", "TM2", (rdamp["x"][0] + rdamp["x"][1]) / 2, rdamp["top"][0] + 1.0)
port("trap", "TM1", (cdamp["plate"][0] + cdamp["plate"][2]) / 2, (cdamp["plate"][1] + cdamp["plate"][3]) / 2)
port("rk1", "M5", *first["cascode_return"])
port("rk2", "M5", *second["cascode_return"])
port("rd1", "M5", cd1["mim"][0] - 0.3, (cd1["mim"][1] + cd1["mim"][3]) / 2)
port("rd2", "M5", cd2["mim"][2] + 0.3, (cd2["mim"][1] + cd2["mim"][3]) / 2)
port("rr", "M5", (cvc["mim"][0] + cvc["mim"][2]) / 2, cvc["mim"][3] + 0.3)
port("rt", "M5", (rdamp["x"][0] + rdamp["x"][1]) / 2, cdamp["mim"][3] + 0.4)
port("ib_lna1", "TM1", *first["bias"])
port("ib_lna2", "TM1", *second["bias"])
port("ib_cas", "TM1", XC - 4.15, BIAS_LINE[0])
port("vcc", "TM2", XC, sum(SUPPLY) / 2)
port("gnd", "M2", XC - 3.0, sum(GROUND_LINE) / 2)

# Write the layout
GDS.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(GDS))
print(f"wrote {GDS.relative_to(ROOT)}")

# Report the drawn lengths that cells/lna.sp gives its line models
rdamp_end = (rdamp["x"][0], rdamp["bottom"][0], rdamp["x"][1], rdamp["bottom"][1])
lengths = {
    "rk1": reach(first["cascode_bypass"], ports["rk1"]),
    "rk2": reach(second["cascode_bypass"], ports["rk2"]),
    "rd1": reach(cd1["mim"], ports["rd1"]),
    "rd2": reach(cd2["mim"], ports["rd2"]),
    "rr": max(reach(box, ports["rr"]) for box in bypasses),
    "rt": max(reach(cdamp["mim"], ports["rt"]), reach(rdamp_end, ports["rt"])),
}
for net in lengths:
    print(f"return {net}: {lengths[net]:.1f} um from the capacitor or resistor to the port")
for net, found in (("e1", first), ("e2", second)):
    rise = max(abs(ports[net][1] - row) for row in found["emitter_rows"])
    print(f"emitter {net}: {rise:.1f} um from the port to each input centre, "
          f"{rise + found['emitter_half']:.1f} um to the farthest emitter")
for net, found in (("k1", first), ("k2", second)):
    print(f"cascode bypass {net}: every cascode base within {found['bypass_reach']:.1f} um of both halves")


# Draw a small picture of the core with its port names
def picture():
    import klayout.lay as lay

    view = lay.LayoutView()
    for key, value in {"background-color": "#ffffff", "grid-visible": "false", "text-font": "1",
                       "default-text-size": "2", "text-color": "#000000"}.items():
        view.set_config(key, value)
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(KIT / "libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()
    shown = {1, 8, 10, 30, 50, 67, 126, 134, 36, 128}
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source_layer in shown and node.source_datatype in (0, 25)
        layers.next()
    box = top.bounding_box()
    view.zoom_box(kdb.DBox(box[0][0] - 6, box[0][1] - 4, box[1][0] + 6, box[1][1] + 4))
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), 1000, 700)
    print(f"wrote {PNG.relative_to(ROOT)}")


picture()
