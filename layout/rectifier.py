# Rectifier chain layout from the PDK's SG13_dev PCells: klayout -zz -r layout/rectifier.py
#
# Coupling caps sit in the top row on one merged Metal5 plate (RF), storage caps in the bottom row on a
# Metal5 VSS trunk, and the devices between them, one column and one n-well per main device. Odd chain
# nodes run on Metal3 tracks in the channel above the devices, even nodes in the channel below, and
# Metal4 drops join device pins to their tracks.

import os

import pya

OUT = os.environ.get("RECTIFIER_GDS", "build/gds/rectifier.gds")
WELLS = os.path.splitext(OUT)[0] + "_wells.spice"

STAGES = 6
STAGE_PITCH = 30.0
COUPLING = 26.0
STORAGE = 18.0
MAIN = dict(kind="pmos", w=20.0, l=0.13, ng=2)
BLOCKER = dict(kind="pmosHV", w=100.0, l=0.45, ng=10)
AUX = dict(kind="pmos", w=0.5, l=0.13, ng=1)
UPPER = dict(kind="pmos", w=0.6, l=8.0, ng=1)
LOWER = dict(kind="pmos", w=2.4, l=2.0, ng=1)
GATE_CAP = 5.0

# rows, bottom to top
STORAGE_Y = 0.0
LOW_TRACKS = (21.0, 22.6)
DEVICE_Y = 25.0
TRACK_WIDTH = 0.6

# The gate cap of an inner column stays 1.8 um under the odd tracks, for TopMetal1 space to the
# coupling caps' straps (TM1.b).
INNER_Y = DEVICE_Y + 2.0
ODD_TRACK = INNER_Y + 13.0 + GATE_CAP + 0.6 + 1.8 + TRACK_WIDTH / 2
HIGH_TRACKS = (ODD_TRACK, ODD_TRACK + 1.6)
ROW_TOP = HIGH_TRACKS[0] - 2.0
COUPLING_Y = HIGH_TRACKS[1] + 3.4

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
library = pya.Library.library_by_name("SG13_dev", "sg13g2")
top = layout.create_cell("rectifier")


def layer(number, datatype=0):
    return layout.layer(number, datatype)


ACTIV, POLY, CONT, METAL1, METAL2, METAL3, METAL4, METAL5 = (layer(n) for n in (1, 5, 6, 8, 10, 30, 50, 67))
VIA1, NWELL, THICKOX, TOPMETAL1 = layer(19), layer(31), layer(44), layer(126)


def pcell(name, **parameters):
    declaration = library.layout().pcell_declaration(name)
    return layout.cell(layout.add_pcell_variant(library, declaration.id(), parameters))


def place(cell, x, y, mirror=False):
    transform = pya.DTrans(pya.DTrans.M0 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(cell.cell_index(), transform))


def box(target, x1, y1, x2, y2):
    top.shapes(target).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def stack(bottom, upper, x, y):
    place(pcell("via_stack", b_layer=bottom, t_layer=upper, vn_columns=2, vn_rows=2,
                vt1_columns=1, vt1_rows=1), x, y)


def label(target_layer, text, x, y):
    top.shapes(layer(target_layer, 25)).insert(pya.DText(text, x, y))


def um(value):
    return f"{value:g}u"


def mos(device, x, y, flip):
    """One multi-finger PMOS with its gates joined below the channel.

    Returns the pin spots: gate on Metal1 below, the "up" pin joined on Metal1 above and the "across"
    pin joined on Metal2 across the middle. On a device of one finger the up pin is the right strip.
    On more fingers it is the outer strips and every second one between, so the across pin gets the
    inner strips. With flip the device is mirrored about its middle, so gate and up pin swap sides.

    Columns put the anode on the across pin. Its junction to the cathode's well joins an odd and an
    even node, so it loads RF, and the inner strips have the least diffusion and edge.
    """
    l, ng = device["l"], device["ng"]
    w = device["w"] / ng
    pitch = l + 0.38
    sign = -1 if flip else 1
    base = y + w if flip else y
    place(pcell(device["kind"], w=um(device["w"]), l=um(l), ng=ng), x, base, mirror=flip)

    def yy(value):
        return base + sign * value

    strips = [x + 0.07 + i * pitch for i in range(ng + 1)]
    gates = [x + 0.34 + i * pitch for i in range(ng)]

    # gate bar and contacts
    box(POLY, gates[0] + l / 2 - 0.15, yy(-0.56), gates[-1] + l / 2 + 0.15, yy(-0.18))
    for left in gates:
        centre = left + l / 2
        box(CONT, centre - 0.08, yy(-0.48), centre + 0.08, yy(-0.32))
    box(METAL1, gates[0] + l / 2 - 0.13, yy(-0.53), gates[-1] + l / 2 + 0.13, yy(-0.27))

    # outer strips up to a Metal1 bar, inner ones to a Metal2 bar through Via1 pads
    up, across = (strips[1::2], strips[0::2]) if ng == 1 else (strips[0::2], strips[1::2])
    for left in up:
        box(METAL1, left, yy(w), left + 0.16, yy(w + 0.46))
    box(METAL1, up[0], yy(w + 0.2), up[-1] + 0.16, yy(w + 0.46))

    middle = w / 2
    for left in across:
        box(METAL1, left - 0.025, yy(middle - 0.145), left + 0.185, yy(middle + 0.145))
        box(VIA1, left - 0.015, yy(middle - 0.095), left + 0.175, yy(middle + 0.095))
    box(METAL2, strips[0] - 0.06, yy(middle - 0.2), strips[-1] + 0.22, yy(middle + 0.2))

    if device["kind"] == "pmosHV":
        box(THICKOX, x - 0.62, yy(-0.9), x + strips[-1] - x + 0.85, yy(w + 0.9))
    return {
        "gate": (gates[0] + l / 2, yy(-0.4)),
        "up": (strips[1] + 0.08, yy(w + 0.33)),
        "across": (strips[-1] + 0.08, yy(middle)),
        "right": strips[-1] + 0.16,
        "top": yy(w + 0.46),
        "height": w,
    }


# chain nets: device K runs from node K-1 (anode, inner strips) to node K (cathode, outer strips)
def node(index):
    return "VSS" if index == 0 else "VOUT" if index == 2 * STAGES else f"n{index}"


def channel(net):
    """Track y of a node: odd nodes above the devices, even nodes below, alternating tracks."""
    index = 2 * STAGES if net == "VOUT" else int(net[1:])
    tracks = HIGH_TRACKS if index % 2 else LOW_TRACKS
    return tracks[(index // 2) % 2]


drops = {}
wells = []


def well(net, x1, y1, x2, y2):
    box(NWELL, x1, y1, x2, y2)
    wells.append((net, pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))))


def drop(net, x, y_from, bottom):
    """Metal4 from a pin stack at (x, y_from) to the net's track."""
    if bottom != "Metal4":
        stack(bottom, "Metal4", x, y_from)
    if net == "VSS":
        box(METAL4, x - 0.2, y_from, x + 0.2, STORAGE_Y - 2.0)
        stack("Metal4", "Metal5", x, STORAGE_Y - 2.0)
        return
    track = channel(net)
    box(METAL4, x - 0.2, y_from, x + 0.2, track)
    stack("Metal3", "Metal4", x, track)
    drops.setdefault(net, []).append(x)


# End columns: M1 and the hv blocker alone with their well tap, at the top of the row and mirrored,
# so the gate and the RF-side pins face the odd tracks
def end_column(k):
    x = (k - 1) // 2 * STAGE_PITCH + (2.0 if k % 2 else STAGE_PITCH / 2 + 2.0)
    device = BLOCKER if k == 2 * STAGES else MAIN
    pins = mos(device, x, ROW_TOP - 2.0 - pins_height(device), True)
    anode, cathode = node(k - 1), node(k)

    # cathode strips and the well tap
    up_x, up_y = pins["up"]
    box(METAL1, up_x, up_y - 0.13, pins["right"] + 1.35, up_y + 0.13)
    drop(cathode, pins["right"] + 1.0, up_y, "Metal1")
    tap_y = pins["top"] - 0.3
    tap = pya.DBox(up_x - 0.08, tap_y, up_x + 0.92, tap_y - 1.0)
    place(pcell("ntap1", w="1u", l="1u"), tap.left, tap.bottom)
    box(METAL1, up_x - 0.08, pins["top"], up_x + 0.92, tap_y - 0.4)

    # anode strips
    across_x, across_y = pins["across"]
    box(METAL2, across_x, across_y - 0.2, pins["right"] + 2.75, across_y + 0.2)
    drop(anode, pins["right"] + 2.4, across_y, "Metal2")

    # gate on the cathode
    gate_x, gate_y = pins["gate"]
    box(METAL1, x - 1.35, gate_y - 0.13, gate_x, gate_y + 0.13)
    drop(cathode, x - 1.0, gate_y, "Metal1")

    margin = 0.62 if device["kind"] == "pmosHV" else 0.31
    well(cathode, x - margin, ROW_TOP - 2.0 + margin + 0.6, pins["right"] + 0.07 + margin,
         tap_y - 1.0 - margin)


def pins_height(device):
    return device["w"] / device["ng"]


def long_diode(x, y):
    """The upper divider half turned upright, channel along y, with its gate pad on the right.

    Returns the gate contact, the lower strip (gate net) and the upper strip (cathode).
    """
    l, w = UPPER["l"], UPPER["w"]
    top.insert(pya.DCellInstArray(pcell(UPPER["kind"], w=um(w), l=um(l), ng=1).cell_index(),
                                  pya.DTrans(pya.DTrans.R90, pya.DVector(x, y))))
    middle = y + 0.34 + l / 2
    box(POLY, x + 0.18, middle - 0.15, x + 0.56, middle + 0.15)
    box(CONT, x + 0.32, middle - 0.08, x + 0.48, middle + 0.08)
    box(METAL1, x + 0.27, middle - 0.13, x + 0.53, middle + 0.13)
    return {"gate": (x + 0.4, middle), "low": (x - w / 2, y + 0.15), "high": (x - w / 2, y + l + 0.53)}


# Inner columns, odd and even alike. The n-well holds only the devices: the main device, the upright
# upper divider half beside it, then the lower half, the auxiliary and the tap. The gate cap and every
# drop sit outside the well, and the column sits at the top of the row, so odd nodes (on RF) get short
# drops and even nodes take the long ones.
def inner_column(k):
    x = (k - 1) // 2 * STAGE_PITCH + (2.0 if k % 2 else STAGE_PITCH / 2 + 2.0)
    y = INNER_Y
    anode, cathode, back = node(k - 1), node(k), node(k - 2)

    # main device, anode dropped in place
    main = mos(MAIN, x, y, False)
    drop(anode, main["across"][0] - 0.58, main["across"][1], "Metal2")

    # upper half; its lower strip joins the gate bus below the main device
    upright = x + 2.2
    upper = long_diode(upright, y)
    gate_y = main["gate"][1]
    box(METAL1, main["gate"][0] - 0.13, gate_y - 0.13, upright + 0.53, gate_y + 0.13)
    box(METAL1, upright - UPPER["w"], gate_y - 0.13, upright + 0.53, upper["low"][1] + 0.08)
    box(METAL1, upright + 0.27, gate_y - 0.13, upright + 0.53, upper["gate"][1] + 0.13)
    spine = upright + 0.4

    # lower half: diode from the gate net down to the node two back
    left = x + 3.0
    lower = mos(LOWER, left, y + 0.8, False)
    strip = lower["right"] - 0.16
    box(METAL1, lower["gate"][0], lower["gate"][1] - 0.13, lower["right"], lower["gate"][1] + 0.13)
    box(METAL1, strip, lower["gate"][1], lower["right"], lower["up"][1])

    # auxiliary above it, flipped so its right strip meets the lower half's
    aux = mos(AUX, left, y + 3.8, True)
    box(METAL1, aux["up"][0] - 0.08, aux["top"], lower["right"], aux["top"] + 0.26)
    back_y = aux["top"] + 0.13
    drop(back, strip + 0.08, back_y, "Metal1")

    # gate net: left strips of both small devices over to the spine on Metal2
    for device in (lower, aux):
        across_y = device["across"][1]
        box(METAL2, spine - 0.2, across_y - 0.2, device["across"][0], across_y + 0.2)
        box(VIA1, spine - 0.095, across_y - 0.095, spine + 0.095, across_y + 0.095)

    # cathode bus over the top of the well: main, upper half, auxiliary gate and tap
    bus_y = main["up"][1]
    riser = x + 9.0
    box(METAL1, main["up"][0] - 0.08, bus_y - 0.13, riser + 0.35, bus_y + 0.13)
    box(METAL1, upright - UPPER["w"], upper["high"][1] - 0.08, upright, bus_y)
    aux_gate = aux["gate"][0]
    box(METAL1, aux_gate - 0.13, aux["gate"][1], aux_gate + 0.13, bus_y)
    tap_x, tap_y = left + 1.0, y + 8.8
    place(pcell("ntap1", w="1u", l="1u"), tap_x, tap_y)
    box(METAL1, tap_x + 0.08, tap_y + 0.9, tap_x + 0.92, bus_y)
    stack("Metal1", "Metal4", riser, bus_y)

    # gate cap above the well: top plate to the spine on Metal3, bottom plate to the cathode's drop
    cap_x, cap_y = x + 7.0, y + 13.0
    place(pcell("cmim", w=um(GATE_CAP), l=um(GATE_CAP)), cap_x, cap_y)
    tab_y = cap_y + GATE_CAP / 2
    box(TOPMETAL1, cap_x - 3.5, tab_y - 0.82, cap_x + 1.0, tab_y + 0.82)
    stack("Metal3", "TopMetal1", cap_x - 2.7, tab_y)
    stack("Metal1", "Metal3", spine, gate_y)
    box(METAL3, spine - 0.3, gate_y - 0.3, spine + 0.3, tab_y + 0.3)
    box(METAL3, spine - 0.3, tab_y - 0.3, cap_x - 2.7, tab_y + 0.3)
    stack("Metal4", "Metal5", riser, tab_y)

    # An odd cathode rises from the bus past the cap to the odd tracks, an even one falls from the cap
    # past the bus to the even tracks.
    drop(cathode, riser, bus_y if k % 2 else tab_y, "Metal4")

    # one n-well around the devices and the tap
    margin = 0.31
    well(cathode, x - margin, y - margin, lower["right"] + 0.07 + margin, main["top"] - 0.46 + margin)


for k in range(1, 2 * STAGES + 1):
    if 1 < k < 2 * STAGES:
        inner_column(k)
    else:
        end_column(k)

# caps: coupling on the RF plate above, storage on the VSS trunk below
for stage in range(STAGES):
    x0 = stage * STAGE_PITCH
    place(pcell("cmim", w=um(COUPLING), l=um(COUPLING)), x0, COUPLING_Y)
    net = node(2 * stage + 1)
    xs = x0 + COUPLING / 2
    stack("Metal3", "TopMetal1", xs, channel(net))
    box(TOPMETAL1, xs - 0.82, channel(net), xs + 0.82, COUPLING_Y + 1.0)
    drops.setdefault(net, []).append(xs)

    place(pcell("cmim", w=um(STORAGE), l=um(STORAGE)), x0, STORAGE_Y)
    net = node(2 * stage + 2)
    xs = x0 + STORAGE / 2
    stack("Metal3", "TopMetal1", xs, channel(net))
    box(TOPMETAL1, xs - 0.82, STORAGE_Y + STORAGE - 1.0, xs + 0.82, channel(net))
    drops.setdefault(net, []).append(xs)

# tracks
for net, xs in drops.items():
    y = channel(net)
    box(METAL3, min(xs) - 0.35, y - TRACK_WIDTH / 2, max(xs) + 0.35, y + TRACK_WIDTH / 2)

# Metal5 joining the bottom plates: the coupling caps' plates merge into one, which has less edge to
# the substrate than plates joined by a trunk
right = (STAGES - 1) * STAGE_PITCH
box(METAL5, -0.6, COUPLING_Y - 0.6, right + COUPLING + 0.6, COUPLING_Y + COUPLING + 0.6)
box(METAL5, -0.6, STORAGE_Y - 4.0, right + STORAGE + 0.6, STORAGE_Y)

# substrate ties under the VSS trunk
for stage in range(STAGES):
    x = stage * STAGE_PITCH + STORAGE / 2
    place(pcell("ptap1", w="2u", l="0.78u"), x, STORAGE_Y - 2.39)
    stack("Metal1", "Metal5", x + 1.0, STORAGE_Y - 2.0)

# ports
label(67, "RF", 1.0, COUPLING_Y + COUPLING / 2)
label(67, "VSS", 1.0, STORAGE_Y - 2.0)
label(30, "VOUT", max(drops["VOUT"]), channel("VOUT"))


def well_junctions():
    """One ddnwpsub line per merged n-well, with the rectangle of the same area and edge.

    The extraction leaves out the n-well to substrate junction and the MOS models do not carry it,
    so benches that need it add these lines inside the extracted subcircuit.
    """
    merged = pya.Region(top.begin_shapes_rec(NWELL)).merged()
    lines = ["* n-well to substrate junctions of the drawn rectifier, generated by layout/rectifier.py",
             "* each line ends with the drawn area in um2 and edge in um"]
    count = {}
    for polygon in sorted(merged.each(), key=lambda shape: (shape.bbox().left, shape.bbox().bottom)):
        shape = polygon.to_dtype(layout.dbu)
        nets = {net for net, drawn in wells if shape.inside(drawn.center())}
        if len(nets) != 1:
            raise RuntimeError(f"n-well at {shape.bbox()} belongs to {sorted(nets) or 'no drawn well'}")
        net = nets.pop()
        area, edge = shape.area(), shape.perimeter()
        # a rectangle of the same area and half-perimeter feeds the model's ab and pb exactly
        half = edge / 2
        side = (half - (half * half - 4 * area) ** 0.5) / 2
        count[net] = count.get(net, 0) + 1
        lines.append(f"XW{net}_{count[net]} {net} VSS ddnwpsub w={side:.4f}u l={half - side:.4f}u"
                     f" $ {area:.2f} {edge:.2f}")
    return "\n".join(lines) + "\n"


os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
with open(WELLS, "w") as handle:
    handle.write(well_junctions())
