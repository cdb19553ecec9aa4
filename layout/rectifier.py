# Rectifier chain layout from the PDK's SG13_dev PCells: klayout -zz -r layout/rectifier.py
#
# Coupling caps sit in the top row on a merged Metal5 RF trunk, storage caps in the bottom row on a
# merged Metal5 VSS trunk, and the devices between them, one column and one n-well per main device.
# Odd chain nodes run on Metal3 tracks in the channel above the devices, even nodes in the channel
# below, and Metal4 drops join device pins to their tracks.

import os

import pya

OUT = os.environ.get("RECTIFIER_GDS", "build/gds/rectifier.gds")

STAGES = 6
STAGE_PITCH = 30.0
COUPLING = 26.0
STORAGE = 18.0
MAIN = dict(kind="pmos", w=20.0, l=0.13, ng=4)
BLOCKER = dict(kind="pmosHV", w=100.0, l=0.45, ng=10)

# rows, bottom to top
STORAGE_Y = 0.0
LOW_TRACKS = (21.0, 22.6)
DEVICE_Y = 26.0
HIGH_TRACKS = (48.0, 49.6)
COUPLING_Y = 53.0
TRACK_WIDTH = 0.6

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

    Returns the pin spots: gate on Metal1 below, the odd strips joined on Metal1 above, and the even
    strips joined on Metal2 across the middle. With flip the device is mirrored about its middle, so
    gate and odd strips swap sides.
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

    # odd strips up to a Metal1 bar
    for left in strips[1::2]:
        box(METAL1, left, yy(w), left + 0.16, yy(w + 0.46))
    box(METAL1, strips[1], yy(w + 0.2), strips[-1 if ng % 2 else -2] + 0.16, yy(w + 0.46))

    # even strips to a Metal2 bar through Via1 pads
    middle = w / 2
    for left in strips[0::2]:
        box(METAL1, left - 0.025, yy(middle - 0.145), left + 0.185, yy(middle + 0.145))
        box(VIA1, left - 0.015, yy(middle - 0.095), left + 0.175, yy(middle + 0.095))
    box(METAL2, strips[0] - 0.06, yy(middle - 0.2), strips[-1] + 0.22, yy(middle + 0.2))

    if device["kind"] == "pmosHV":
        box(THICKOX, x - 0.62, yy(-0.9), x + strips[-1] - x + 0.85, yy(w + 0.9))
    return {
        "gate": (gates[0] + l / 2, yy(-0.4)),
        "odd": (strips[1] + 0.08, yy(w + 0.33)),
        "even": (strips[-1] + 0.08, yy(middle)),
        "right": strips[-1] + 0.16,
        "top": yy(w + 0.46),
        "height": w,
    }


# chain nets: device K runs from node K-1 (anode, even strips) to node K (cathode, odd strips)
def node(index):
    return "VSS" if index == 0 else "VOUT" if index == 2 * STAGES else f"n{index}"


def channel(net):
    """Track y of a node: odd nodes above the devices, even nodes below, alternating tracks."""
    index = 2 * STAGES if net == "VOUT" else int(net[1:])
    tracks = HIGH_TRACKS if index % 2 else LOW_TRACKS
    return tracks[(index // 2) % 2]


drops = {}


def drop(net, x, y_from, bottom):
    """Metal4 from a pin stack at (x, y_from) to the net's track."""
    stack(bottom, "Metal4", x, y_from)
    if net == "VSS":
        box(METAL4, x - 0.2, y_from, x + 0.2, LOW_TRACKS[0] - 2.0)
        stack("Metal4", "Metal5", x, LOW_TRACKS[0] - 2.0)
        box(METAL5, x - 0.35, LOW_TRACKS[0] - 2.0, x + 0.35, STORAGE_Y + STORAGE)
        return
    track = channel(net)
    box(METAL4, x - 0.2, y_from, x + 0.2, track)
    stack("Metal3", "Metal4", x, track)
    drops.setdefault(net, []).append(x)


# devices
for k in range(1, 2 * STAGES + 1):
    stage = (k - 1) // 2
    x = stage * STAGE_PITCH + (2.0 if k % 2 else 17.0)
    device = BLOCKER if k == 2 * STAGES else MAIN
    flip = k % 2 == 0
    pins = mos(device, x, DEVICE_Y + 2.0, flip)
    anode, cathode = node(k - 1), node(k)
    sign = -1 if flip else 1

    # cathode strips, the gate (diode-connected) and the well tap
    odd_x, odd_y = pins["odd"]
    box(METAL1, odd_x, odd_y - 0.13, pins["right"] + 1.35, odd_y + 0.13)
    drop(cathode, pins["right"] + 1.0, odd_y, "Metal1")
    gate_x, gate_y = pins["gate"]
    box(METAL1, x - 1.35, gate_y - 0.13, gate_x, gate_y + 0.13)
    drop(cathode, x - 1.0, gate_y, "Metal1")
    tap_y = pins["top"] + sign * 0.3
    place(pcell("ntap1", w="1u", l="0.78u"), odd_x - 0.08, tap_y if not flip else tap_y - 0.78)
    box(METAL1, odd_x - 0.08, pins["top"], odd_x + 0.92, tap_y + sign * 0.4)

    # anode strips
    even_x, even_y = pins["even"]
    box(METAL2, even_x, even_y - 0.2, pins["right"] + 2.75, even_y + 0.2)
    drop(anode, pins["right"] + 2.4, even_y, "Metal2")

    # own n-well around the device and its tap
    margin = 0.62 if device["kind"] == "pmosHV" else 0.31
    box(NWELL, x - margin, DEVICE_Y + 2.0 - margin - (0.0 if not flip else 1.5),
        pins["right"] + 0.07 + margin, DEVICE_Y + 2.0 + pins["height"] + margin + (1.5 if not flip else 0.0))

# caps: coupling on the RF trunk above, storage on the VSS trunk below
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

# trunks on Metal5 joining the bottom plates
right = (STAGES - 1) * STAGE_PITCH
box(METAL5, -0.6, COUPLING_Y + COUPLING, right + COUPLING + 0.6, COUPLING_Y + COUPLING + 4.0)
box(METAL5, -0.6, STORAGE_Y - 4.0, right + STORAGE + 0.6, STORAGE_Y)

# substrate ties under the VSS trunk
for stage in range(STAGES):
    x = stage * STAGE_PITCH + STORAGE + 4.0
    place(pcell("ptap1", w="2u", l="0.78u"), x, STORAGE_Y - 2.39)
    stack("Metal1", "Metal5", x + 1.0, STORAGE_Y - 2.0)

# ports
label(67, "RF", 1.0, COUPLING_Y + COUPLING + 2.0)
label(67, "VSS", 1.0, STORAGE_Y - 2.0)
label(30, "VOUT", max(drops["VOUT"]), channel("VOUT"))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
