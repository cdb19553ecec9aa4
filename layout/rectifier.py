# Rectifier chain layout from the PDK's SG13_dev PCells: klayout -zz -r layout/rectifier.py
#
# Coupling caps sit in the top row on one merged Metal5 plate (RF), storage caps in the bottom row on a
# Metal5 VSS trunk, and the devices between them, one column and one n-well per main device. Odd chain
# nodes run on Metal3 tracks in the channel above the devices, even nodes in the channel below, and
# Metal4 drops join device pins to their tracks. The long sinks of the gate bias lie in a bank under
# the storage caps.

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
GATE_CAP = 5.0

# gate bias of the compensated devices: diode in the column's well, cascode under it, sink in the bank
BIAS_DIODE = dict(kind="pmos", w=0.15, l=0.13, ng=1)
CASCODE = dict(kind="nmosHV", w=0.3, l=0.45, ng=1)
SINK = dict(kind="nmos", w=0.15, l=160.0, ng=1)
# position whose cascode takes its gate on its own cathode instead of n6
CASCODE_ON_CATHODE = 3

# rows, bottom to top
STORAGE_Y = 0.0
BANK_Y = 1.0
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
    cell = pcell(device["kind"], w=um(device["w"]), l=um(l), ng=ng)
    # A channel narrower than a contact is drawn as a dogbone, so its ends, strips and gates are read
    # from the PCell rather than from the usual pitch.
    w = max(device["w"] / ng, cell.dbbox(ACTIV).height())
    sign = -1 if flip else 1
    base = y + w if flip else y
    place(cell, x, base, mirror=flip)

    def yy(value):
        return base + sign * value

    strips = sorted({round(x + shape.dbbox().left, 3) for shape in cell.shapes(CONT).each()})
    gates = sorted({round(x + shape.dbbox().left, 3) for shape in cell.shapes(POLY).each()})
    poly_bottom = min(shape.dbbox().bottom for shape in cell.shapes(POLY).each())

    # gate bar and contacts
    box(POLY, gates[0] + l / 2 - 0.15, yy(-0.56), gates[-1] + l / 2 + 0.15, yy(max(-0.18, poly_bottom)))
    for left in gates:
        centre = left + l / 2
        box(CONT, centre - 0.08, yy(-0.48), centre + 0.08, yy(-0.32))
    box(METAL1, gates[0] + l / 2 - 0.13, yy(-0.53), gates[-1] + l / 2 + 0.13, yy(-0.27))

    # outer strips up to a Metal1 bar, inner ones to a Metal2 bar through Via1 pads
    up, across = (strips[1::2], strips[0::2]) if ng == 1 else (strips[0::2], strips[1::2])
    for left in up:
        box(METAL1, left, yy(w - 0.05), left + 0.16, yy(w + 0.46))
    box(METAL1, up[0], yy(w + 0.2), up[-1] + 0.16, yy(w + 0.46))

    middle = w / 2
    # a dogbone's strip alone is below the minimum Metal1 area (M1.d), so its pad is taller
    pad = 0.22 if w < 0.5 else 0.145
    for left in across:
        box(METAL1, left - 0.025, yy(middle - pad), left + 0.185, yy(middle + pad))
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


def column_x(k):
    """Left edge of column k: odd columns at the start of their stage, even ones halfway."""
    return (k - 1) // 2 * STAGE_PITCH + (2.0 if k % 2 else STAGE_PITCH / 2 + 2.0)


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
    x = column_x(k)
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


def nmos(device, x, y):
    """One NMOS PCell at (x, y) with a gate contact on a poly tab below its channel.

    Returns the pin spots: left and right contact and the gate contact.
    """
    cell = pcell(device["kind"], w=um(device["w"]), l=um(device["l"]), ng=device["ng"])
    place(cell, x, y)
    contacts = sorted((shape.dbbox() for shape in cell.shapes(CONT).each()), key=lambda shape: shape.left)
    gate = next(cell.shapes(POLY).each()).dbbox()
    centre = x + gate.center().x
    tab_bottom = gate.bottom - 0.42
    box(POLY, x + gate.left, y + tab_bottom, x + gate.right, y + gate.bottom)
    box(CONT, centre - 0.08, y + tab_bottom + 0.09, centre + 0.08, y + tab_bottom + 0.25)
    box(METAL1, centre - 0.13, y + tab_bottom + 0.04, centre + 0.13, y + tab_bottom + 0.30)
    if device["kind"] == "nmosHV":
        outline = cell.dbbox()
        box(THICKOX, x + outline.left, y + tab_bottom - 0.3, x + outline.right, y + outline.top)
    return {
        "left": (x + contacts[0].center().x, y + contacts[0].center().y),
        "right": (x + contacts[-1].center().x, y + contacts[-1].center().y),
        "gate": (centre, y + tab_bottom + 0.17),
    }


def via1_pad(x, y):
    box(METAL1, x - 0.13, y - 0.18, x + 0.13, y + 0.18)
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL2, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# NMOS of the gate bias, outside the wells. Each column's cascode sits just under its well, so the
# gate net reaches its drain through a few um of Metal1, and the sinks lie in a bank under the
# storage caps (below). sink_drains[k] is the cascode's source, where cK leaves for its sink.
sink_drains = {}
cascode_gates = {}


# Inner columns, odd and even alike. The n-well holds only the devices: the main device, then beside
# it the bias diode, the auxiliary and the tap. The gate cap and every drop sit outside the well, and
# the column sits at the top of the row, so odd nodes (on RF) get short drops and even nodes take the
# long ones.
def inner_column(k):
    x = column_x(k)
    y = INNER_Y
    anode, cathode, back = node(k - 1), node(k), node(k - 2)

    # main device, anode dropped in place
    main = mos(MAIN, x, y, False)
    drop(anode, main["across"][0] - 0.58, main["across"][1], "Metal2")

    # gate net spine, from the gate bus under the main device up past the small devices
    spine = x + 1.85
    gate_y = main["gate"][1]
    box(METAL1, main["gate"][0] - 0.13, gate_y - 0.13, spine + 0.13, gate_y + 0.13)

    # bias diode from the cathode to the gate net: left strip and gate on the spine, right strip on
    # the cathode through the main device's outer strip
    left = x + 2.5
    diode = mos(BIAS_DIODE, left, y + 0.8, False)
    diode_gate_y = diode["gate"][1]
    box(METAL1, spine - 0.13, diode_gate_y - 0.13, diode["gate"][0] + 0.13, diode_gate_y + 0.13)

    # auxiliary above it, its gate joined to the diode's right strip
    aux = mos(AUX, left, diode["top"] + 0.54, False)
    strip = diode["right"] - 0.16
    aux_gate_x, aux_gate_y = aux["gate"]
    box(METAL1, aux_gate_x - 0.13, diode["top"] - 0.06, diode["right"] + 0.025, aux_gate_y + 0.13)
    cathode_y = aux_gate_y - 0.06
    outer = main["right"] - 0.08
    via1_pad(strip + 0.08, cathode_y)
    via1_pad(outer, cathode_y)
    box(METAL2, outer - 0.2, cathode_y - 0.2, strip + 0.28, cathode_y + 0.2)
    back_y = aux["top"] + 0.13
    drop(back, aux["right"] - 0.08, back_y, "Metal1")

    # gate net: left strips of both small devices over to the spine on Metal2
    for device in (diode, aux):
        across_y = device["across"][1]
        box(METAL2, spine - 0.2, across_y - 0.2, device["across"][0], across_y + 0.2)
        box(VIA1, spine - 0.095, across_y - 0.095, spine + 0.095, across_y + 0.095)
    box(METAL1, spine - 0.13, gate_y - 0.13, spine + 0.13, aux["across"][1] + 0.145)

    # cathode bus over the top of the well: main device and tap
    bus_y = main["up"][1]
    riser = x + 9.0
    box(METAL1, main["up"][0] - 0.08, bus_y - 0.13, riser + 0.35, bus_y + 0.13)
    # The tap keeps its nBuLay within the height of the one the deck grows inside the well (NBL.a).
    tap_x, tap_y = left, y + 8.0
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
    well_bottom = y - margin
    well(cathode, x - margin, well_bottom, max(diode["right"] + 0.07 + margin, tap_x + 1.24),
         main["top"] - 0.46 + margin)

    # Cascode under the well, drain up to the spine. Its active keeps 0.62 um from the n-well (NW.d1).
    cascode_x = spine - 0.15
    cascode_y = well_bottom - 0.62 - CASCODE["w"] - 0.1
    cascode = nmos(CASCODE, cascode_x, cascode_y)
    drain_x, drain_y = cascode["left"]
    box(METAL1, drain_x - 0.08, drain_y - 0.15, drain_x + 0.08, gate_y)
    cascode_gates[k] = cascode["gate"]
    source_x, source_y = cascode["right"]
    via1_pad(source_x, source_y)
    sink_drains[k] = (source_x, source_y)

    # substrate tie beside the cascode, since the long sinks take their own ties far away (LU.b)
    tie_x, tie_y = x + 6.0, cascode_y - 0.35
    place(pcell("ptap1", w="1u", l="1u"), tie_x - 0.5, tie_y - 0.5)
    drop("VSS", tie_x, tie_y, "Metal1")


for k in range(1, 2 * STAGES + 1):
    if 1 < k < 2 * STAGES:
        inner_column(k)
    else:
        end_column(k)

# Sink bank under the storage caps, one row per sink, all quiet nets under the VSS plates. Each
# column's source line drops on Metal2 straight to its sink's drain, so the sinks of the left half of
# the chain run right from their columns and those of the right half run left. Every sink then
# crosses one common stretch, where their gates share one Metal1 line on n2. Sources drop to the VSS
# trunk on Metal1, and a tap at the top of each such line keeps the cascodes within LU.b.
sink = pcell(SINK["kind"], w=um(SINK["w"]), l=um(SINK["l"]), ng=SINK["ng"])
sink_box = sink.dbbox()
sink_contacts = sorted((shape.dbbox().center() for shape in sink.shapes(CONT).each()), key=lambda spot: spot.x)
row_pitch = sink_box.height() + 0.42 + 0.6
columns = sorted(sink_drains)
halfway = columns[len(columns) // 2]
sink_gates = []
ties = []
for row, k in enumerate(columns):
    drain_x, drain_y = sink_drains[k]
    rightward = k < halfway
    contact = sink_contacts[0] if rightward else sink_contacts[-1]
    other = sink_contacts[-1] if rightward else sink_contacts[0]
    sink_x = drain_x - contact.x
    sink_y = BANK_Y + 0.6 + row * row_pitch
    sink_gates.append((sink_x + sink_box.left, sink_x + sink_box.right, sink_y))

    # drain line from the cascode
    via1_pad(drain_x, sink_y + contact.y)
    box(METAL2, drain_x - 0.2, sink_y + contact.y, drain_x + 0.2, drain_y)
    ties.append(sink_x + other.x)

    place(sink, sink_x, sink_y)

# gates on n2 where every sink overlaps
common_left = max(left for left, _, _ in sink_gates) + 1.0
common_right = min(right for _, right, _ in sink_gates) - 1.0
if common_right - common_left < 2.0:
    raise RuntimeError("sinks too short to share one gate line; redraw the bank")
gate_line = (common_left + common_right) / 2
poly = next(sink.shapes(POLY).each()).dbbox()
for _, _, sink_y in sink_gates:
    top_y = sink_y + poly.top
    box(POLY, gate_line - 0.18, top_y - 0.1, gate_line + 0.18, top_y + 0.42)
    box(CONT, gate_line - 0.08, top_y + 0.18, gate_line + 0.08, top_y + 0.34)
n2_y = BANK_Y + 0.6 + len(columns) * row_pitch + 1.6
box(METAL1, gate_line - 0.13, sink_gates[0][2] + poly.top + 0.13, gate_line + 0.13, n2_y + 0.13)
# n2 joins its track between column 3 and the left end of the n4 track
n2_x = column_x(3) + 4.0
box(METAL1, n2_x, n2_y - 0.13, gate_line + 0.13, n2_y + 0.13)
drop("n2", n2_x, n2_y, "Metal1")

# sources to the trunk, with a tap at the top of each line
tie_y = n2_y - 1.4
for tie_x in ties:
    box(METAL1, tie_x - 0.13, STORAGE_Y - 1.0, tie_x + 0.13, tie_y + 0.5)
    place(pcell("ptap1", w="1u", l="1u"), tie_x - 0.5, tie_y)
    stack("Metal1", "Metal5", tie_x, STORAGE_Y - 1.0)

# Cascode gates on n6, one Metal1 line under the columns, except position 3's, which takes its own
# cathode. Its stub leaves the gate tab downwards, turns away from the sink line cK, and climbs to the
# n3 track on Metal4 left of the column, clear of the anode's drop.
n6_y = min(gate_y for _, gate_y in cascode_gates.values()) - 1.3
for k, (gate_x, gate_y) in cascode_gates.items():
    if k != CASCODE_ON_CATHODE:
        box(METAL1, gate_x - 0.13, n6_y, gate_x + 0.13, gate_y)
n6_x = column_x(6) + 5.0
n6_left, n6_right = min(x for x, _ in cascode_gates.values()), max(x for x, _ in cascode_gates.values())
box(METAL1, n6_left - 0.13, n6_y - 0.15, n6_right + 0.13, n6_y + 0.15)
drop("n6", n6_x, n6_y, "Metal1")

gate_x, gate_y = cascode_gates[CASCODE_ON_CATHODE]
stub_y = gate_y - 0.49
turn_x = gate_x - 0.85
box(METAL1, gate_x - 0.13, stub_y - 0.18, gate_x + 0.13, gate_y)
box(METAL1, turn_x - 0.13, stub_y - 0.18, gate_x + 0.13, stub_y + 0.18)
via1_pad(turn_x, stub_y)
climb_x = column_x(CASCODE_ON_CATHODE) - 1.0
box(METAL2, climb_x - 0.2, stub_y - 0.2, turn_x + 0.2, stub_y + 0.2)
drop(node(CASCODE_ON_CATHODE), climb_x, stub_y, "Metal2")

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
# the VSS trunk reaches every sink's source tie, which long sinks put past the caps
box(METAL5, min([-0.6] + [tie - 0.6 for tie in ties]), STORAGE_Y - 4.0,
    max([right + STORAGE + 0.6] + [tie + 0.6 for tie in ties]), STORAGE_Y)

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
