import json
import os
import subprocess
from pathlib import Path

# mos devices: model, drain, gate, source, w (um), l (um), ng, pieces
# even source/drain stripes take the first net; a device in pieces is split for a common-centroid row
DEVICES = {
    "xmn1": ("nmos", "x", "vcn", "c1", 11, 1, 2, 1),
    "xmn2": ("nmos", "g", "vcn", "c2", 11, 1, 2, 1),
    "xma": ("pmos", "avdd", "g", "da", 32, 10, 4, 2),
    "xmb": ("pmos", "avdd", "g", "db", 32, 10, 4, 2),
    "xmca": ("pmos", "pa", "vcp", "da", 16, 0.5, 2, 2),
    "xmcb": ("pmos", "pb", "vcp", "db", 16, 0.5, 2, 2),
    "xsa1": ("pmos", "x", "gsw", "pa", 9, 0.5, 1, 1),
    "xsb1": ("pmos", "g", "gsw", "pb", 9, 0.5, 1, 1),
    "xsa2": ("pmos", "g", "gswb", "pa", 9, 0.5, 1, 1),
    "xsb2": ("pmos", "x", "gswb", "pb", 9, 0.5, 1, 1),
    "xdummy": ("pmos", "x", "gsw", "x", 5, 0.5, 1, 1),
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

# rows, left to right; name/k is piece k of a split device
NMOS_ROW = ["xmn1", "xmn2", "xmclamp", "xmsen", "xisw", "xdsw", "xiswb", "xdswb", "xminj", "xming", "xmpd"]
PMOS_ROW = ["xma/0", "xmb/0", "xmb/1", "xma/1", "xmca/0", "xmcb/0", "xmcb/1", "xmca/1",
            "xsa1", "xsb1", "xsa2", "xsb2", "xdummy", "xipsw", "xdpsw", "xipswb", "xdpswb",
            "xmxup", "xmd1", "xmd2", "xmhi", "xmpu"]
ROW_GAP = 2.0

# channel tracks, bottom to top
TRACKS = ["vss", "c1", "c2", "vbg", "vcn", "x", "g", "st", "ok", "nsw", "nswb", "gsw", "gswb",
          "swap", "swapb", "n1", "pa", "pb", "da", "db", "vcp", "avdd"]
PORTS = ["avdd", "vss", "vbg", "x", "g", "da", "db", "vcp", "vcn", "swap", "swapb"]
TRUNKS = {"vbg": 1.5, "c2": 2.3, "c1": 3.1, "vss": 3.9, "avdd": 4.7}
PORT_X = 0.6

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


# device cells from the kit's pcells

def piece_cell(name):
    model, *_, w, l, ng, pieces = DEVICES[name]
    return f"core_{model}_w{w / pieces:g}_l{l:g}_ng{ng // pieces}".replace(".", "p")


def variants():
    found = {"core_rsil": ("rsil", {"w": f"{RSIL_W:g}u", "l": f"{RSIL_L:g}u"})}
    for name, (model, *_, w, l, ng, pieces) in DEVICES.items():
        if ng % pieces:
            raise SystemExit(f"{name}: ng={ng} does not split into {pieces} pieces")
        found[piece_cell(name)] = (model + "HV", {"w": f"{w / pieces:g}u", "l": f"{l:g}u", "ng": str(ng // pieces)})
    return found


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
    """Run this file under klayout for the device cells, which only KLayout's own Python can generate."""
    requests = PCELL_GDS.with_suffix(".json")
    text = json.dumps(variants(), indent=1, sort_keys=True)
    if PCELL_GDS.exists() and requests.exists() and requests.read_text() == text:
        return
    PCELL_GDS.parent.mkdir(parents=True, exist_ok=True)
    pending = requests.with_suffix(".pending.json")
    pending.write_text(text)
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT / "libs.tech/klayout"))
    subprocess.run(["klayout", "-zz", "-r", str(Path(__file__).resolve()), "-rd", f"pcells={PCELL_GDS}", "-rd", f"requests={pending}"],
                   check=True, env=environment)
    pending.rename(requests)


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


def tap(x0, y0, x1, y1, p_type):
    box(ACTIV, x0, y0, x1, y1)
    if p_type:
        box(PSD, x0 - 0.03, y0 - 0.03, x1 + 0.03, y1 + 0.03)
    box(METAL[1], x0, y0, x1, y1)
    columns, rows = (int((size - 0.32) / 0.36) + 1 for size in (x1 - x0, y1 - y0))
    for i in range(columns):
        for j in range(rows):
            x = (x0 + x1) / 2 + (i - (columns - 1) / 2) * 0.36
            y = (y0 + y1) / 2 + (j - (rows - 1) / 2) * 0.36
            box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


def label(net, level, x, y):
    box(METAL[level], x - 0.19, y - 0.19, x + 0.19, y + 0.19, datatype=2)
    top.add(gdstk.Label(net, (snap(x), snap(y)), layer=METAL[level], texttype=25))


def shapes(cell, layer):
    merged = gdstk.boolean(cell.get_polygons(layer=layer, datatype=0), [], "or")
    return sorted(tuple(low) + tuple(high) for low, high in (polygon.bounding_box() for polygon in merged))


def extent(cell, layer):
    found = shapes(cell, layer)
    return min(b[0] for b in found), min(b[1] for b in found), max(b[2] for b in found), max(b[3] for b in found)


# hbt array

def hbt_array(x_left, y_bottom, emitter_buses, bus_left):
    pitch_x, pitch_y = HBT_PITCH
    units = {}
    # the kit cell's origin is 3.35 um in from its left side and 3.33 um up from its bottom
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
            units[column, row] = (x, y, kind)
    right = x_left + HBT_COLUMNS * pitch_x
    top_edge = y_bottom + HBT_ROWS * pitch_y
    last_column, last_row = HBT_COLUMNS - 1, HBT_ROWS - 1

    # dummy ring: collector, base and emitter shorted on metal1
    for x, y, kind in units.values():
        if kind == "dummy":
            box(METAL[1], x - 0.35, y - 1.26, x + 0.35, y + 1.25)
    for row in (0, last_row):
        y = units[0, row][1]
        box(METAL[1], x_left - 0.6, y - 1.26, right + 0.6, y - 1.02)
    for column in (0, last_column):
        x = units[column, 0][0]
        box(METAL[1], x - 0.35, units[column, 0][1] - 1.26, x + 0.35, units[column, last_row][1] + 1.25)

    # bases on a metal1 strip a row
    for row in range(1, last_row):
        y = units[1, row][1]
        box(METAL[1], units[1, row][0] - 3.35, y - 1.26, units[last_column - 1, row][0] + 3.35, y - 1.02)

    # columns: collector and base up on metal2, emitter down on metal3
    buses = {"vbg": top_edge + 0.8, "c2": top_edge + 1.6, "c1": top_edge + 2.4}
    for column in range(1, last_column):
        x, first, kind = units[column, 1]
        collector, emitter = ("c2", "e") if kind == "q2" else ("c1", "e1")
        for row in range(1, last_row):
            y = units[column, row][1]
            box(METAL[1], x + 0.9, y + 1.01, x + 2.4, y + 1.25)
            via(1, x + 2.1, y + 1.13)
            via(1, x - 2.0, y - 1.14)
            for dy in (-0.42, 0, 0.42):
                box(CUT[2], x - 0.095, y + dy - 0.095, x + 0.095, y + dy + 0.095)
        vwire(2, x + 2.1, first + 1.13, buses[collector] + 0.19)
        via(2, x + 2.1, buses[collector])
        vwire(2, x - 2.0, first - 1.14, buses["vbg"] + 0.19)
        via(2, x - 2.0, buses["vbg"])
        vwire(3, x, emitter_buses[emitter] - 0.19, units[column, last_row - 1][1] + 0.6, width=0.38)
        via(3, x, emitter_buses[emitter])
    for y in buses.values():
        hwire(3, bus_left, units[last_column - 1, 1][0] + 2.5, y)
    ends = {emitter: max(x for x, _, kind in units.values() if kind == unit) + 0.19 for emitter, unit in (("e", "q2"), ("e1", "q1"))}
    return {"right": right, "top": top_edge, "buses": buses, "emitter_ends": ends,
            "dummy_tie": (x_left - 0.6, units[0, last_row][1] - 1.14)}


# resistor strings

def resistor_order():
    count = R1_UNITS + R2_UNITS
    r1_places = {round((k + 0.5) * count / R1_UNITS - 0.5) for k in range(R1_UNITS)}
    units = ["r1" if place in r1_places else "r2" for place in range(count)]
    return ["dummy"] * R_DUMMIES + units + ["dummy"] * R_DUMMIES


def resistor_array(x_left, y_body, tracks):
    places = {"r1": [], "r2": [], "dummy": []}
    for index, kind in enumerate(resistor_order()):
        x = x_left + index * R_PITCH
        top.add(gdstk.Reference(rsil_cell, (x, y_body)))
        places[kind].append(x + RSIL_W / 2)
    heads = {"bottom": y_body - 0.2, "top": y_body + RSIL_L + 0.2}

    def stub(x, end, y):
        box(METAL[1], x - 0.25, min(heads[end], y - 0.195), x + 0.25, max(heads[end], y + 0.195))
        via(1, x, y)

    # strings: joints alternate between top and bottom heads
    ends = {"e1": [], "e": []}
    for kind, first, last in (("r1", "e1", "e"), ("r2", "e", "vss")):
        xs = places[kind]
        for k in range(len(xs) - 1):
            end = "top" if k % 2 == 0 else "bottom"
            stub(xs[k], end, tracks[f"{kind}_{end}"])
            stub(xs[k + 1], end, tracks[f"{kind}_{end}"])
            hwire(2, xs[k], xs[k + 1], tracks[f"{kind}_{end}"], width=0.3)
        stub(xs[0], "bottom", tracks[first])
        ends[first].append(xs[0])
        stub(xs[-1], "bottom" if len(xs) % 2 == 0 else "top", tracks[last])
        if last != "vss":
            ends[last].append(xs[-1])

    # dummies: both heads on vss, bottom ones through a strap on the outer side
    sides = []
    for group, side in ((places["dummy"][:R_DUMMIES], -1), (places["dummy"][R_DUMMIES:], 1)):
        outer = min(group) - 1.5 if side < 0 else max(group) + 1.5
        for x in group:
            stub(x, "top", tracks["vss"])
        box(METAL[1], min(outer, *group) - 0.25, heads["bottom"] - 0.13, max(outer, *group) + 0.25, heads["bottom"] + 0.13)
        box(METAL[1], outer - 0.25, heads["bottom"] - 0.13, outer + 0.25, tracks["vss"] + 0.195)
        via(1, outer, tracks["vss"])
        sides.append(outer)
    hwire(2, sides[0] - 0.2, sides[1] + 0.2, tracks["vss"], width=0.3)
    return sides, ends


# mos rows

def mos_device(name, origin, gate_up):
    """Place one piece and return its pins and outline. The kit's pcell leaves the gates without contacts,
    so a poly bar on the channel side joins the fingers and takes one contact past the active."""
    _, drain, gate, source, *_ = DEVICES[name]
    cell = device_cells[piece_cell(name)]
    x0, y0 = origin
    top.add(gdstk.Reference(cell, (x0, y0)))
    left, bottom, right, high = (a + b for a, b in zip(extent(cell, ACTIV), (x0, y0, x0, y0)))
    fingers = [(b[0] + x0, b[2] + x0) for b in shapes(cell, GATPOLY) if b[1] + y0 < bottom and b[3] + y0 > high]
    stripes = [(b[0] + b[2]) / 2 + x0 for b in shapes(cell, METAL[1])]
    side, edge = (1, high) if gate_up else (-1, bottom)
    for fx0, fx1 in fingers:
        box(GATPOLY, fx0, edge, fx1, edge + side * 0.65)
    box(GATPOLY, fingers[0][0], edge + side * 0.25, right + 0.75, edge + side * 0.65)
    gx, gy = right + 0.5, edge + side * 0.45
    box(CONT, gx - 0.08, gy - 0.08, gx + 0.08, gy + 0.08)
    y_pin = edge - side * 0.25 if high - bottom >= 0.6 else (high + bottom) / 2
    pins = [(gate, gx, gy)] + [(drain if index % 2 == 0 else source, x, y_pin) for index, x in enumerate(stripes)]
    return pins, (left, bottom, right + 0.75, high)


def mos_row(names, x, y_edge, gate_up):
    pins, outlines = [], []
    for entry in names:
        name = entry.partition("/")[0]
        activ = extent(device_cells[piece_cell(name)], ACTIV)
        found, outline = mos_device(name, (x - activ[0], y_edge - (activ[3] if gate_up else activ[1])), gate_up)
        pins += found
        outlines.append(outline)
        x = outline[2] + ROW_GAP
    return pins, outlines


def check_rows():
    for model, row in (("nmos", NMOS_ROW), ("pmos", PMOS_ROW)):
        for name, (kind, *_, pieces) in DEVICES.items():
            count = sum(entry.partition("/")[0] == name for entry in row)
            if count != (pieces if kind == model else 0):
                raise SystemExit(f"{name} has {count} places in the {model} row, and {pieces} pieces")


def main():
    global gdstk, top, npn, rsil_cell, device_cells
    import gdstk

    check_rows()
    build_pcells()
    kit = {cell.name: cell for cell in gdstk.read_gds(str(KIT / "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")).cells}
    npn = kit["npn13G2"]
    device_cells = {cell.name: cell for cell in gdstk.read_gds(str(PCELL_GDS)).cells}
    rsil_cell = device_cells["core_rsil"]
    top = gdstk.Cell("core")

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
    hbt = hbt_array(stack_x + 2.5, 3.0, {"e": tracks["e"], "e1": tracks["e1"]}, TRUNKS["vbg"] - 0.4)
    for net in ("e", "e1"):
        hwire(4, stack_x - 0.195, hbt["emitter_ends"][net], tracks[net])

    # substrate tie across both arrays
    spine = hbt["top"] + 3.4
    tap(TRUNKS["vss"] - 0.5, spine, hbt["right"] + 1.0, spine + 1.0, True)
    for x in sides:
        box(METAL[1], x - 0.25, tracks["vss"], x + 0.25, spine + 0.5)
    tie_x, tie_y = hbt["dummy_tie"]
    box(METAL[1], tie_x - 0.3, tie_y - 0.12, tie_x + 0.3, spine + 0.5)
    stack(1, 4, TRUNKS["vss"], spine + 0.5)

    # nmos row, gates up
    n_top = spine + 3.0 + max(b[3] - b[1] for b in (extent(device_cells[piece_cell(name)], ACTIV) for name in NMOS_ROW))
    n_pins, n_outlines = mos_row(NMOS_ROW, 7.0, n_top, True)
    box(TGO, n_outlines[0][0] - 0.8, min(o[1] for o in n_outlines) - 0.8, n_outlines[-1][2] + 0.5, n_top + 0.95)

    # pmos row above the channel, gates down
    track_y = {net: n_top + 1.45 + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    p_bottom = track_y[TRACKS[-1]] + 1.45
    p_pins, p_outlines = mos_row(PMOS_ROW, 7.0, p_bottom, False)
    p_top = max(o[3] for o in p_outlines)
    p_right = p_outlines[-1][2]
    box(TGO, p_outlines[0][0] - 0.8, p_bottom - 0.95, p_right + 0.5, p_top + 0.8)

    # n-well and its avdd tie
    tap_y = p_top + 1.8
    box(NWELL, TRUNKS["avdd"] - 0.9, p_bottom - 1.3, p_right + 1.2, tap_y + 1.6)
    tap(TRUNKS["avdd"] - 0.4, tap_y, p_right + 0.6, tap_y + 1.0, False)
    stack(1, 4, TRUNKS["avdd"], tap_y + 0.5)
    vwire(4, TRUNKS["avdd"], track_y["avdd"] - 0.195, tap_y + 0.5, width=0.38)
    via(3, TRUNKS["avdd"], track_y["avdd"])

    # trunks up from the hbt buses and the substrate tie
    for net in ("vbg", "c2", "c1"):
        via(3, TRUNKS[net], hbt["buses"][net])
        vwire(4, TRUNKS[net], hbt["buses"][net] - 0.195, track_y[net] + 0.195, width=0.38)
        via(3, TRUNKS[net], track_y[net])
    vwire(4, TRUNKS["vss"], spine + 0.3, track_y["vss"] + 0.195, width=0.38)
    via(3, TRUNKS["vss"], track_y["vss"])

    # channel: metal2 up from nmos pins, metal4 down from pmos pins, metal3 tracks
    spans = {net: [TRUNKS[net]] if net in TRUNKS else [] for net in TRACKS}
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
    for net in PORTS:
        spans[net].append(PORT_X)
        label(net, 3, PORT_X, track_y[net])
    for net, xs in spans.items():
        hwire(3, min(xs) - 0.195, max(xs) + 0.195, track_y[net])

    library = gdstk.Library("core", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    OUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(OUT))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{OUT.relative_to(ROOT)}: core {x1 - x0:.1f} x {y1 - y0:.1f} um")


if "pcells" in globals():
    make_pcells(pcells, requests)  # noqa: F821 (set by klayout -rd)
elif __name__ == "__main__":
    main()
