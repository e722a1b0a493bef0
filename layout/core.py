import json
import os
import subprocess
import sys
from pathlib import Path

# mos devices: model, drain, gate, source, w (um), l (um), ng, pieces
# even source/drain stripes take the first net; pieces split a device for the common-centroid rows
DEVICES = {
    "xmn1": ("nmos", "x", "vcn", "c1", 11, 1, 2, 1),
    "xmn2": ("nmos", "g", "vcn", "c2", 11, 1, 2, 1),
    "xma": ("pmos", "avdd", "g", "da", 32, 10, 4, 2),
    "xmb": ("pmos", "avdd", "g", "db", 32, 10, 4, 2),
    "xmca": ("pmos", "pa", "vcp", "da", 16, 0.5, 2, 2),
    "xmcb": ("pmos", "pb", "vcp", "db", 16, 0.5, 2, 2),
    "xsa1": ("pmos", "x", "gsw", "pa", 6, 0.5, 1, 1),
    "xsb1": ("pmos", "g", "gsw", "pb", 6, 0.5, 1, 1),
    "xsa2": ("pmos", "g", "gswb", "pa", 6, 0.5, 1, 1),
    "xsb2": ("pmos", "x", "gswb", "pb", 6, 0.5, 1, 1),
    "xisw": ("nmos", "nsw", "swap", "vss", 0.5, 0.45, 1, 1),
    "xipsw": ("pmos", "nsw", "swap", "avdd", 1, 0.45, 1, 1),
    "xdsw": ("nmos", "gsw", "nsw", "vss", 0.3, 3, 1, 1),
    "xdpsw": ("pmos", "gsw", "nsw", "avdd", 4, 0.45, 1, 1),
    "xiswb": ("nmos", "nswb", "swapb", "vss", 0.5, 0.45, 1, 1),
    "xipswb": ("pmos", "nswb", "swapb", "avdd", 1, 0.45, 1, 1),
    "xdswb": ("nmos", "gswb", "nswb", "vss", 0.3, 3, 1, 1),
    "xdpswb": ("pmos", "gswb", "nswb", "avdd", 4, 0.45, 1, 1),
    "xmpu": ("pmos", "st", "vss", "avdd", 0.5, 60, 1, 1),
    "xmsen": ("nmos", "st", "vbg", "vss", 2, 1, 1, 1),
    "xminj": ("nmos", "x", "st", "vss", 0.5, 20, 1, 1),
    "xming": ("nmos", "g", "st", "vss", 0.3, 40, 1, 1),
    "xmhi": ("pmos", "ok", "vbg", "avdd", 0.5, 20, 1, 1),
    "xmpd": ("nmos", "ok", "vbg", "vss", 0.5, 60, 1, 1),
    "xmxup": ("pmos", "x", "ok", "avdd", 2, 1, 1, 1),
    "xmclamp": ("nmos", "avdd", "vcn", "x", 40, 1, 4, 1),
    "xmd1": ("pmos", "n1", "n1", "avdd", 4, 1, 1, 1),
    "xmd2": ("pmos", "x", "x", "n1", 4, 1, 1, 1),
}

# row order, left to right; name/k is piece k of a split device
NMOS_ROW = ["xmn1", "xmn2", "xmclamp", "xmsen", "xisw", "xdsw", "xiswb", "xdswb", "xminj", "xming", "xmpd"]
PMOS_ROW = ["xma/0", "xmb/0", "xmb/1", "xma/1", "xmca/0", "xmcb/0", "xmcb/1", "xmca/1",
            "xsa1", "xsb1", "xsa2", "xsb2", "xipsw", "xdpsw", "xipswb", "xdpswb",
            "xmxup", "xmd1", "xmd2", "xmhi", "xmpu"]

# channel tracks, bottom to top
TRACKS = ["vss", "c1", "c2", "vbg", "vcn", "x", "g", "st", "ok", "nsw", "nswb", "gsw", "gswb",
          "swap", "swapb", "n1", "pa", "pb", "da", "db", "vcp", "avdd"]
PORTS = ["avdd", "vss", "vbg", "x", "g", "da", "db", "vcp", "vcn", "swap", "swapb"]

R1_UNITS, R2_UNITS, R_DUMMIES = 12, 45, 2
RSIL_W, RSIL_L, R_PITCH = 1, 64, 2.0
HBT_COLUMNS, HBT_ROWS = 20, 10
HBT_PITCH = (6.7, 7.11)

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
PCELL_GDS = ROOT / "build/devices/pcells.gds"
OUT = ROOT / "build/gds/core.gds"

METAL = {1: 8, 2: 10, 3: 30, 4: 50}
CUT = {1: 19, 2: 29, 3: 49}
ACTIV, GATPOLY, CONT, PSD, NWELL, TGO = 1, 5, 6, 14, 31, 44
GRID = 0.005
TRACK_PITCH, TRACK_WIDTH, STUB_WIDTH = 0.8, 0.38, 0.3


def variants():
    """{cell name: (pcell, parameters)} of every drawn device piece."""
    found = {}
    for model, *_, w, l, ng, pieces in DEVICES.values():
        found[piece_cell(model, w, l, ng, pieces)] = (model + "HV", {"w": f"{w / pieces:g}u", "l": f"{l:g}u", "ng": str(ng // pieces)})
    found["core_rsil"] = ("rsil", {"w": f"{RSIL_W:g}u", "l": f"{RSIL_L:g}u"})
    return found


def piece_cell(model, w, l, ng, pieces):
    return f"core_{model}_w{w / pieces:g}_l{l:g}_ng{ng // pieces}".replace(".", "p")


def make_pcells(gds, requests):
    import pya

    layout = pya.Layout()
    layout.dbu = 0.001
    wanted = []
    for name, (pcell, parameters) in json.loads(Path(requests).read_text()).items():
        cell = layout.create_cell(name)
        variant = layout.create_cell(pcell, "SG13_dev", parameters)
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(True)
        wanted.append(cell.cell_index())
    for index in [cell.cell_index() for cell in layout.each_cell() if cell.cell_index() not in wanted]:
        layout.delete_cell(index)
    layout.write(gds)


def build_pcells():
    requests = PCELL_GDS.with_suffix(".json")
    text = json.dumps(variants(), indent=1, sort_keys=True)
    if PCELL_GDS.exists() and requests.exists() and requests.read_text() == text:
        return
    PCELL_GDS.parent.mkdir(parents=True, exist_ok=True)
    requests.write_text(text)
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech/klayout"))
    subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).resolve()), "-rd", f"pcells={PCELL_GDS}", "-rd", f"requests={requests}"],
                   check=True, env=environment)


# drawing primitives

def snap(value):
    return round(value / GRID) * GRID


def box(layer, x0, y0, x1, y1, datatype=0):
    top.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))), (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer, datatype=datatype))


def hwire(level, x0, x1, y, width=TRACK_WIDTH):
    box(METAL[level], x0, y - width / 2, x1, y + width / 2)


def vwire(level, x, y0, y1, width=STUB_WIDTH):
    box(METAL[level], x - width / 2, y0, x + width / 2, y1)


def via(level, x, y):
    box(CUT[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for metal in (level, level + 1):
        box(METAL[metal], x - 0.195, y - 0.195, x + 0.195, y + 0.195)


def stack(low, high, x, y):
    for level in range(low, high):
        via(level, x, y)


def contacts(x0, y0, x1, y1, inset=0.08):
    """a grid of contacts inside a box, 0.16 square at a pitch of 0.36"""
    columns = max(1, int((x1 - x0 - 2 * inset - 0.16) / 0.36) + 1)
    rows = max(1, int((y1 - y0 - 2 * inset - 0.16) / 0.36) + 1)
    left = (x0 + x1) / 2 - (columns - 1) * 0.18
    bottom = (y0 + y1) / 2 - (rows - 1) * 0.18
    for i in range(columns):
        for j in range(rows):
            x, y = left + i * 0.36, bottom + j * 0.36
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def tap(x0, y0, x1, y1, p_type):
    box(ACTIV, x0, y0, x1, y1)
    if p_type:
        box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    contacts(x0, y0, x1, y1)
    box(METAL[1], x0, y0, x1, y1)


def label(net, level, x, y, width=0.38):
    box(METAL[level], x - width / 2, y - width / 2, x + width / 2, y + width / 2, datatype=2)
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level], texttype=25))


def shapes(cell, layer):
    """bounding boxes of the merged shapes of one layer, sorted"""
    merged = gdstk.boolean(cell.get_polygons(layer=layer, datatype=0), [], "or")
    return sorted(tuple(low) + tuple(high) for low, high in (polygon.bounding_box() for polygon in merged))


def extent(cell, layer):
    found = shapes(cell, layer)
    return (min(b[0] for b in found), min(b[1] for b in found), max(b[2] for b in found), max(b[3] for b in found))


# hbt array

def hbt_array(x_left, y_bottom, emitter_buses, bus_left):
    """Q2 in the two middle columns, Q1 on either side, a ring of shorted dummies; returns buses and ends"""
    pitch_x, pitch_y = HBT_PITCH
    centres = {}
    for column in range(HBT_COLUMNS):
        for row in range(HBT_ROWS):
            x, y = x_left + 3.35 + column * pitch_x, y_bottom + 3.33 + row * pitch_y
            top.add(gdstk.Reference(npn, (x, y)))
            if row in (0, HBT_ROWS - 1) or column in (0, HBT_COLUMNS - 1):
                kind = "dummy"
            elif abs(column - (HBT_COLUMNS - 1) / 2) < 1:
                kind = "q2"
            else:
                kind = "q1"
            centres[column, row] = (x, y, kind)
    right = x_left + HBT_COLUMNS * pitch_x
    top_edge = y_bottom + HBT_ROWS * pitch_y

    # dummies: collector, base and emitter shorted on metal1, ring tied to vss
    for (column, row), (x, y, kind) in centres.items():
        if kind == "dummy":
            box(METAL[1], x - 0.35, y - 1.26, x + 0.35, y + 1.25)
    for row in (0, HBT_ROWS - 1):
        y = centres[0, row][1]
        box(METAL[1], x_left - 0.6, y - 1.26, right + 0.6, y - 1.02)
    for column in (0, HBT_COLUMNS - 1):
        x = centres[column, 0][0]
        box(METAL[1], x - 0.35, centres[column, 0][1] - 1.26, x + 0.35, centres[column, HBT_ROWS - 1][1] + 1.25)

    # bases: one metal1 strip a row, metal2 straps a column
    for row in range(1, HBT_ROWS - 1):
        y = centres[1, row][1]
        box(METAL[1], centres[1, row][0] - 3.35, y - 1.26, centres[HBT_COLUMNS - 2, row][0] + 3.35, y - 1.02)

    buses = {"vbg": top_edge + 0.8, "c2": top_edge + 1.6, "c1": top_edge + 2.4}
    active_rows = range(1, HBT_ROWS - 1)
    for column in range(1, HBT_COLUMNS - 1):
        x, _, kind = centres[column, 1]
        collector, emitter = ("c2", "e") if kind == "q2" else ("c1", "e1")
        first, last = centres[column, 1][1], centres[column, HBT_ROWS - 2][1]
        for row in active_rows:
            y = centres[column, row][1]
            box(METAL[1], x + 0.9, y + 1.01, x + 2.4, y + 1.25)
            via(1, x + 2.1, y + 1.13)
            via(1, x - 2.0, y - 1.14)
            for dy in (-0.42, 0, 0.42):
                box(CUT[2], x - 0.095, y + dy - 0.095, x + 0.095, y + dy + 0.095)
        vwire(2, x + 2.1, first + 1.13, buses[collector] + 0.19)
        via(2, x + 2.1, buses[collector])
        vwire(2, x - 2.0, first - 1.14, buses["vbg"] + 0.19)
        via(2, x - 2.0, buses["vbg"])
        vwire(3, x, emitter_buses[emitter] - 0.19, last + 0.6, width=0.38)
        via(3, x, emitter_buses[emitter])
    for net, y in buses.items():
        hwire(3, bus_left, centres[HBT_COLUMNS - 2, 1][0] + 2.5, y)
    q2_right = max(x for x, _, kind in centres.values() if kind == "q2")
    q1_right = max(x for x, _, kind in centres.values() if kind == "q1")
    return {"right": right, "top": top_edge, "buses": buses, "bus_ends": {"e": q2_right + 0.19, "e1": q1_right + 0.19},
            "dummy_tie": (x_left - 0.6, centres[0, HBT_ROWS - 1][1] - 1.14)}


# resistor strings

def resistor_order():
    """unit positions: dummies at both ends, the 12 r1 units spread evenly among the 45 of r2"""
    count = R1_UNITS + R2_UNITS
    r1_places = {round((k + 0.5) * count / R1_UNITS - 0.5) for k in range(R1_UNITS)}
    units = ["r1" if place in r1_places else "r2" for place in range(count)]
    return ["dummy"] * R_DUMMIES + units + ["dummy"] * R_DUMMIES


def resistor_array(x_left, y_body, tracks):
    """each string in series, joints alternating between the top and bottom ends"""
    places = {"r1": [], "r2": [], "dummy": []}
    for index, kind in enumerate(resistor_order()):
        x = x_left + index * R_PITCH
        top.add(gdstk.Reference(rsil_cell, (x, y_body)))
        places[kind].append(x + RSIL_W / 2)
    heads = {"bottom": y_body - 0.2, "top": y_body + RSIL_L + 0.2}

    def stub(x, end, y):
        box(METAL[1], x - 0.25, min(heads[end], y - 0.195), x + 0.25, max(heads[end], y + 0.195))
        via(1, x, y)

    ends = {"e1": [], "e": [], "vss": []}
    for kind, first, last in (("r1", "e1", "e"), ("r2", "e", "vss")):
        xs = places[kind]
        for k in range(len(xs) - 1):
            end = "top" if k % 2 == 0 else "bottom"
            stub(xs[k], end, tracks[f"{kind}_{end}"])
            stub(xs[k + 1], end, tracks[f"{kind}_{end}"])
            hwire(2, xs[k], xs[k + 1], tracks[f"{kind}_{end}"], width=0.3)
        stub(xs[0], "bottom", tracks[first])
        ends[first].append(xs[0])
        last_end = "bottom" if (len(xs) - 2) % 2 == 0 else "top"
        stub(xs[-1], last_end, tracks[last])
        ends[last].append(xs[-1])

    # dummies: both heads on vss through a strap on the outer side
    sides = []
    for group, side in ((places["dummy"][:R_DUMMIES], -1), (places["dummy"][R_DUMMIES:], 1)):
        outer = (min(group) - 1.5) if side < 0 else (max(group) + 1.5)
        for x in group:
            stub(x, "top", tracks["vss"])
        box(METAL[1], min(outer, *group) - 0.25, heads["bottom"] - 0.13, max(outer, *group) + 0.25, heads["bottom"] + 0.13)
        box(METAL[1], outer - 0.25, heads["bottom"] - 0.13, outer + 0.25, tracks["vss"] + 0.195)
        via(1, outer, tracks["vss"])
        sides.append(outer)
    hwire(2, sides[0] - 0.2, sides[1] + 0.2, tracks["vss"], width=0.3)
    return sides, ends


# mos rows

def mos_pins(name, origin, n_side):
    """place one device piece and draw its gate bar; returns [(net, x, y)]"""
    kind, drain, gate, source, w, l, ng, pieces = DEVICES[name]
    cell = device_cells[piece_cell(kind, w, l, ng, pieces)]
    x0, y0 = origin
    top.add(gdstk.Reference(cell, (x0, y0)))
    activ = extent(cell, ACTIV)
    left, bottom, right, high = activ[0] + x0, activ[1] + y0, activ[2] + x0, activ[3] + y0
    fingers = [(b[0] + x0, b[2] + x0) for b in shapes(cell, GATPOLY) if b[1] < activ[1] and b[3] > activ[3]]
    stripes = [(b[0] + b[2]) / 2 + x0 for b in shapes(cell, METAL[1])]
    side = 1 if n_side else -1
    edge = high if n_side else bottom
    for fx0, fx1 in fingers:
        box(GATPOLY, fx0, edge, fx1, edge + side * 0.65)
    box(GATPOLY, fingers[0][0], edge + side * 0.25, right + 0.75, edge + side * 0.65)
    gx, gy = right + 0.5, edge + side * 0.45
    box(CONT, gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    pins = [(gate, gx, gy)]
    y_pin = edge - side * 0.25 if high - bottom >= 0.6 else (high + bottom) / 2
    for index, x in enumerate(stripes):
        pins.append((drain if index % 2 == 0 else source, x, y_pin))
    return pins, (left, bottom, right + 0.75, high)


def mos_row(names, x_start, y_edge, n_side, gap=2.5):
    """devices side by side, their active edges on y_edge; returns pins and the row's extent"""
    pins, x, extents = [], x_start, []
    for entry in names:
        name, _, piece = entry.partition("/")
        cell = device_cells[piece_cell(*entry_size(name))]
        activ = extent(cell, ACTIV)
        origin = (x - activ[0], y_edge - (activ[3] if n_side else activ[1]))
        found, outline = mos_pins(name, origin, n_side)
        pins += found
        extents.append(outline)
        x = outline[2] + gap
    return pins, extents


def main():
    global gdstk, top, npn, rsil_cell, device_cells
    import gdstk

    build_pcells()
    kit = {cell.name: cell for cell in gdstk.read_gds(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")).cells}
    npn = kit["npn13G2"]
    device_cells = {cell.name: cell for cell in gdstk.read_gds(str(PCELL_GDS)).cells}
    rsil_cell = device_cells["core_rsil"]
    top = gdstk.Cell("core")
    trunks = {"vbg": 1.5, "c2": 2.3, "c1": 3.1, "vss": 3.9, "avdd": 4.7}
    port_x = 0.6

    # resistor strings, bottom left
    y_body = 4.4
    tracks = {"e1": 1.0, "e": 1.8, "r1_bottom": 2.6, "r2_bottom": 3.4,
              "r2_top": y_body + RSIL_L + 1.0, "r1_top": y_body + RSIL_L + 1.8, "vss": y_body + RSIL_L + 2.6}
    sides, ends = resistor_array(7.0, y_body, tracks)
    stack_x = sides[1] + 1.0
    for net in ("e", "e1"):
        hwire(2, min(ends[net]), stack_x, tracks[net], width=0.3)
        stack(2, 4, stack_x, tracks[net])

    # hbt array, bottom right
    hbt_left = stack_x + 2.5
    hbt = hbt_array(hbt_left, 3.0, {"e": tracks["e"], "e1": tracks["e1"]}, trunks["vbg"] - 0.4)
    for net in ("e", "e1"):
        hwire(4, stack_x - 0.195, hbt["bus_ends"][net], tracks[net])

    # substrate spine above both arrays
    spine = hbt["top"] + 3.4
    right_edge = hbt["right"] + 1.0
    tap(trunks["vss"] - 0.5, spine, right_edge, spine + 1.0, True)
    for x in sides:
        box(METAL[1], x - 0.25, tracks["vss"], x + 0.25, spine + 0.5)
    tie_x, tie_y = hbt["dummy_tie"]
    box(METAL[1], tie_x - 0.3, tie_y - 0.12, tie_x + 0.3, spine + 0.5)
    stack(1, 4, trunks["vss"], spine + 0.5)

    # nmos row, gate bars up
    nmos_heights = [extent(device_cells[piece_cell(*entry_size(name))], ACTIV) for name in NMOS_ROW]
    n_top = spine + 1.0 + 2.0 + max(b[3] - b[1] for b in nmos_heights)
    n_pins, n_extents = mos_row(NMOS_ROW, 7.0, n_top, True)
    box(TGO, n_extents[0][0] - 0.8, min(e[1] for e in n_extents) - 0.8, n_extents[-1][2] + 0.5, n_top + 0.95)

    # channel tracks between the rows
    track_y = {net: n_top + 1.45 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    p_bottom = track_y[TRACKS[-1]] + 1.45
    p_pins, p_extents = mos_row(PMOS_ROW, 7.0, p_bottom, False)
    p_top = max(e[3] for e in p_extents)
    p_right = max(e[2] for e in p_extents)
    box(TGO, p_extents[0][0] - 0.8, p_bottom - 0.95, p_right + 0.5, p_top + 0.8)

    # n-well with its avdd tie above the pmos row
    tap_y = p_top + 1.8
    box(NWELL, trunks["avdd"] - 0.9, p_bottom - 1.3, p_right + 1.2, tap_y + 1.6)
    tap(trunks["avdd"] - 0.4, tap_y, p_right + 0.6, tap_y + 1.0, False)
    stack(1, 4, trunks["avdd"], tap_y + 0.5)
    vwire(4, trunks["avdd"], track_y["avdd"] - 0.195, tap_y + 0.5, width=0.38)
    via(3, trunks["avdd"], track_y["avdd"])

    # trunks from the hbt buses and the spine
    for net in ("vbg", "c2", "c1"):
        via(3, trunks[net], hbt["buses"][net])
        vwire(4, trunks[net], hbt["buses"][net] - 0.195, track_y[net] + 0.195, width=0.38)
        via(3, trunks[net], track_y[net])
    vwire(4, trunks["vss"], spine + 0.3, track_y["vss"] + 0.195, width=0.38)
    via(3, trunks["vss"], track_y["vss"])

    # stubs: metal2 up from the nmos pins, metal4 down from the pmos pins
    spans = {net: [trunks[net]] if net in trunks else [] for net in TRACKS}
    for net in PORTS:
        spans[net].append(port_x)
    for net, x, y in n_pins:
        via(1, x, y)
        vwire(2, x, y, track_y[net])
        via(2, x, track_y[net])
        spans[net].append(x)
    for net, x, y in p_pins:
        stack(1, 4, x, y)
        vwire(4, x, track_y[net], y)
        via(3, x, track_y[net])
        spans[net].append(x)
    for net, xs in spans.items():
        hwire(3, min(xs) - 0.195, max(xs) + 0.195, track_y[net])
    for net in PORTS:
        label(net, 3, port_x, track_y[net])

    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    box_low, box_high = top.bounding_box()
    print(f"core {box_high[0] - box_low[0]:.1f} x {box_high[1] - box_low[1]:.1f} um -> {OUT.relative_to(ROOT)}")


def entry_size(name):
    kind, *_, w, l, ng, pieces = DEVICES[name]
    return kind, w, l, ng, pieces


if "pcells" in globals():
    make_pcells(pcells, requests)  # noqa: F821
elif __name__ == "__main__":
    main()
