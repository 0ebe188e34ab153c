# Trim ladder schematics

from pathlib import Path
from typing import NamedTuple

# Trim resistor, res_high_po_5p73, lengths in um
TRIM_UNIT_LENGTH = 8.44
TRIM_FIXED_LENGTH = 36.40
TRIM_FIXED_COUNT = 8

# Bit: units in series, units in parallel, switch width in um, switch fingers
TRIM_SEGMENTS = {
    6: (4, 1, 11.69, 1),
    5: (2, 1, 23.38, 2),
    4: (1, 1, 46.76, 4),
    3: (1, 2, 93.52, 8),
    2: (1, 4, 187, 16),
    1: (1, 8, 374.1, 32),
    0: (1, 16, 748.2, 64),
}

# Divider header and poly string, res_high_po_1p41, sizes in um
HEADER_WIDTH = 4
HEADER_LENGTH = 0.5
TOP_LENGTH = 203.64
TOP_COUNT = 8
MIDDLE_LENGTH = 97.91
MIDDLE_COUNT = 2

# Divider taps, res_generic_nd, sizes in um
TAP_WIDTH = 2
TAP_UNIT_LENGTH = 5.675
TAP_FIXED_LENGTH = 87.91
TAP_FIXED_COUNT = 4

# Bit: units in series, units in parallel, switch width in um, switch fingers
TAP_SEGMENTS = {
    6: (8, 1, 4.9, 1),
    5: (4, 1, 9.8, 2),
    4: (2, 1, 19.6, 4),
    3: (1, 1, 39.2, 8),
    2: (1, 2, 78.4, 16),
    1: (1, 4, 156.8, 32),
    0: (1, 8, 313.6, 64),
}

# Filter capacitors, cap_mim_m3_1 side in um
CAP_SIDE = 15.5

# Fixed part in r and in u, the constant of the trim law
FIXED_UNITS = 496
LAST_CODE = 127

SWITCH_LENGTH = 0.15

# Unit values at tt and 27 C, quoted on the sheets
TRIM_UNIT_OHMS = 551
TAP_UNIT_OHMS = 338

HERE = Path(__file__).resolve().parent
GENERATOR = "xschem/ladders.py"

PITCH = 100
SWITCH_X = 220
NOTES_X = 360
CHANNEL_X = 640
COLUMN_STEP = 760
ROUTE_Y = -60
FIRST_COLUMN_X = 200
LINE = 20

TRIM_PINS = (("iopin", "top"), ("iopin", "vss"),
             *(("ipin", f"t{bit}") for bit in range(7)))
DIVIDER_PINS = (("iopin", "vdd"), ("iopin", "vss"), ("ipin", "en_b"),
                *(("ipin", f"t{bit}") for bit in range(7)),
                *(("ipin", f"tb{bit}") for bit in range(7)),
                ("opin", "vth"), ("opin", "vi"))

FET_AREAS = ("ad=\"expr('int((@nf + 1)/2) * @W / @nf * 0.29')\" "
             "pd=\"expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')\" "
             "as=\"expr('int((@nf + 2)/2) * @W / @nf * 0.29')\" "
             "ps=\"expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')\" "
             "nrd=\"expr('0.29 / @W ')\" nrs=\"expr('0.29 / @W ')\" sa=0 sb=0 sd=0")

COUNT_WORDS = {2: "two", 4: "four", 8: "eight", 16: "sixteen"}


class Part(NamedTuple):
    symbol: str
    properties: str


class Span(NamedTuple):
    nodes: list
    resistors: list
    switch: Part | None
    gate: str | None
    notes: list


def number(value):
    return format(value, "g")


def letters(count):
    return "abcdefgh"[:count]


# Devices

def high_po(width, name, length, parallel=1):
    # Parallel units are a vector instance, one device each. The kit's fixed-width models wrap the
    # scalable one in a second subcircuit, and ngspice then drops an m on the outer instance.
    model = f"res_high_po_{width}"
    label = f"{name}[{parallel - 1}:0]" if parallel > 1 else name
    return Part(f"sky130_fd_pr/{model}.sym",
                f"name={label} L={number(length)} model={model} spiceprefix=X mult=1")


def diffusion(name, length, mult=1):
    return Part("sky130_fd_pr/res_generic_nd.sym",
                f"name={name} W={number(TAP_WIDTH)} L={number(length)} model=res_generic_nd spiceprefix=X mult={mult}")


def fet(model, name, width, length, fingers):
    return Part(f"sky130_fd_pr/{model}.sym",
                f"name={name} L={number(length)} W={number(width)} nf={fingers} mult=1 {FET_AREAS} "
                f"model={model} spiceprefix=X")


def capacitor(name):
    side = number(CAP_SIDE)
    return Part("sky130_fd_pr/cap_mim_m3_1.sym",
                f"name={name} model=cap_mim_m3_1 W={side} L={side} MF=1 spiceprefix=X")


def segment_note(bit, series, parallel, unit):
    size = 2 ** bit
    if series > 1:
        return f"{size} {unit}: {COUNT_WORDS[series]} units in series"
    if parallel > 1:
        return f"{size} {unit}: {COUNT_WORDS[parallel]} units in parallel"
    return f"{size} {unit}: the unit"


def switched_spans(segments, names, inner_names, nodes, gates, unit, make_resistor, make_switch, extra_notes):
    """Spans of one tap chain, top segment first."""
    spans = []
    for index, (bit, (series, parallel, width, fingers)) in enumerate(segments.items()):
        upper, lower = nodes[index], nodes[index + 1]
        if series > 1:
            resistor_names = [f"{names}{bit}{letter}" for letter in letters(series)]
            inner = [f"{inner_names}{bit}{letter}" for letter in letters(series - 1)]
        else:
            resistor_names = [f"{names}{bit}"]
            inner = []
        resistors = [make_resistor(name, parallel) for name in resistor_names]
        notes = [segment_note(bit, series, parallel, unit), *extra_notes.get(bit, [])]
        spans.append(Span([upper, *inner, lower], resistors, make_switch(bit, width, fingers),
                          f"{gates}{bit}", notes))
    return spans


def fixed_span(nodes, parts, notes):
    return Span(nodes, parts, None, None, notes)


# Drawing

class Sheet:
    def __init__(self):
        self.wires = []
        self.instances = []
        self.texts = []
        self.points = set()
        self.labelled = set()
        self.labels = 0

    def wire(self, *points):
        for start, end in zip(points, points[1:]):
            if (start, end) not in self.wires and (end, start) not in self.wires:
                self.wires.append((start, end))

    def place(self, part, x, y, pins, rotation=0, flip=0):
        self.instances.append(f"C {{{part.symbol}}} {x} {y} {rotation} {flip} {{{part.properties}}}")
        self.points.update((x + dx, y + dy) for dx, dy in pins)

    def label(self, x, y, net, symbol="lab_pin.sym", rotation=0):
        self.labels += 1
        self.place(Part(symbol, f"name=l{self.labels} sig_type=std_logic lab={net}"), x, y, [(0, 0)], rotation)

    def node(self, x, y, net):
        if (x, y) not in self.labelled:
            self.labelled.add((x, y))
            self.label(x, y, net, "lab_wire.sym")

    def text(self, x, y, lines, size=0.2):
        for index, line in enumerate(lines):
            self.texts.append(f"T {{{line}}} {x} {y + index * LINE} 0 0 {size} {size} {{}}")

    def split_wires(self):
        """Wires cut at every junction, so each connection falls on wire ends, and drawn once."""
        ends = self.points | {point for wire in self.wires for point in wire}
        pieces = []
        for (x1, y1), (x2, y2) in self.wires:
            inside = sorted(
                (point for point in ends
                 if (x1 == x2 == point[0] and min(y1, y2) < point[1] < max(y1, y2))
                 or (y1 == y2 == point[1] and min(x1, x2) < point[0] < max(x1, x2))),
                reverse=(x1 > x2 or y1 > y2))
            corners = [(x1, y1), *inside, (x2, y2)]
            pieces.extend(piece for piece in zip(corners, corners[1:])
                          if piece not in pieces and piece[::-1] not in pieces)
        return pieces

    def render(self, title, pins, notes):
        top = -160 - 40 * (len(pins) - 1)
        lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
                 f"T {{{title}}} {FIRST_COLUMN_X} {top - 20} 0 0 0.5 0.5 {{}}",
                 f"T {{Generated by {GENERATOR}; sizes are edited there}} {FIRST_COLUMN_X} {top + 30} 0 0 0.3 0.3 {{}}"]
        for index, (kind, net) in enumerate(pins):
            lines.append(f"C {{{kind}.sym}} -200 {top + 40 * index} 0 0 "
                         f"{{name=p{index + 1} lab={net} sim_pinnumber={index + 1}}}")
        lines.extend(f"T {{{line}}} {FIRST_COLUMN_X} {top + 90 + index * LINE} 0 0 0.2 0.2 {{}}"
                     for index, line in enumerate(notes))
        lines.extend(f"N {x1} {y1} {x2} {y2} {{}}" for (x1, y1), (x2, y2) in self.split_wires())
        lines.extend(self.instances)
        lines.extend(self.texts)
        return "\n".join(lines) + "\n"


RESISTOR_PINS = [(0, -30), (0, 30), (-20, 0)]
FET_PINS = [(20, -30), (-20, 0), (20, 30), (20, 0)]
CAP_PINS = [(0, -30), (0, 30)]


def draw_span(sheet, x, y, span):
    bottom = y + PITCH * len(span.resistors)
    middle = (y + bottom) // 2

    # Stack the resistors and name every node
    for index, (resistor, upper) in enumerate(zip(span.resistors, span.nodes)):
        node_y = y + index * PITCH
        centre = node_y + PITCH // 2
        sheet.place(resistor, x, centre, RESISTOR_PINS)
        sheet.wire((x, node_y), (x, centre - 30))
        sheet.wire((x, centre + 30), (x, node_y + PITCH))
        sheet.wire((x - 20, centre), (x - 40, centre))
        sheet.label(x - 40, centre, "vss")
        sheet.node(x, node_y, upper)
    sheet.node(x, bottom, span.nodes[-1])
    sheet.text(x + NOTES_X, middle - LINE * len(span.notes) // 2, span.notes)
    if span.switch is None:
        return bottom

    # Place the switch across the whole segment
    drain = x + SWITCH_X + 20
    sheet.place(span.switch, x + SWITCH_X, middle, FET_PINS)
    sheet.wire((x, y), (drain, y), (drain, middle - 30))
    sheet.wire((drain, middle + 30), (drain, bottom), (x, bottom))
    sheet.wire((x + SWITCH_X - 20, middle), (x + SWITCH_X - 40, middle))
    sheet.label(x + SWITCH_X - 40, middle, span.gate)
    sheet.wire((drain, middle), (drain + 60, middle))
    sheet.label(drain + 60, middle, "vss", rotation=2)
    return bottom


def draw_columns(sheet, columns, start=0):
    """Columns left to right, each joined to the next by a wire over the top."""
    ends = []
    x = FIRST_COLUMN_X
    for index, spans in enumerate(columns):
        y = start if index == 0 else 0
        for span in spans:
            y = draw_span(sheet, x, y, span)
        ends.append((x, y))
        if index + 1 < len(columns):
            channel = x + CHANNEL_X
            sheet.wire((x, y), (channel, y), (channel, ROUTE_Y), (x + COLUMN_STEP, ROUTE_Y), (x + COLUMN_STEP, 0))
        x += COLUMN_STEP
    return ends


def hang_capacitor(sheet, x, y, part, drop):
    """A capacitor from the node at (x, y) to vss, hanging below it."""
    if drop:
        sheet.wire((x, y), (x, y + drop))
    sheet.place(part, x, y + drop + 30, CAP_PINS)
    sheet.wire((x, y + drop + 60), (x, y + drop + 100))
    sheet.label(x, y + drop + 100, "vss")


# Trim resistor

def trimres():
    unit = TRIM_UNIT_OHMS / 16
    main_nodes = ["top", *(f"r{index}" for index in range(1, 8))]
    extra = {
        6: ["Ron near 0.03 of its segment"],
        5: ["equal fingers, so Ron scales with the segment"],
        4: [f"res_high_po_5p73 {number(TRIM_UNIT_LENGTH)} um, {TRIM_UNIT_OHMS} ohm"],
    }

    # Build the switched segments, then the fixed part
    segments = switched_spans(
        TRIM_SEGMENTS, "Rs", "s", main_nodes, "t", "r",
        lambda name, parallel: high_po("5p73", name, TRIM_UNIT_LENGTH, parallel),
        lambda bit, width, fingers: fet("nfet_01v8", f"Mw{bit}", width, SWITCH_LENGTH, fingers),
        extra)
    fixed = fixed_span(
        ["r7", *(f"f{index}" for index in range(1, TRIM_FIXED_COUNT)), "vss"],
        [high_po("5p73", f"Rfix{index}", TRIM_FIXED_LENGTH) for index in range(TRIM_FIXED_COUNT)],
        [f"fixed {FIXED_UNITS} r = {TRIM_FIXED_COUNT} x {FIXED_UNITS // TRIM_FIXED_COUNT} r",
         f"res_high_po_5p73 {number(TRIM_FIXED_LENGTH)} um"])

    # Draw the fixed part as a second column
    sheet = Sheet()
    draw_columns(sheet, [segments, [fixed]])

    notes = [
        f"r near {unit:.0f} ohm at tt. Every segment is built from the one 16 r unit, "
        "so heads and body keep the binary ratios.",
        f"A bit high bypasses its segment: R = ({FIXED_UNITS + LAST_CODE} - code) r. "
        f"Trim law ({FIXED_UNITS} + code)/({FIXED_UNITS + LAST_CODE} - code).",
        "Switch Ron near 0.03 of its segment, half the share of the divider switches, "
        "so the switch resistance cancels at code 64.",
    ]
    return sheet.render("HOIRO trimres", TRIM_PINS, notes)


# Divider

def divider():
    unit = TAP_UNIT_OHMS / 8

    # Build the poly string, the two tap chains and the fixed part
    top_nodes = ["top", *(f"rt{index}" for index in range(1, TOP_COUNT)), "vth"]
    middle_nodes = ["vth", *(f"rm{index}" for index in range(1, MIDDLE_COUNT)), "m0"]
    poly_top = fixed_span(
        top_nodes,
        [high_po("1p41", f"Rrtop{index}", TOP_LENGTH) for index in range(TOP_COUNT)],
        ["divider current near 4 uA"])
    poly_middle = fixed_span(
        middle_nodes,
        [high_po("1p41", f"Rrmid{index}", MIDDLE_LENGTH) for index in range(MIDDLE_COUNT)],
        ["poly share of the string below vth", "near 0.63 nulls the first-order drift"])

    def tap(name, parallel):
        return diffusion(name, TAP_UNIT_LENGTH, parallel)

    upper = switched_spans(
        TAP_SEGMENTS, "Rb", "b", ["m0", *(f"m{index}" for index in range(1, 7)), "vi"], "t", "u", tap,
        lambda bit, width, fingers: fet("nfet_01v8", f"Msb{bit}", width, SWITCH_LENGTH, fingers),
        {6: ["Ron near 0.06 of its segment"],
         5: ["equal fingers, so Ron scales with the segment"],
         3: [f"res_generic_nd {number(TAP_WIDTH)}/{number(TAP_UNIT_LENGTH)} um, {TAP_UNIT_OHMS} ohm"]})
    lower = switched_spans(
        TAP_SEGMENTS, "Ra", "a", ["vi", *(f"n{index}" for index in range(1, 8))], "tb", "u", tap,
        lambda bit, width, fingers: fet("nfet_01v8", f"Msa{bit}", width, SWITCH_LENGTH, fingers),
        {6: ["Ron near 0.06 of its segment"]})
    fixed = fixed_span(
        ["n7", *(f"af{index}" for index in range(1, TAP_FIXED_COUNT)), "vss"],
        [diffusion(f"Rafix{index}", TAP_FIXED_LENGTH) for index in range(TAP_FIXED_COUNT)],
        [f"fixed {FIXED_UNITS} u = {TAP_FIXED_COUNT} x {FIXED_UNITS // TAP_FIXED_COUNT} u"])

    sheet = Sheet()
    x = FIRST_COLUMN_X

    # Draw the power-down header above the first column
    header = fet("pfet_01v8", "Mhdr", HEADER_WIDTH, HEADER_LENGTH, 1)
    sheet.node(x, 0, "vdd")
    sheet.wire((x, 0), (x, 20))
    sheet.place(header, x - 20, 50, FET_PINS)
    sheet.wire((x, 80), (x, PITCH))
    sheet.wire((x - 40, 50), (x - 60, 50))
    sheet.label(x - 60, 50, "en_b")
    sheet.wire((x, 50), (x + 60, 50))
    sheet.label(x + 60, 50, "vdd", rotation=2)
    sheet.text(x + NOTES_X, 40, ["power-down header"])

    # Fold the string after the poly part and after each eight-unit segment
    ends = draw_columns(sheet, [[poly_top, poly_middle], upper[:1], upper[1:], lower[:1], lower[1:] + [fixed]],
                        start=PITCH)

    # Hang the filter capacitors on vth and vi
    threshold_y = PITCH * (1 + TOP_COUNT)
    sheet.wire((x, threshold_y), (x + SWITCH_X + 20, threshold_y))
    hang_capacitor(sheet, x + SWITCH_X + 20, threshold_y, capacitor("Ccth"), 0)
    sheet.text(x + NOTES_X, threshold_y + 20, ["0.5 pF, filters divider noise"])
    vi_x, vi_y = ends[2]
    hang_capacitor(sheet, vi_x + CHANNEL_X, vi_y, capacitor("Ccvi"), 40)

    notes = [
        "Upper taps m0 to vi are bypassed by t, lower taps vi to n7 by tb: the string below vth "
        f"stays {FIXED_UNITS + LAST_CODE} u and vi sits ({FIXED_UNITS} + code) u above vss.",
        f"u near {unit:.0f} ohm at tt. Every tap segment is built from the one 8 u unit.",
        "Switch Ron near 0.06 of its segment, twice the trim resistor's share.",
    ]
    return sheet.render("HOIRO divider", DIVIDER_PINS, notes)


def schematics():
    return {HERE / "hoiro_trimres.sch": trimres(), HERE / "hoiro_divider.sch": divider()}


def main():
    for path, text in schematics().items():
        print(f"writing {path.relative_to(HERE.parent)}")
        path.write_text(text)


if __name__ == "__main__":
    main()
