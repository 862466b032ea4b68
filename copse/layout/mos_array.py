# ==============================================================================
# mos_array.py   MOS finger arrays with dummies and rings
# ==============================================================================

import pya

from copse.layout import draw as drawing


def _um(value):
    return drawing.nm(value * 1e-6)


# ------------------------------------------------------------------------------
# Rules and sizes
# ------------------------------------------------------------------------------

CONT              = _um(0.16)
CONT_SPACE        = _um(0.18)
VIA               = _um(0.19)
VIA_SPACE         = _um(0.22)
VIA_SPACE_ARRAY   = _um(0.29)    # V1.b1, more than 3 x 3 cuts
ENDCAP            = _um(0.05)    # M1.c1, V1.c1, M2.c1
POLY_ENCLOSURE    = _um(0.07)    # Cnt.d
POLY_ACTIV        = _um(0.07)    # Gat.d
POLY_CONT_ACTIV   = _um(0.14)    # Cnt.e
ACTIV_ENCLOSURE   = _um(0.07)    # Cnt.c
M1_SPACE          = _um(0.22)    # M1.e, wide lines
METAL_SPACE       = _um(0.24)    # M2.e, wide lines
PSD_ENCLOSURE     = _um(0.10)

COLUMN            = _um(0.21)    # source and drain columns, Metal1 and Metal2
COLUMN_LEAST      = _um(0.43)    # M1.d, 0.09 um2 at the column width
SPLIT_GAP         = _um(0.40)    # source and drain Metal2 apart along a column
DRAIN_GATE_BAR    = _um(0.60)    # gate Metal1 bar that the drains cross
SOURCE_GATE_BAR   = _um(1.80)    # gate Metal1 bar that the sources cross
CONTACT_BAND      = _um(0.60)    # two rows of gate contacts in each bar
GATE_STRAP        = _um(1.20)    # gate Metal1 at the array's ends
STRAP             = _um(2.00)    # source and drain Metal2 bars
STRAP_GAP         = _um(0.30)    # strap bars to the gate ring
RING              = _um(0.50)    # ptap guard ring
RING_GAP          = _um(0.30)    # guard ring to the gate ring
PIN               = _um(2.00)


# ------------------------------------------------------------------------------
# Rules and sizes of the row styles
# ------------------------------------------------------------------------------

PCELLS            = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}
STYLES            = ("ring", "rf", "bias")
LEAST_FINGER      = _um(0.15)    # Act.a
FINE_FINGER       = _um(0.30)    # a narrower finger must be a multiple of FINE_STEP
FINE_STEP         = _um(0.01)
LEAST_LENGTH      = _um(0.13)

PAD               = _um(0.21)    # column Metal1 and Metal2 where vias land
VIA_BAND          = _um(0.70)    # column length at each end that takes vias
STUB_OVERLAP      = _um(0.05)
POLY_GAP          = _um(0.25)    # diffusion to the gate poly bar
GATE_BAR          = _um(0.60)    # gate Metal1 over its contact row
DRAIN_GAP         = _um(0.30)    # finger poly ends to the drain strap
DRAIN_STRAP       = _um(1.00)
SOURCE_STRAP      = _um(1.50)
HEAD              = _um(0.30)    # poly under a dummy gate's contact
JOIN              = _um(0.60)    # gate join, Metal1
JOIN_GAP          = _um(0.30)    # gate join to the outer columns
DRAIN_JOIN_GAP    = _um(1.00)    # drain join to the ends of the source straps
SEGMENT_GAP       = _um(1.00)    # outer columns of neighbouring segments
NTAP              = _um(1.00)    # NBL.a
NWELL_ENCLOSURE   = _um(0.31)    # NW.c
GATE_PIN          = _um(1.00)

# Gate feed of the rf style
RF_CONTACT_ROWS   = 3
RF_GATE_BAR       = _um(1.50)    # gate Metal1 over its contact rows
FEED              = _um(3.00)    # gate bar end that takes the port's vias
RF_RING           = _um(3.00)    # tap ring that carries the far row's sources


def _boxes(cell, name):
    index = drawing.layer(cell.layout(), name)
    return [shape.box for shape in cell.shapes(index).each() if shape.is_box()]


def _cut_boxes(name, left, bottom, right, top, size, space, array_space=None, limit=3):
    """Square cuts filling a region, centred; one axis is widened for a large array."""
    def count(span, pitch_space):
        return max(0, (span + pitch_space) // (size + pitch_space))

    columns = count(right - left, space)
    rows = count(top - bottom, space)
    row_space = space
    if array_space and columns > limit and rows > limit:
        row_space = array_space
        rows = count(top - bottom, row_space)
    if columns == 0 or rows == 0:
        raise ValueError(f"no {name} fits in ({left}, {bottom}; {right}, {top})")
    x0 = left + drawing.snap((right - left - columns * size - (columns - 1) * space) // 2)
    y0 = bottom + drawing.snap((top - bottom - rows * size - (rows - 1) * row_space) // 2)
    return [pya.Box(x0 + column * (size + space), y0 + row * (size + row_space),
                    x0 + column * (size + space) + size, y0 + row * (size + row_space) + size)
            for row in range(rows) for column in range(columns)]


def _cuts(cell, name, left, bottom, right, top, size, space, array_space=None, limit=3):
    """Fill a region with square cuts, centred; one axis is widened for a large array."""
    for cut in _cut_boxes(name, left, bottom, right, top, size, space, array_space, limit):
        drawing.box(cell, name, cut.left, cut.bottom, cut.right, cut.top)


# ------------------------------------------------------------------------------
# Unit devices
# ------------------------------------------------------------------------------

class Unit:
    """Where the kit's PCell puts its contact columns, fingers and diffusion."""

    def __init__(self, cell):
        contacts = _boxes(cell, "Cont")
        # The pmos PCell draws some of its boxes twice.
        poly = sorted({(box.left, box.bottom, box.right, box.top) for box in _boxes(cell, "GatPoly")})
        activ = _boxes(cell, "Activ")
        self.cell = cell
        self.columns = sorted({(box.left + box.right) // 2 for box in contacts})
        self.fingers = [(left, right) for left, _, right, _ in poly]
        self.bottom = min(box.bottom for box in activ)
        self.top = max(box.top for box in activ)
        self.poly_bottom = min(bottom for _, bottom, _, _ in poly)
        self.pitch = self.columns[1] - self.columns[0]


# ------------------------------------------------------------------------------
# Plan checks
# ------------------------------------------------------------------------------
# Every refusal is raised before a cell is created, so the tiler writes nothing.

def _field(data, key, where):
    if not isinstance(data, dict) or key not in data:
        raise ValueError(f"{where} has no {key!r}")
    return data[key]


def _count(data, key, where):
    value = _field(data, key, where)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{where}: {key} {value!r} is not a whole number")
    if value < 1:
        raise ValueError(f"{where}: {key} is {value}, at least 1 is needed")
    return value


def _length(data, key, where):
    value = _field(data, key, where)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise ValueError(f"{where}: {key} {value!r} is not a positive length in metres")
    size = drawing.nm(value)
    if size % drawing.GRID:
        raise ValueError(f"{where}: {key} {size} nm is off the {drawing.GRID} nm grid")
    return size


def check(plan):
    """Refuse a plan that the kit's PCells or the row styles cannot draw."""
    name = _field(plan, "name", "the plan")
    model = _field(plan, "model", name)
    if model not in PCELLS:
        raise ValueError(f"{name}: no PCell draws a {model!r}")
    style = _field(plan, "style", name)
    if style not in STYLES:
        raise ValueError(f"{name}: style {style!r} is not one of {', '.join(STYLES)}")
    ring = _field(plan, "ring", name)

    devices = _field(plan, "devices", name)
    if not isinstance(devices, list) or not devices:
        raise ValueError(f"{name}: the plan holds no device")
    for index, device in enumerate(devices):
        where = f"{name} device {index}"
        label = _field(device, "name", where)
        where = f"{name} {label}"
        _count(device, "fingers", where)
        finger = _length(device, "finger_width", where)
        if finger < LEAST_FINGER:
            raise ValueError(f"{where}: a finger of {finger} nm is under the kit's {LEAST_FINGER} nm")
        if finger < FINE_FINGER and finger % FINE_STEP:
            raise ValueError(f"{where}: a finger of {finger} nm is under {FINE_FINGER} nm "
                             f"and no multiple of {FINE_STEP} nm, so the PCell draws it without contacts")
        length = _length(device, "length", where)
        if length < LEAST_LENGTH:
            raise ValueError(f"{where}: a length of {length} nm is under the kit's {LEAST_LENGTH} nm")
        for terminal in ("drain", "gate", "source", "bulk"):
            if not isinstance(_field(device, terminal, where), str):
                raise ValueError(f"{where}: the {terminal} net is not a name")
        if device["bulk"] != ring:
            raise ValueError(f"{where}: bulk {device['bulk']} is not the ring's net {ring}")

    rows = _field(plan, "rows", name)
    if not isinstance(rows, list) or not rows or not all(isinstance(row, list) and row for row in rows):
        raise ValueError(f"{name}: the rows are not lists of segments")
    drawn = [0] * len(devices)
    for number, row in enumerate(rows):
        for segment in row:
            where = f"{name} row {number}"
            index = _field(segment, "device", where)
            if isinstance(index, bool) or not isinstance(index, int) or not 0 <= index < len(devices):
                raise ValueError(f"{where}: device {index!r} is not an index of the devices")
            drawn[index] += _count(segment, "fingers", where)
    for device, count in zip(devices, drawn):
        if count != device["fingers"]:
            raise ValueError(f"{name}: the rows draw {count} fingers of {device['name']}, "
                             f"which has {device['fingers']}")

    if style != "ring":
        _check_rows(plan)


def _check_rows(plan):
    """What the rf and bias styles join inside the cell, and what they refuse to."""
    name, devices, rows, ring = plan["name"], plan["devices"], plan["rows"], plan["ring"]
    sizes = {(drawing.nm(device["finger_width"]), drawing.nm(device["length"])) for device in devices}
    if len(sizes) != 1:
        raise RuntimeError(f"{name}: the devices of one array must share finger width and length")
    if len(rows) > 1 and len(devices) > 1:
        raise RuntimeError(f"{name}: an array of several rows holds one device, not {len(devices)}")
    gates = {device["gate"] for device in devices}
    sources = {device["source"] for device in devices}
    if len(gates) > 1 or len(sources) > 1:
        raise RuntimeError(f"{name}: the devices side by side must share their gate and source nets")
    gate, source = gates.pop(), sources.pop()
    if gate in (source, ring):
        raise RuntimeError(f"{name}: a gate on {gate} is not drawn")
    if plan["style"] == "rf" and (len(devices) > 1 or devices[0]["drain"] == gate):
        raise RuntimeError(f"{name}: the rf style draws one device with its drain off its gate")
    for device in devices:
        if device["drain"] in (source, ring):
            raise RuntimeError(f"{name}: {device['name']} has its drain on {device['drain']}, which is not drawn")

    # Drains of neighbouring segments on one net share a strap; a diode's strap
    # reaches the gate join at the row's end.
    for row in rows:
        runs = []
        for segment in row:
            drain = devices[segment["device"]]["drain"]
            if not runs or runs[-1] != drain:
                runs.append(drain)
        if len(set(runs)) != len(runs):
            raise RuntimeError(f"{name}: the drain straps of one net are split by another net")
        if gate in runs[1:-1]:
            raise RuntimeError(f"{name}: a diode must sit at an end of its row")


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def draw(layout, plan):
    check(plan)
    if plan["style"] == "ring":
        return draw_ring(layout, plan)
    return draw_rows(layout, plan)


def draw_ring(layout, plan):
    """One row of an NMOS, its gate closed in a ring contacted at both ends of every finger."""
    device = plan["devices"][0]
    if plan["model"] != "sg13_lv_nmos" or len(plan["devices"]) != 1 or len(plan["rows"]) != 1:
        raise RuntimeError(f"{plan['name']}: the ring style draws one NMOS in one row")
    fingers = device["fingers"]
    if fingers % 2:
        raise RuntimeError(f"{plan['name']}: the ring style needs an even finger count, not {fingers}")
    finger_width = device["finger_width"]
    length = drawing.microns(device["length"])
    top = layout.create_cell(plan["name"])

    unit = Unit(drawing.pcell(layout, "nmos", w=drawing.microns(2 * finger_width), l=length, ng=2))
    dummy = Unit(drawing.pcell(layout, "nmos", w=drawing.microns(finger_width), l=length, ng=1))
    pitch = unit.pitch
    if dummy.pitch != pitch or len(unit.columns) != 3:
        raise RuntimeError("the nmos PCell changed its column pitch")

    # Units share their end source columns, so the array is one diffusion.
    for index in range(fingers // 2):
        drawing.place(top, unit.cell, 2 * index * pitch, 0)
    drawing.place(top, dummy.cell, -pitch, 0)
    drawing.place(top, dummy.cell, fingers * pitch, 0)

    # The columns run from the left dummy's outer diffusion to the right one's,
    # so they read S S D S ... D S S.
    centres = [unit.columns[0] + index * pitch for index in range(-1, fingers + 2)]
    sources = [index % 2 == 1 or index in (0, fingers + 2) for index in range(len(centres))]
    low, high = unit.bottom, unit.top
    first_finger = unit.fingers[0][0]
    last_finger = unit.fingers[1][1] + (fingers - 2) * pitch
    leftmost = centres[0] - COLUMN // 2
    rightmost = centres[-1] + COLUMN // 2

    # levels, bottom to top
    contact_bottom = high + POLY_CONT_ACTIV
    bridge_top = contact_bottom + CONT + ENDCAP
    gate_top = bridge_top + M1_SPACE
    gate_bottom = low - M1_SPACE
    bar_top = gate_top + DRAIN_GATE_BAR
    bar_bottom = gate_bottom - SOURCE_GATE_BAR
    source_top = bar_bottom - STRAP_GAP
    drain_bottom = bar_top + STRAP_GAP
    inner_bottom = source_top - STRAP
    inner_top = drain_bottom + STRAP
    outer_bottom = inner_bottom - RING
    outer_top = inner_top + RING

    # edges, left to right
    strap_right = leftmost - METAL_SPACE
    strap_left = strap_right - GATE_STRAP
    far_left = rightmost + METAL_SPACE
    far_right = far_left + GATE_STRAP
    inner_left = strap_left - RING_GAP
    inner_right = far_right + RING_GAP
    outer_left = inner_left - RING
    outer_right = inner_right + RING

    # ------------------------------------------------------------------------------
    # Source and drain columns
    # ------------------------------------------------------------------------------
    # Sources take Metal2 over the lower part of their columns and drains over
    # the upper part, to keep the drain-source coupling of the columns low.

    middle = drawing.snap((low + high) // 2)
    split = high - low >= 2 * (VIA + 2 * ENDCAP) + SPLIT_GAP
    source_end = middle - SPLIT_GAP // 2 if split else high
    drain_end = middle + SPLIT_GAP // 2 if split else low

    # A short column grows upwards, over the poly bar, to its least area.
    column_top = max(high, low + COLUMN_LEAST)
    for centre, source in zip(centres, sources):
        left, right = centre - COLUMN // 2, centre + COLUMN // 2
        drawing.box(top, "Metal1", left, low, right, column_top)
        if source:
            drawing.box(top, "Metal2", left, source_top - ENDCAP, right, source_end)
            _cuts(top, "Via1", left, low + ENDCAP, right, source_end - ENDCAP, VIA, VIA_SPACE)
        else:
            drawing.box(top, "Metal2", left, drain_end, right, drain_bottom + ENDCAP)
            _cuts(top, "Via1", left, drain_end + ENDCAP, right, high - ENDCAP, VIA, VIA_SPACE)

    # ------------------------------------------------------------------------------
    # Dummy gates tied to the source
    # ------------------------------------------------------------------------------

    finger_left, finger_right = dummy.fingers[0]
    for offset, pair in ((-pitch, centres[:2]), (fingers * pitch, centres[-2:])):
        centre = offset + (finger_left + finger_right) // 2
        drawing.box(top, "GatPoly", centre - CONT // 2 - POLY_ENCLOSURE, high + POLY_ACTIV,
                    centre + CONT // 2 + POLY_ENCLOSURE, contact_bottom + CONT + POLY_ENCLOSURE)
        drawing.box(top, "Cont", centre - CONT // 2, contact_bottom, centre + CONT // 2, contact_bottom + CONT)
        drawing.box(top, "Metal1", pair[0] - COLUMN // 2, high - ENDCAP, pair[1] + COLUMN // 2, bridge_top)

    # ------------------------------------------------------------------------------
    # Gate ring, contacted at both ends of every finger
    # ------------------------------------------------------------------------------
    # The drains cross the top bar, so it is kept narrow against gate-drain
    # coupling; the wide bottom bar, under the sources, carries most of the gate
    # current. The top bar clears the dummy gate ties by a Metal1 space.

    for metal_bottom, metal_top, contacts_bottom, contacts_top, poly_bottom, poly_top in (
            (gate_top, bar_top, gate_top, gate_top + CONTACT_BAND,
             high + POLY_ACTIV, gate_top + CONTACT_BAND - ENDCAP + POLY_ENCLOSURE),
            (bar_bottom, gate_bottom, gate_bottom - CONTACT_BAND, gate_bottom,
             gate_bottom - CONTACT_BAND + ENDCAP - POLY_ENCLOSURE, low - POLY_ACTIV)):
        drawing.box(top, "GatPoly", first_finger, poly_bottom, last_finger, poly_top)
        drawing.box(top, "Metal1", strap_left, metal_bottom, far_right, metal_top)
        _cuts(top, "Cont", first_finger + POLY_ENCLOSURE, contacts_bottom + ENDCAP,
              last_finger - POLY_ENCLOSURE, contacts_top - ENDCAP, CONT, CONT_SPACE)

    for left, right in ((strap_left, strap_right), (far_left, far_right)):
        drawing.box(top, "Metal1", left, bar_bottom, right, bar_top)

    # ------------------------------------------------------------------------------
    # Guard ring
    # ------------------------------------------------------------------------------

    drawing.ptap_ring(top, pya.Box(inner_left, inner_bottom, inner_right, inner_top), RING, PSD_ENCLOSURE)

    # ------------------------------------------------------------------------------
    # Port straps
    # ------------------------------------------------------------------------------

    drawing.box(top, "Metal2", strap_left, outer_bottom, far_right, source_top)
    drawing.box(top, "Metal2", strap_left, drain_bottom, far_right, outer_top)
    drawing.box(top, "Metal2", outer_left, bar_bottom, strap_right, bar_top)
    _cuts(top, "Via1", strap_left + ENDCAP, bar_bottom + ENDCAP, strap_right - ENDCAP,
          bar_top - ENDCAP, VIA, VIA_SPACE, VIA_SPACE_ARRAY)

    # ports
    centre = drawing.snap((strap_left + far_right) // 2)
    half = PIN // 2
    return top, [
        drawing.port(top, device["drain"], device["drain"], "Metal2",
                     pya.Box(centre - half, inner_top, centre + half, outer_top), "top"),
        drawing.port(top, device["source"], device["source"], "Metal2",
                     pya.Box(centre - half, outer_bottom, centre + half, inner_bottom), "bottom"),
        drawing.port(top, device["gate"], device["gate"], "Metal2",
                     pya.Box(outer_left, middle - half, inner_left, middle + half), "left"),
        drawing.port(top, plan["ring"], plan["ring"], "Metal1",
                     pya.Box(inner_right, middle - half, outer_right, middle + half), "right"),
    ]


# ------------------------------------------------------------------------------
# Rows of fingers, gate on one side and drain on the other
# ------------------------------------------------------------------------------

class Levels:
    """Heights in a row drawn upright: the drain strap under the diffusion, the
    gate bar and then the source strap over it."""

    def __init__(self, unit, rf=False):
        low, high = unit.bottom, unit.top
        band = min(VIA_BAND, high - low)
        tall = max(band, COLUMN_LEAST)
        self.low, self.high = low, high
        self.drain_pad = (low + band - tall, low + band)
        self.source_pad = (high - tall, high)
        drain_top = min(unit.poly_bottom, self.drain_pad[0]) - DRAIN_GAP
        self.drain = (drain_top - DRAIN_STRAP, drain_top)

        rows = RF_CONTACT_ROWS if rf else 1
        contacts = rows * CONT + (rows - 1) * CONT_SPACE
        self.poly_bar = (high + POLY_GAP, high + POLY_GAP + contacts + 2 * POLY_ENCLOSURE)
        self.contact = (high + POLY_GAP + POLY_ENCLOSURE, high + POLY_GAP + POLY_ENCLOSURE + contacts)
        self.gate = (self.contact[0] - ENDCAP, self.contact[0] - ENDCAP + (RF_GATE_BAR if rf else GATE_BAR))
        self.head = self.gate[1] + M1_SPACE
        self.source = (self.head, self.head + SOURCE_STRAP)


class Frame:
    """A row's own frame, placed in the cell by a transformation."""

    def __init__(self, cell, trans):
        self.cell = cell
        self.trans = trans

    def box(self, name, left, bottom, right, top):
        placed = pya.Box(left, bottom, right, top).transformed(self.trans)
        drawing.box(self.cell, name, placed.left, placed.bottom, placed.right, placed.top)

    def cuts(self, name, left, bottom, right, top, size, space):
        for cut in _cut_boxes(name, left, bottom, right, top, size, space):
            self.box(name, cut.left, cut.bottom, cut.right, cut.top)

    def place(self, unit, x):
        self.cell.insert(pya.CellInstArray(unit.cell.cell_index(), self.trans * pya.Trans(x, 0)))


def _widen(left, right, least):
    """A span on the grid that holds left to right and is at least least wide."""
    if right - left >= least:
        return left, right
    start = drawing.snap(left - (least - (right - left)) // 2)
    return start, start + least


def _segments(row, devices, pitch):
    """Each segment of a row as (x, device, fingers); x is where its first unit sits."""
    placed = []
    x = 0
    for segment in row:
        placed.append((x, devices[segment["device"]], segment["fingers"]))
        x += (segment["fingers"] + 2) * pitch + SEGMENT_GAP
    return placed


def _drain_column(column, count):
    """Whether a column of a segment is on the drain; -1 and count + 1 are the dummies' outer ones."""
    if column == count + 1:
        return count % 2 == 1
    return column > 0 and column % 2 == 1


def _draw_row(frame, placed, pair, single, levels, gate_left, gate_right):
    """One row in its own frame; returns its drain runs, source run and gate bar end."""
    pitch = pair.pitch
    first_column = pair.columns[0]
    finger_left, finger_right = pair.fingers[0]
    half = PAD // 2
    drains, source_items, bar_ends = [], [], []

    for x, device, count in placed:
        # units, then the end dummies
        for index in range(count // 2):
            frame.place(pair, x + 2 * index * pitch)
        if count % 2:
            frame.place(single, x + (count - 1) * pitch)
        frame.place(single, x - pitch)
        frame.place(single, x + count * pitch)

        # columns: drains take Metal2 at their lower end, sources at their upper end
        drain_columns = []
        for column in range(-1, count + 2):
            centre = x + first_column + column * pitch
            if _drain_column(column, count):
                bottom, top = levels.drain_pad
                frame.box("Metal2", centre - half, levels.drain[1] - STUB_OVERLAP, centre + half, top)
                drain_columns.append(centre)
            else:
                bottom, top = levels.source_pad
                frame.box("Metal2", centre - half, bottom, centre + half, levels.source[0] + STUB_OVERLAP)
                source_items.append(centre)
            frame.box("Metal1", centre - half, bottom, centre + half, top)
            frame.cuts("Via1", centre - half, bottom + ENDCAP, centre + half, top - ENDCAP, VIA, VIA_SPACE)
        drains.append((device["drain"], drain_columns[0] - half, drain_columns[-1] + half))

        # gate poly bar, contacted along its length
        fingers = [(x + finger_left + index * pitch, x + finger_right + index * pitch) for index in range(count)]
        for left, right in fingers:
            frame.box("GatPoly", left, levels.high, right, levels.poly_bar[1])
        bar_left, bar_right = _widen(fingers[0][0], fingers[-1][1], HEAD)
        frame.box("GatPoly", bar_left, levels.poly_bar[0], bar_right, levels.poly_bar[1])
        frame.cuts("Cont", bar_left + POLY_ENCLOSURE, levels.contact[0], bar_right - POLY_ENCLOSURE,
                   levels.contact[1], CONT, CONT_SPACE)
        bar_ends.append(bar_right)

        # dummy gates rise past the gate bar to the source strap
        for left, right in ((fingers[0][0] - pitch, fingers[0][1] - pitch),
                            (fingers[-1][0] + pitch, fingers[-1][1] + pitch)):
            head_left, head_right = _widen(left, right, HEAD)
            contact = drawing.snap((head_left + head_right - CONT) // 2)
            pad = contact - (PAD - CONT) // 2
            via_bottom = levels.head + ENDCAP
            contact_bottom = via_bottom + (VIA - CONT) // 2
            frame.box("GatPoly", left, levels.high, right, contact_bottom)
            frame.box("GatPoly", head_left, contact_bottom - POLY_ENCLOSURE,
                      head_right, contact_bottom + CONT + POLY_ENCLOSURE)
            frame.box("Cont", contact, contact_bottom, contact + CONT, contact_bottom + CONT)
            frame.box("Metal1", pad, levels.head, pad + PAD, levels.head + COLUMN_LEAST)
            via = contact - (VIA - CONT) // 2
            frame.box("Via1", via, via_bottom, via + VIA, via_bottom + VIA)
            source_items.append(pad + half)

    # gate Metal1 bar, out to the joins
    frame.box("Metal1", gate_left, levels.gate[0], gate_right or max(bar_ends), levels.gate[1])

    # neighbouring drains on one net share a strap
    runs = []
    for net, left, right in drains:
        if runs and runs[-1][0] == net:
            runs[-1] = (net, runs[-1][1], right)
        else:
            runs.append((net, left, right))
    return runs, (min(source_items) - half, max(source_items) + half)


def draw_rows(layout, plan):
    """The rf and bias styles: rows folded as planned, each row's drains on a
    strap on one side and its gate bar and source strap on the other."""
    name, devices, rows, ring = plan["name"], plan["devices"], plan["rows"], plan["ring"]
    gate, source = devices[0]["gate"], devices[0]["source"]
    pcell = PCELLS[plan["model"]]
    finger_width = devices[0]["finger_width"]
    length = drawing.microns(devices[0]["length"])
    top = layout.create_cell(name)

    pair = Unit(drawing.pcell(layout, pcell, w=drawing.microns(2 * finger_width), l=length, ng=2))
    single = Unit(drawing.pcell(layout, pcell, w=drawing.microns(finger_width), l=length, ng=1))
    if (single.pitch != pair.pitch or len(pair.columns) != 3 or single.fingers != pair.fingers[:1]
            or (single.bottom, single.top) != (pair.bottom, pair.top)):
        raise RuntimeError(f"the {pcell} PCell changed its columns or fingers")
    pitch = pair.pitch
    rf = plan["style"] == "rf"
    levels = Levels(pair, rf)
    half = PAD // 2

    # ------------------------------------------------------------------------------
    # Rows, the top one upright and every other one flipped to share a strap
    # ------------------------------------------------------------------------------

    count = len(rows)
    upright = [(count - 1 - index) % 2 == 0 for index in range(count)]
    offsets = [0]
    for index in range(1, count):
        if upright[index - 1]:
            offsets.append(offsets[-1] + levels.source[0] + levels.source[1])
        else:
            offsets.append(offsets[-1] - levels.drain[0] - levels.drain[1])
    frames = [pya.Trans(0, not up, 0, offset) for up, offset in zip(upright, offsets)]
    placed = [_segments(row, devices, pitch) for row in rows]

    leftmost = pair.columns[0] - pitch
    rightmost = max(row[-1][0] + pair.columns[0] + (row[-1][2] + 1) * pitch for row in placed)
    left_join = (leftmost - half - JOIN_GAP - JOIN, leftmost - half - JOIN_GAP)
    if rf:
        left_join = (leftmost - half - METAL_SPACE - FEED, leftmost - half - METAL_SPACE)
    right_join = None
    for row in placed:
        nets = list(dict.fromkeys(device["drain"] for _, device, _ in row))
        if len(nets) > 1 and nets[-1] == gate:
            right_join = (rightmost + half + JOIN_GAP, rightmost + half + JOIN_GAP + JOIN)

    straps = {}
    gate_bars = []
    feeds = []
    activ = []
    for row, trans in zip(placed, frames):
        runs, source_run = _draw_row(Frame(top, trans), row, pair, single, levels,
                                     left_join[0], right_join[1] if right_join else None)
        found = [("drain", run, levels.drain) for run in runs] + [("source", (source, *source_run), levels.source)]
        for role, (net, left, right), (bottom, top_edge) in found:
            box = pya.Box(left, bottom, right, top_edge).transformed(trans)
            level = straps.setdefault((role, box.bottom, box.top), {})
            if net in level:
                level[net] = (min(level[net][0], box.left), max(level[net][1], box.right))
            else:
                level[net] = (box.left, box.right)
        gate_bars.append(pya.Box(0, levels.gate[0], 1, levels.gate[1]).transformed(trans))
        feeds.append(pya.Box(0, levels.gate[0], 1, levels.source[1]).transformed(trans))
        activ.append(pya.Box(0, levels.low, 1, levels.high).transformed(trans))

    drain_levels = sorted(key for key in straps if key[0] == "drain")
    source_levels = sorted(key for key in straps if key[0] == "source")
    middle = (min(box.bottom for box in activ) + max(box.top for box in activ)) // 2

    # ------------------------------------------------------------------------------
    # Drain straps: diodes to the gate joins, the rest to their ports
    # ------------------------------------------------------------------------------

    gate_pin = (drawing.snap(middle - GATE_PIN // 2), drawing.snap(middle - GATE_PIN // 2) + GATE_PIN)
    left_span = [min(box.bottom for box in gate_bars), max(box.top for box in gate_bars)]
    right_span = list(left_span)
    drain_ports = []
    diode = False
    for key in drain_levels:
        _, bottom, top_edge = key
        for net, (left, right) in sorted(straps[key].items(), key=lambda item: item[1]):
            if net == gate and left == min(run[0] for run in straps[key].values()):
                left = left_join[0]
                gate_pin = (bottom, top_edge)
                diode = True
                _cuts(top, "Via1", left_join[0] + ENDCAP, bottom + ENDCAP, left_join[1] - ENDCAP,
                      top_edge - ENDCAP, VIA, VIA_SPACE)
            elif net == gate:
                right = right_join[1]
                right_span = [min(right_span[0], bottom), max(right_span[1], top_edge)]
                _cuts(top, "Via1", right_join[0] + ENDCAP, bottom + ENDCAP, right_join[1] - ENDCAP,
                      top_edge - ENDCAP, VIA, VIA_SPACE)
            else:
                drain_ports.append((net, left, right, bottom, top_edge))
            straps[key][net] = (left, right)
    left_span = [min(left_span[0], gate_pin[0]), max(left_span[1], gate_pin[1])]

    # Several rows join their drain straps on the right, clear of the sources.
    drain_join = None
    if count > 1 and len(drain_levels) > 1:
        drain_join = (rightmost + half + DRAIN_JOIN_GAP, rightmost + half + DRAIN_JOIN_GAP + JOIN)
        drawing.box(top, "Metal2", drain_join[0], drain_levels[0][1], drain_join[1], drain_levels[-1][2])
        for key in drain_levels:
            net, (left, right) = next(iter(straps[key].items()))
            straps[key][net] = (left, drain_join[1])

    # ------------------------------------------------------------------------------
    # Gate joins and source join
    # ------------------------------------------------------------------------------

    # Sources on the ring's net land on its top and bottom bars, and straps
    # between rows on its left bar over the gate join.
    lowest = min(level[1] for level in straps)

    def landing(key):
        if key == source_levels[-1]:
            return "top"
        return "bottom" if key[1] == lowest else "left"

    # The rf style lands the port's vias on the gate bars' own ends, across
    # their full width, and joins the bars of several rows there. Its Metal2
    # stands clear of the source straps that cross the join.
    if rf:
        spans = feeds if count == 1 else gate_bars
        feed = (min(box.bottom for box in spans), max(box.top for box in spans))
        drawing.box(top, "Metal1", left_join[0], feed[0], left_join[1], feed[1])
        if source == ring:
            crossing = [key for key in source_levels if landing(key) == "left"]
        else:
            crossing = source_levels if len(source_levels) > 1 else []
        pieces = [feed]
        for _, bottom, top_edge in crossing:
            pieces = [piece for low, high in pieces
                      for piece in ((low, min(high, bottom - METAL_SPACE)), (max(low, top_edge + METAL_SPACE), high))
                      if piece[1] - piece[0] >= VIA + 2 * ENDCAP]
        if not pieces:
            raise RuntimeError(f"{name}: no room for the gate port's vias between the source straps")
        for low, high in pieces:
            drawing.box(top, "Metal2", left_join[0], low, left_join[1], high)
            _cuts(top, "Via1", left_join[0] + ENDCAP, low + ENDCAP, left_join[1] - ENDCAP, high - ENDCAP,
                  VIA, VIA_SPACE, VIA_SPACE_ARRAY)
        if count == 1:
            gate_pin = feed
        else:
            low, high = min(pieces, key=lambda piece: abs((piece[0] + piece[1]) // 2 - middle))
            start = drawing.snap(min(max(middle - PIN // 2, low), high - PIN))
            gate_pin = (max(start, low), min(start + PIN, high))
    else:
        drawing.box(top, "Metal1", left_join[0], left_span[0], left_join[1], left_span[1])
    if right_join:
        drawing.box(top, "Metal1", right_join[0], right_span[0], right_join[1], right_span[1])
    if source != ring and len(source_levels) > 1:
        for key in source_levels:
            left, right = straps[key][source]
            straps[key][source] = (left_join[0], right)
            _cuts(top, "Via2", left_join[0] + ENDCAP, key[1] + ENDCAP, left_join[1] - ENDCAP,
                  key[2] - ENDCAP, VIA, VIA_SPACE)
        drawing.box(top, "Metal3", left_join[0], source_levels[0][1], left_join[1], source_levels[-1][2])

    for key, runs in straps.items():
        for left, right in runs.values():
            drawing.box(top, "Metal2", left, key[1], right, key[2])

    # ------------------------------------------------------------------------------
    # Tap ring, in an NWell for a PMOS
    # ------------------------------------------------------------------------------

    # An rf array whose sources are on the ring's net takes its port on the
    # strap that lands on the ring's bottom bar, or else its top bar, and
    # brings the other rows' current round a wide ring.
    landed = rf and source == ring
    ring_width = RF_RING if landed and count > 1 else RING
    inner = top.bbox().enlarged(RING_GAP, RING_GAP)
    if pcell == "pmos":
        outer = drawing.ntap_ring(top, inner, max(NTAP, ring_width), NWELL_ENCLOSURE)
    else:
        outer = drawing.ptap_ring(top, inner, ring_width, PSD_ENCLOSURE)

    if source == ring:
        for key in source_levels:
            left, right = straps[key][source]
            side = landing(key)
            if side == "top":
                bar = (left, inner.top, right, outer.top)
            elif side == "bottom":
                bar = (left, outer.bottom, right, inner.bottom)
            else:
                bar = (outer.left, key[1], inner.left, key[2])
            drawing.box(top, "Metal2", min(bar[0], left), min(bar[1], key[1]),
                        max(bar[2], right), max(bar[3], key[2]))
            _cuts(top, "Via1", bar[0] + ENDCAP, bar[1] + ENDCAP, bar[2] - ENDCAP, bar[3] - ENDCAP,
                  VIA, VIA_SPACE, VIA_SPACE_ARRAY)

    # ------------------------------------------------------------------------------
    # Ports, each leaving the ring on Metal2
    # ------------------------------------------------------------------------------

    ports = []
    drawing.box(top, "Metal2", outer.left, gate_pin[0], left_join[1], gate_pin[1])
    if not diode and not rf:
        _cuts(top, "Via1", left_join[0] + ENDCAP, gate_pin[0] + ENDCAP, left_join[1] - ENDCAP,
              gate_pin[1] - ENDCAP, VIA, VIA_SPACE)
    ports.append(drawing.port(top, gate, gate, "Metal2",
                              pya.Box(outer.left, gate_pin[0], inner.left, gate_pin[1]), "left"))

    if count == 1:
        for net, left, right, bottom, _ in drain_ports:
            width = min(PIN, right - left)
            start = drawing.snap((left + right - width) // 2)
            drawing.box(top, "Metal2", start, outer.bottom, start + width, bottom)
            ports.append(drawing.port(top, net, net, "Metal2",
                                      pya.Box(start, outer.bottom, start + width, inner.bottom), "bottom"))
    elif drain_ports:
        net, _, right, bottom, top_edge = min(drain_ports, key=lambda run: abs((run[3] + run[4]) // 2 - middle))
        drawing.box(top, "Metal2", drain_join[1] if drain_join else right, bottom, outer.right, top_edge)
        ports.append(drawing.port(top, net, net, "Metal2",
                                  pya.Box(inner.right, bottom, outer.right, top_edge), "right"))

    highest = source_levels[-1]
    if source != ring:
        left, right = straps[highest][source]
        width = min(PIN, right - left)
        start = drawing.snap((left + right - width) // 2)
        drawing.box(top, "Metal2", start, highest[2], start + width, outer.top)
        ports.append(drawing.port(top, source, source, "Metal2",
                                  pya.Box(start, inner.top, start + width, outer.top), "top"))

    if landed:
        key = next((key for key in source_levels if landing(key) == "bottom"), highest)
        left, right = straps[key][source]
        box, side = ((pya.Box(left, outer.bottom, right, inner.bottom), "bottom") if landing(key) == "bottom"
                     else (pya.Box(left, inner.top, right, outer.top), "top"))
        ports.append(drawing.port(top, ring, ring, "Metal2", box, side))
    else:
        ports.append(drawing.port(top, ring, ring, "Metal1",
                                  pya.Box(inner.right, highest[1], outer.right, highest[2]), "right"))
    return top, ports
