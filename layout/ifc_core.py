import pya

GDS = globals().get("gds", "build/gds/ifc_core.gds")

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

LAYERS = {
    "Activ": 1, "GatPoly": 5, "NWell": 31, "Metal1": 8, "Metal2": 10, "Metal3": 30,
    "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "MIM": 36,
}
RAILS = ("VDD", "VSS")


# HELPERS

def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def rect(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def port(cell, name, text, x1, y1, x2, y2):
    rect(cell, name, x1, y1, x2, y2)
    pin = layer(name, 2)
    cell.shapes(pin).insert(pya.DBox(x1, y1, x2, y2))
    cell.shapes(pin).insert(pya.DText(text, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


generated = {}


def device(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in generated:
        generated[key] = layout.create_cell(name, "SG13_dev", params)
    return generated[key]


def place(cell, child, x, y, rotation=0, flip=False):
    trans = pya.DCplxTrans(1, rotation, flip, x, y)
    cell.insert(pya.DCellInstArray(child.cell_index(), trans))
    return trans


def boxes(child, name, trans=pya.DCplxTrans()):
    found = set()
    shapes = child.begin_shapes_rec(layer(name))
    while not shapes.at_end():
        box = shapes.shape().dbbox().transformed(trans * shapes.dtrans())
        found.add((round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3)))
        shapes.next()
    return [pya.DBox(*b) for b in sorted(found)]


def extent(child, name, trans=pya.DCplxTrans()):
    total = pya.DBox()
    for box in boxes(child, name, trans):
        total += box
    return total


def via(cell, bottom, top, x, y, columns=1, rows=1):
    params = {"b_layer": bottom, "t_layer": top, "vn_columns": columns, "vn_rows": rows,
              "vt1_columns": 1, "vt1_rows": 1}
    place(cell, device("via_stack", **params), x, y)


def row_of_taps(cell, kind, x1, x2, y, step=6.0):
    tap = device(kind, w="1u", l="1u")
    count = max(1, int((x2 - x1 - 1.0) // step) + 1)
    pitch = (x2 - x1 - 1.0) / max(1, count - 1)
    for i in range(count):
        place(cell, tap, round(x1 + i * pitch, 2), y)


# ROWS AND CHANNEL
# A block is a VSS rail, an NMOS row, a channel of Metal3 tracks (one a net), a PMOS row
# in one N-well and a VDD rail. Strips on a rail run straight to it in Metal1; every other
# terminal drops a stub to its track: Metal2 from the PMOS row, Metal4 from the NMOS row, so
# stubs from the two rows never meet. Each gate is contacted beside its right strip.
# A table row is (name, w, l, left strip, gate, right strip), or ("GAP", width, net) to leave
# a column for the Metal2 entry of that net. None in a track list is an empty track.

RAIL = 1.0
PITCH = 0.6
SLOT = 0.55      # gate contact, right of the right strip
GAP = 0.45       # gate contact to the next device


def footprint(kind, entry):
    if entry[0] == "GAP":
        return entry[1]
    dev = device(kind, w=f"{entry[1]}u", l=f"{entry[2]}u", ng="1")
    activ = extent(dev, "Activ")
    right = sorted(boxes(dev, "Metal1"), key=lambda b: b.left)[1]
    return right.center().x - activ.left + SLOT + GAP


def row_end(kind, table, x0):
    return x0 + sum(footprint(kind, entry) for entry in table)


def gap_at(kind, table, x0, net):
    x = x0
    for entry in table:
        if entry[0] == "GAP" and entry[2] == net:
            return x + entry[1] / 2
        x += footprint(kind, entry)
    raise KeyError(net)


def mos(cell, kind, entry, x, edge, side, terminals):
    """Places one device; terminals gets (net, x, y) for each stub, (net, strip, None) for a
    rail. A strip next to a gate contact of the same net is joined to it in Metal1."""
    name, w, l, left_net, gate, right_net = entry
    dev = device(kind, w=f"{w}u", l=f"{l}u", ng="1")
    activ = extent(dev, "Activ")
    trans = place(cell, dev, x - activ.left, edge - (activ.top if side > 0 else activ.bottom))
    left, right = sorted(boxes(dev, "Metal1", trans), key=lambda b: b.left)[:2]
    poly = extent(dev, "GatPoly", trans)
    slot = right.center().x + SLOT
    pad = (edge + side * 0.09, edge + side * 0.41)
    for net, strip in ((left_net, left), (right_net, right)):
        if net in RAILS:
            terminals.append((net, strip, None))
            continue
        cx = strip.center().x
        rect(cell, "Metal1", cx - 0.145, edge - side * 0.32, cx + 0.145, edge)
        previous = terminals[-1] if terminals else None
        if strip is left and previous and previous[0] == net and 0 < cx - previous[1] < 0.7:
            rect(cell, "Metal1", previous[1] - 0.145, edge - side * 0.32, cx + 0.145, pad[1])
            continue
        if strip is right and net == gate:
            rect(cell, "Metal1", cx - 0.145, edge - side * 0.32, slot + 0.145, pad[1])
        terminals.append((net, cx, edge - side * 0.105))
    rect(cell, "GatPoly", max(poly.left, poly.right - 0.5), edge + side * 0.1, slot + 0.15, edge + side * 0.4)
    via(cell, "GatPoly", "Metal1", slot, edge + side * 0.25)
    rect(cell, "Metal1", slot - 0.145, pad[0], slot + 0.145, pad[1])
    if not (right_net == gate and gate not in RAILS):
        terminals.append((gate, slot, edge + side * 0.25))
    return slot + GAP


def row(cell, kind, table, x, edge, side, terminals):
    for entry in table:
        if entry[0] == "GAP":
            x += entry[1]
        else:
            x = mos(cell, kind, entry, x, edge, side, terminals)
    return x


def block(cell, x0, width, nmos, pmos, tracks, legs=(), taps=()):
    """Legs are (net, x, edge, layer): a stub from the net's track to the bottom or top edge,
    at an x clear of the devices on its way."""
    wn = max(max(e[1], 0.3) for e in nmos if e[0] != "GAP")
    wp = max(max(e[1], 0.3) for e in pmos if e[0] != "GAP")
    vss = (0.0, RAIL)
    yn = vss[1] + 0.6 + wn
    track = {net: yn + 1.5 + PITCH * i for i, net in enumerate(reversed(tracks)) if net}
    yp = yn + 1.5 + PITCH * (len(tracks) - 1) + 0.8
    vdd = (yp + wp + 0.8, yp + wp + 0.8 + RAIL)
    top = vdd[1] + 0.5

    bottom_terms, top_terms = [], []
    x_end = max(row(cell, "nmos", nmos, x0, yn, +1, bottom_terms),
                row(cell, "pmos", pmos, x0, yp, -1, top_terms))

    # rails and ties
    rect(cell, "Metal1", 0, vss[0], width, vss[1])
    rect(cell, "Metal1", 0, vdd[0], width, vdd[1])
    row_of_taps(cell, "ptap1", 0.5, width - 0.5, vss[0])
    row_of_taps(cell, "ntap1", x0 + 0.3, x_end - 0.3, vdd[0])
    rect(cell, "NWell", 0, yp - 0.45, width, vdd[1] + 0.35)

    # stubs to the tracks
    reach = {net: [] for net in track}
    for net, x, y in bottom_terms:
        if y is None:
            rect(cell, "Metal1", x.left, vss[1] - 0.1, x.right, x.bottom + 0.1)
            continue
        via(cell, "Metal1", "Metal4", x, y)
        for name in ("Metal2", "Metal3"):
            rect(cell, name, x - 0.1, y - 0.1, x + 0.1, y + 0.8)
        rect(cell, "Metal4", x - 0.1, y - 0.1, x + 0.1, track[net] + 0.1)
        via(cell, "Metal3", "Metal4", x, track[net])
        reach[net].append(x)
    for net, x, y in top_terms:
        if y is None:
            rect(cell, "Metal1", x.left, x.top - 0.1, x.right, vdd[0] + 0.1)
            continue
        via(cell, "Metal1", "Metal2", x, y)
        rect(cell, "Metal2", x - 0.1, track[net] - 0.1, x + 0.1, y + 0.1)
        via(cell, "Metal2", "Metal3", x, track[net])
        reach[net].append(x)
    for net, x, edge, name in legs:
        y = top if edge == "top" else 0.0
        rect(cell, name, x - 0.1, y, x + 0.1, track[net] + (0.1 if edge == "bottom" else -0.1))
        if name == "Metal2":
            via(cell, "Metal2", "Metal3", x, track[net])
        else:
            via(cell, "Metal3", name, x, track[net])
        reach[net].append(x)
    for net, x in taps:
        reach[net].append(x)
    for net, xs in reach.items():
        rect(cell, "Metal3", min(xs) - 0.3, track[net] - 0.12, max(xs) + 0.3, track[net] + 0.12)
    return {"track": track, "vss": vss, "vdd": vdd, "top": top, "x_end": x_end}


# MIRROR
# Four units of 6u/12u, each split into two 3u/12u fingers, turned so that the gates run
# across the row: common centroid with the diode at the centre and a dummy at each end.
# Sources at the top to VDD, drains at the bottom; each copy's two drains drop to its
# ramp track in Metal2, the diode's drains join the gate line in the gap beside them.

MIRROR_FINGER = {"w": "3u", "l": "12u", "ng": "1"}
MIRROR_ORDER = ["DUMMY", "O1", "O2", "O3", "IIN", "IIN", "O3", "O2", "O1", "DUMMY"]
MIRROR_PITCH = 4.0


def draw_mirror():
    cell = layout.create_cell("ifc_mirror")
    finger = device("pmos", **MIRROR_FINGER)
    span = extent(finger, "Activ")            # unturned: l across, w up
    height, fw = span.width(), span.height()
    y_gate = height / 2
    drains = {}
    for i, net in enumerate(MIRROR_ORDER):
        xf = i * MIRROR_PITCH
        trans = place(cell, finger, xf + fw, 0, 90)
        bottom, top = sorted(boxes(finger, "Metal1", trans), key=lambda b: b.bottom)[:2]
        side = -1 if i == 0 else +1          # the gate contact: outside for the left dummy
        tab = xf + fw + 0.35 if side > 0 else xf - 0.35
        edge = xf + fw - 0.1 if side > 0 else xf + 0.1
        rect(cell, "GatPoly", edge, y_gate - 0.4, tab + 0.2 * side, y_gate + 0.4)
        via(cell, "GatPoly", "Metal1", tab, y_gate, 1, 2)
        rect(cell, "Metal1", xf, top.bottom, xf + fw, height + 1.0)
        if net == "DUMMY":
            rect(cell, "Metal1", tab - 0.15, bottom.bottom, tab + 0.15, height + 1.0)
            rect(cell, "Metal1", min(tab, xf), bottom.bottom, max(tab, xf + fw), bottom.top)
        elif net == "IIN":
            rect(cell, "Metal1", tab - 0.15, bottom.bottom, tab + 0.15, y_gate)
            rect(cell, "Metal1", xf + fw - 0.2, bottom.bottom, tab + 0.15, bottom.top)
        else:
            via(cell, "Metal1", "Metal2", xf + fw / 2, bottom.center().y, 4, 1)
            drains.setdefault(net, []).append(xf + fw / 2)
    x_last = (len(MIRROR_ORDER) - 1) * MIRROR_PITCH
    rect(cell, "Metal1", MIRROR_PITCH - 0.2, y_gate - 0.2, x_last - MIRROR_PITCH + fw + 0.5, y_gate + 0.2)

    # VDD rail and ties
    rail = (height + 0.75, height + 0.75 + RAIL + 0.2)
    rect(cell, "Metal1", -1.0, rail[0], x_last + fw + 1.0, rail[1])
    for i in range(len(MIRROR_ORDER)):
        place(cell, device("ntap1", w="1u", l="1u"), i * MIRROR_PITCH + fw / 2 - 0.5, rail[0] + 0.1)
    rect(cell, "NWell", -1.0, -0.5, x_last + fw + 1.0, rail[1] + 0.35)
    return cell, {"drains": drains, "gate": y_gate, "rail": rail, "width": x_last + fw,
                  "top": rail[1] + 0.35}


# STAGE
# The rows are drawn with VSS at the bottom and placed flipped, so that VSS faces the
# capacitor and the ramp bus above. IN rises through a gap in the NMOS row beside the sense
# gate, RAMP just past the NMOS row's end; between them sits C, with R_comp folded beside it.
# BP rises from the bypass NMOS through a gap of its own beside IN's, to R_comp's top end.
# R_comp is drawn as five series pieces, which LVS merges into the schematic's one device.
# The sense NMOS lies under the loads and the inverter, so X spans a few um on the top track.

STAGE_PMOS = [
    ("XLU", 2, 2, "VDD", "PL", "NB"),
    ("XPF", 0.2, 0.35, "VDD", "PF", "PF"),
    ("XCPF", 2, 8, "VDD", "PF", "VDD"),
    ("XLA", 0.5, 0.25, "VDD", "PF", "X"),
    ("XIP", 0.35, 0.13, "Y", "X", "VDD"),
    ("XSW", 0.5, 0.13, "X", "Y", "XS"),
    ("XLB1", 0.5, 0.25, "VDD", "PF", "XS"),
    ("XLB2", 0.5, 0.25, "VDD", "PF", "XS"),
    ("XLB3", 0.5, 0.25, "VDD", "PF", "XS"),
    ("XLB4", 0.5, 0.25, "VDD", "PF", "XS"),
    ("XBP1", 0.3, 0.13, "VDD", "Y", "YN"),
    ("XBP2", 1, 0.13, "VDD", "YN", "YD"),
    ("XPIP", 0.3, 0.13, "VDD", "PRE", "PRH"),
    ("XMPB", 0.3, 0.25, "VDD", "BST", "RAMP"),
    ("XMP", 0.3, 4, "RAMP", "PRE", "VDD"),
]
STAGE_NMOS = [
    ("XNB", 0.5, 4, "VSS", "NB", "NB"),
    ("XNC", 0.5, 4, "VSS", "NB", "PF"),
    ("XIN", 0.15, 0.13, "Y", "X", "VSS"),
    ("XMS", 4, 0.5, "X", "IN", "VSS"),
    ("GAP", 1.2, "BP"),
    ("GAP", 1.6, "IN"),
    ("XBN1", 0.3, 0.13, "VSS", "Y", "YN"),
    ("XBN2", 0.5, 0.13, "VSS", "YN", "YD"),
    ("XMD", 1, 0.13, "RAMP", "Y", "VSS"),
    ("XPIN", 0.3, 0.13, "VSS", "PRE", "PRH"),
    ("XMKS", 1, 0.13, "VSS", "PRH", "KC"),
    ("XMR", 0.5, 0.13, "VSS", "RST", "RAMP"),
    ("XMBR", 1, 0.13, "VSS", "RST", "BP"),
    ("XMK", 0.3, 2, "KC", "RAMP", "RAMP"),
]
STAGE_CAP = {"w": "10u", "l": "9.8u"}                # XC, RAMP over BP
STAGE_RCOMP = {"w": "0.5u", "l": "14u", "b": "0"}   # XR, BP to VSS: five in series make its 70 um
STAGE_RCOMP_PIECES = 5
STAGE_TRACKS = ["X", None, "XS", "PF", "PL", "NB", "PRH", "KC", "BST", "PRE", "RST", "Y", "YD", "YN",
                "BP", None, "RAMP", None, "IN"]
STAGE_EXITS = ["RST", "PRE", "BST", "PL", "YD"]


def draw_stage():
    cell = layout.create_cell("ifc_stage")
    rows = layout.create_cell("ifc_stage_rows")
    x0 = 1.0
    x_in = gap_at("nmos", STAGE_NMOS, x0, "IN")
    x_bp = gap_at("nmos", STAGE_NMOS, x0, "BP")
    cap = device("cmim", **STAGE_CAP)
    mim, plate_m5 = extent(cap, "MIM"), extent(cap, "Metal5")
    cap_x = x_in + 0.7 - (plate_m5.left - mim.left)            # MIM's left edge
    x_ramp = max(row_end("nmos", STAGE_NMOS, x0) + 0.8, row_end("pmos", STAGE_PMOS, x0) + 0.6,
                 cap_x + plate_m5.width() + 1.2)
    exits = [(net, x_ramp + 0.8 + 0.7 * i) for i, net in enumerate(STAGE_EXITS)]
    width = max(row_end("pmos", STAGE_PMOS, x0) + 1.2, exits[-1][1] + 0.6)
    legs = [("IN", x_in, "bottom", "Metal2"), ("RAMP", x_ramp, "bottom", "Metal2"),
            ("BP", x_bp, "bottom", "Metal2")]
    legs += [(net, x, "top", "Metal4") for net, x in exits]
    geometry = block(rows, x0, width, STAGE_NMOS, STAGE_PMOS, STAGE_TRACKS, legs=legs)
    height = geometry["top"]
    place(cell, rows, 0, height, flip=True)

    # C with its top plate on RAMP, bottom plate on R_comp
    y_cap = height + 0.4 - (plate_m5.bottom - mim.bottom)       # MIM's bottom edge
    trans = place(cell, cap, cap_x - mim.left, y_cap - mim.bottom)
    plate = extent(cap, "TopMetal1", trans)
    m5 = extent(cap, "Metal5", trans)
    top = m5.top + 0.6
    y_via = m5.center().y
    via(cell, "Metal2", "TopMetal1", x_ramp, y_via, 2, 2)
    rect(cell, "TopMetal1", plate.right - 1.0, y_via - 0.82, x_ramp + 0.82, y_via + 0.82)
    rect(cell, "Metal2", x_ramp - 0.1, height, x_ramp + 0.1, top)
    rect(cell, "Metal2", x_in - 0.1, height, x_in + 0.1, top)

    # R_comp: pieces stacked beside C, joined at alternate ends, VSS at the bottom one
    piece = device("rppd", **STAGE_RCOMP)
    turned = piece.dbbox().transformed(pya.DCplxTrans(1, 90, False, 0, 0))
    pads = []
    for i in range(STAGE_RCOMP_PIECES):
        trans = place(cell, piece, 0.4 - turned.left, height + 0.6 + 1.4 * i - turned.bottom, 90)
        pads.append(sorted(boxes(piece, "Metal1", trans), key=lambda b: b.left))
    for i in range(STAGE_RCOMP_PIECES - 1):
        a, b = pads[i][(i + 1) % 2], pads[i + 1][(i + 1) % 2]
        rect(cell, "Metal1", a.left, a.bottom, a.right, b.top)
    first, last = pads[0][0], pads[-1][STAGE_RCOMP_PIECES % 2]
    rect(cell, "Metal1", first.left, height - 0.5, first.right, first.top)
    x_plate = m5.left + 0.6
    rect(cell, "Metal1", last.left, last.bottom, x_plate + 0.35, last.top)
    via(cell, "Metal1", "Metal5", x_plate, last.center().y, 2, 2)

    # the bypass NMOS's BP rises beside IN and meets the strip from R_comp to the plate
    rect(cell, "Metal2", x_bp - 0.1, height, x_bp + 0.1, last.center().y + 0.1)
    via(cell, "Metal1", "Metal2", x_bp, last.center().y)
    return cell, {"ramp": x_ramp, "in": x_in, "exits": dict(exits), "top": top, "width": width,
                  "vss": (height - RAIL, height), "vdd": (height - geometry["vdd"][1], height - geometry["vdd"][0])}


# PARK LOGIC
# Set decode S = Y1 Y2 Y3, clear decode R = NOR3(Y1, Y2, not Y3), the memory node QN with
# its weak pull-up and capacitor, EN, PARK = NAND(QN, EN) and the preset boost
# BST = NAND(PARK, not Y3).

PARK_PMOS = [
    ("XS1P", 0.3, 0.13, "VDD", "YD1", "SN"),
    ("XS2P", 0.3, 0.13, "VDD", "YD2", "SN"),
    ("XS3P", 0.3, 0.13, "VDD", "YD3", "SN"),
    ("XSIP", 0.5, 0.13, "VDD", "SN", "S"),
    ("XY3P", 0.5, 0.13, "VDD", "YD3", "Y3B"),
    ("XR1P", 1, 0.13, "VDD", "YD1", "RA"),
    ("XR2P", 1, 0.13, "RB", "YD2", "RA"),
    ("XR3P", 1, 0.13, "R", "Y3B", "RB"),
    ("XRIP", 0.5, 0.13, "VDD", "R", "RN"),
    ("XQR", 0.5, 0.13, "QN", "RN", "QE"),
    ("XQRE", 0.5, 0.13, "VDD", "ENB", "QE"),
    ("XENP", 0.5, 0.13, "VDD", "EN", "ENB"),
    ("XP1P", 0.5, 0.13, "VDD", "QN", "PARK"),
    ("XP2P", 0.5, 0.13, "VDD", "EN", "PARK"),
    ("XPKP", 0.5, 0.13, "VDD", "PARK", "PARKN"),
    ("XB1P", 0.5, 0.13, "VDD", "PARK", "BST"),
    ("XB2P", 0.5, 0.13, "VDD", "Y3B", "BST"),
    ("XQL", 0.15, 10, "VDD", "PL", "QN"),
]
PARK_NMOS = [
    ("XS1N", 0.6, 0.13, "SN", "YD1", "SA"),
    ("XS2N", 0.6, 0.13, "SA", "YD2", "SB"),
    ("XS3N", 0.6, 0.13, "VSS", "YD3", "SB"),
    ("XSIN", 0.3, 0.13, "VSS", "SN", "S"),
    ("XY3N", 0.3, 0.13, "VSS", "YD3", "Y3B"),
    ("XR1N", 0.3, 0.13, "VSS", "YD1", "R"),
    ("XR2N", 0.3, 0.13, "VSS", "YD2", "R"),
    ("XR3N", 0.3, 0.13, "VSS", "Y3B", "R"),
    ("XRIN", 0.3, 0.13, "VSS", "R", "RN"),
    ("XQS", 0.5, 0.13, "VSS", "S", "QN"),
    ("XQE", 0.5, 0.13, "VSS", "ENB", "QN"),
    ("XENN", 0.3, 0.13, "VSS", "EN", "ENB"),
    ("XP1N", 0.6, 0.13, "PARK", "QN", "PA"),
    ("XP2N", 0.6, 0.13, "VSS", "EN", "PA"),
    ("XB1N", 0.6, 0.13, "BST", "PARK", "BA"),
    ("XB2N", 0.6, 0.13, "VSS", "Y3B", "BA"),
    ("XPKN", 0.3, 0.13, "VSS", "PARK", "PARKN"),
]
PARK_CAP = {"w": "4u", "l": "4u"}                   # XCQ, QN over VSS
PARK_TRACKS = ["YD1", "YD2", "YD3", "PL", "PARK", "PARKN", "BST", "QE", "RA", "RB", "R", "RN", "Y3B",
               "QN", "S", "SN", "SA", "SB", "PA", "BA", "ENB", "EN"]
PARK_ENTRIES = ["YD1", "YD2", "YD3", "PL", "PARK", "PARKN", "BST"]


def draw_park():
    cell = layout.create_cell("ifc_park")
    entries = [(net, 0.8 + 0.7 * i) for i, net in enumerate(PARK_ENTRIES)]
    x0 = entries[-1][1] + 1.2
    x_en = row_end("nmos", PARK_NMOS, x0) + 0.8
    cap = device("cmim", **PARK_CAP)
    mim, plate_m5 = extent(cap, "MIM"), extent(cap, "Metal5")
    cap_x = row_end("pmos", PARK_PMOS, x0) + 2.0 + (mim.left - plate_m5.left)
    x_qn = cap_x + mim.width() + 2.5
    width = x_qn + 1.5
    legs = [(net, x, "top", "Metal2") for net, x in entries] + [("EN", x_en, "bottom", "Metal4")]
    geometry = block(cell, x0, width, PARK_NMOS, PARK_PMOS, PARK_TRACKS, legs=legs)
    track, vss = geometry["track"], geometry["vss"]

    # memory capacitor: top plate on QN, bottom plate to the VSS rail
    cap_y = vss[1] + 1.5
    trans = place(cell, cap, cap_x - mim.left, cap_y - mim.bottom)
    plate = extent(cap, "TopMetal1", trans)
    y_qn = track["QN"]
    via(cell, "Metal3", "TopMetal1", x_qn, y_qn, 2, 2)
    rect(cell, "Metal3", geometry["x_end"] - 1.0, y_qn - 0.12, x_qn, y_qn + 0.12)
    rect(cell, "TopMetal1", plate.right - 1.0, plate.top - 1.64, x_qn + 0.82, plate.top)
    rect(cell, "TopMetal1", x_qn - 0.82, y_qn, x_qn + 0.82, plate.top)
    via(cell, "Metal1", "Metal5", cap_x + 0.5, vss[1] - 0.35, 2, 2)
    rect(cell, "Metal5", cap_x - 0.1, vss[1] - 0.7, cap_x + 1.1, cap_y)
    return cell, {"entries": dict(entries), "en": x_en, "top": geometry["top"], "vss": vss,
                  "vdd": geometry["vdd"], "width": width}


# CORE
# From the bottom: PARK logic, the pin channel, the three stages, the ramp bus and the
# mirror. Pin channel and bus are Metal3; stage exits drop into the pin channel in Metal4,
# everything else meets them in Metal2. VDD is strapped on the left edge, VSS on the right.

PINS = ["YD3", "PL", "YD2", "VDD", "YD1", "BST", "PARKN", "PARK", "VSS"]    # pin channel, bottom up
PIN_PITCH = 1.6
BUS = ["RAMP3", "RAMP2", "RAMP1"]                                 # bottom up
BUS_PITCH = 3.0
STAGE_TIES = {1: {"RST": "PARK", "PRE": "VDD", "BST": "VDD"},
              2: {"RST": "VSS", "PRE": "PARKN", "BST": "BST"},
              3: {"RST": "VSS", "PRE": "VDD", "BST": "VDD"}}


def clear_of(xs, others, distance):
    return all(abs(x - o) >= distance for x in xs for o in others)


def draw_core():
    top = layout.create_cell("ifc_core")
    mirror, mg = draw_mirror()
    stage, sg = draw_stage()
    park, pg = draw_park()

    # floorplan
    strap = 1.6
    x_stages = strap + 1.0
    stage_x = [x_stages + k * sg["width"] for k in range(3)]
    x_park, y_park = stage_x[1] + sg["exits"]["YD"] + 1.0 - pg["width"], 2.0    # mirrored, entries right
    width = max(stage_x[-1] + sg["width"], x_park + pg["width"]) + 1.0 + strap
    pin_y = {net: y_park + pg["top"] + 1.0 + PIN_PITCH * i for i, net in enumerate(PINS)}
    y_stages = pin_y[PINS[-1]] + 1.2
    y_stage_top = y_stages + sg["top"]
    bus_y = {net: y_stage_top + 1.0 + BUS_PITCH * i for i, net in enumerate(BUS)}
    y_mirror = bus_y[BUS[-1]] + 2.0
    height = y_mirror + mg["top"]

    # the mirror as near the centre as its drops allow, 1.5 um clear of the stage drops
    stage_drops = [x + sg[key] for x in stage_x for key in ("ramp", "in")]
    drops = [x for v in mg["drains"].values() for x in v]
    centre = (width - mg["width"]) / 2
    x_mirror = min((centre + 0.1 * k for k in range(-100, 101)),
                   key=lambda x: (not clear_of([x + d for d in drops], stage_drops, 1.5), abs(x - centre)))

    place(top, park, x_park + pg["width"], y_park, 180, flip=True)
    for x in stage_x:
        place(top, stage, x, y_stages)
    place(top, mirror, x_mirror, y_mirror)

    # power straps
    rect(top, "Metal2", 0, 0, strap, height)
    rect(top, "Metal2", width - strap, 0, width, height)
    for x2, y0, (y1, y2) in ((x_stages, y_stages, sg["vdd"]), (x_park, y_park, pg["vdd"]),
                             (x_mirror, y_mirror, mg["rail"])):
        rect(top, "Metal1", 0, y0 + y1, x2, y0 + y2)
        via(top, "Metal1", "Metal2", strap / 2, y0 + (y1 + y2) / 2, 2, 2)
    for x1, y0, (y1, y2) in ((stage_x[-1] + sg["width"], y_stages, sg["vss"]),
                             (x_park + pg["width"], y_park, pg["vss"])):
        rect(top, "Metal1", x1, y0 + y1, width, y0 + y2)
        via(top, "Metal1", "Metal2", width - strap / 2, y0 + (y1 + y2) / 2, 2, 2)

    # pin channel
    reach = {net: [] for net in PINS}
    reach["VDD"].append(strap / 2)
    reach["VSS"].append(width - strap / 2)
    for k, x0 in enumerate(stage_x, start=1):
        for net, x in sg["exits"].items():
            target = {"PL": "PL", "YD": f"YD{k}"}.get(net) or STAGE_TIES[k][net]
            rect(top, "Metal4", x0 + x - 0.1, pin_y[target] - 0.1, x0 + x + 0.1, y_stages + 0.1)
            via(top, "Metal3", "Metal4", x0 + x, pin_y[target])
            reach[target].append(x0 + x)
    for net, x in pg["entries"].items():
        x = x_park + pg["width"] - x
        rect(top, "Metal2", x - 0.1, y_park + pg["top"] - 0.1, x + 0.1, pin_y[net] + 0.1)
        via(top, "Metal2", "Metal3", x, pin_y[net])
        reach[net].append(x)
    for net, xs in reach.items():
        y = pin_y[net]
        if net in RAILS:
            via(top, "Metal2", "Metal3", xs[0], y, 2, 1)
        rect(top, "Metal3", min(xs) - 0.3, y - 0.15, max(xs) + 0.3, y + 0.15)

    # ramp bus: each route is one full-length track, two mirror drops and two stage drops
    routes = {net: [] for net in BUS}
    for k, x0 in enumerate(stage_x, start=1):
        routes[f"RAMP{k}"].append(x0 + sg["ramp"])
        routes[f"RAMP{k}"].append(stage_x[k % 3] + sg["in"])
    ends = [x for xs in routes.values() for x in xs]
    bus_x = (min(ends) - 0.5, max(ends) + 0.5)
    lengths = {}
    for net, y in bus_y.items():
        rect(top, "Metal3", bus_x[0], y - 0.15, bus_x[1], y + 0.15)
        length = bus_x[1] - bus_x[0]
        for x in routes[net]:
            rect(top, "Metal2", x - 0.1, y_stage_top - 0.1, x + 0.1, y + 0.1)
            via(top, "Metal2", "Metal3", x, y)
            length += y - y_stage_top
        for x in mg["drains"]["O" + net[-1]]:
            x += x_mirror
            rect(top, "Metal2", x - 0.15, y - 0.1, x + 0.15, y_mirror + 0.3)
            via(top, "Metal2", "Metal3", x, y)
            length += y_mirror - y
        lengths[net] = length

    # ports
    port(top, "Metal2", "VDD", 0, height - 2.0, strap, height)
    port(top, "Metal2", "VSS", width - strap, height - 2.0, width, height)
    gx = x_mirror + MIRROR_PITCH
    port(top, "Metal1", "IIN", gx, y_mirror + mg["gate"] - 0.2, gx + 1.0, y_mirror + mg["gate"] + 0.2)
    x = x_park + pg["width"] - pg["en"]
    port(top, "Metal4", "EN", x - 0.1, 0, x + 0.1, y_park + 0.5)
    x = min(reach["PL"])
    port(top, "Metal3", "PL", x - 0.3, pin_y["PL"] - 0.15, x + 0.7, pin_y["PL"] + 0.15)
    x = stage_x[1] + sg["exits"]["YD"]
    port(top, "Metal3", "YD2", x - 0.3, pin_y["YD2"] - 0.15, x + 0.3, pin_y["YD2"] + 0.15)
    return top, width, height, lengths


# WRITE

core, core_width, core_height, ramp_lengths = draw_core()
print(f"ifc_core {core_width:.1f} x {core_height:.1f} um")
for net, length in sorted(ramp_lengths.items()):
    print(f"{net} outside the cells: {length:.2f} um")
layout.write(GDS)
