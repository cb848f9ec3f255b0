# ================================================================
# bddr.py  layout of the B-DDR prescaler bddr
# ================================================================
# Half A (XREGA, XPATHA) is drawn from the left edge towards the output
# driver on the axis, and half B (XREGB, XPATHB) is its mirror image, so
# that A and B, and CK and CKB, see the same wires and loads (Design and
# Analysis of Divide-by-1.5/2 Prescalers, section 3.4).
# Usage: python3 layout/bddr.py OUT.gds, under a Python that has klayout.

import sys

import klayout.db as db

# ---------------------------------------------------------------- layers

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44),
    "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20),
    "li1": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "met1.label": (68, 5), "met2.label": (69, 5),
}

# ---------------------------------------------------------------- dimensions (um)

# At 0.70 um from contact column to contact column, li and met1 can run on
# a column and on the gate beside it, which the minimum 0.48 um would not allow.
PITCH    = 0.70
CUT      = 0.17   # licon and mcon
VIA      = 0.15
GATE_L   = 0.15
N_BOTTOM = 0.50   # NMOS rows sit on this edge
P_TOP    = 8.85   # PMOS rows hang from this edge
VSS_Y    = 0.0
VDD_Y    = P_TOP + 0.505
CENTRE   = 12     # column of PCK, the mirror axis

# met2 tracks: MC over the NMOS row, the others across the gap in an order
# that the mirror maps onto itself, so A couples to CK as B does to CKB
TRACK = {"MC": 1.7, "CK": 4.0, "A": 4.5, "B": 5.0, "CKB": 5.5}

# bands of the gap (um)
H_PAD  = N_BOTTOM + 2.0   # clock pads of the outer NMOS chain
N_PAD  = 3.0              # pads over the inner NMOS chain
X_BAND = 3.5              # X to N2A, PCKB to the driver
Q_PAD  = TRACK["B"]       # both halves land Q at the upper state track
PC_PAD = P_TOP - 3.35     # merge path PMOS clock, at the CKB track
Y_BAND = P_TOP - 2.35     # Y to P3
BAR    = P_TOP - 1.35     # clock bar under P1 and P2

# ---------------------------------------------------------------- placement

# Chains of half A, from the left edge; a chain lists node, gate, node, ...
# with the gate's net and the device width. None is an uncontacted node.
N_CHAINS = [
    (0, ["Q", ("CLK", 1.5), None, ("Y", 1.5), "VSS", ("CLK", 1.5), None, ("X", 1.5), "Y"]),
    (5, ["M1", ("MC", 2), "X", ("OTHER", 2), "M1", ("Q", 2), "VSS", ("Q", 2), None,
         ("CLKB", 2), "OUT"]),
]
P_CHAINS = [
    (4, ["Y", ("CLK", 1), "VDD", ("CLK", 1), "X"]),
    (7, ["Q", ("Y", 2), "VDD", ("Q", 3), None, ("CLK", 3), "OUT"]),
]

# output driver on the axis, each device as two fingers around PCK
DRIVER_N = (11, ["VSS", ("PCKB", 0.75), "PCK", ("PCKB", 0.75), "VSS"])
DRIVER_P = (11, ["VDD", ("PCKB", 1.5), "PCK", ("PCKB", 1.5), "VDD"])


# ---------------------------------------------------------------- drawing

class Sheet:
    def __init__(self, layout, cell):
        self.cell = cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.mirror = False
        self.diffs = {"nsdm": db.Region(), "psdm": db.Region()}

    def x(self, column):
        value = column * PITCH
        return 2 * CENTRE * PITCH - value if self.mirror else value

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.index[layer]).insert(db.DBox(x1, y1, x2, y2))

    def at(self, layer, column, y, width, height):
        x = self.x(column)
        self.box(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def span(self, layer, column1, column2, y, height, extend=None):
        """Horizontal wire with square ends, by default as long past each column as half its height."""
        extend = height / 2 if extend is None else extend
        x1, x2 = sorted((self.x(column1), self.x(column2)))
        self.box(layer, x1 - extend, y - height / 2, x2 + extend, y + height / 2)

    def rise(self, layer, column, y1, y2, width):
        x = self.x(column)
        self.box(layer, x - width / 2, y1, x + width / 2, y2)

    def label(self, layer, text, column, y):
        trans = db.DTrans(self.x(column), y)
        self.cell.shapes(self.index[layer]).insert(db.DText(text, trans))

    # contacts
    def licons(self, column, y1, y2):
        """A column of licons between y1 and y2, covered by li."""
        count = max(1, int((y2 - y1 - CUT) / 0.34 + 1e-6) + 1)
        start = round(((y1 + y2) / 2 - (count - 1) * 0.17) / 0.005) * 0.005
        for k in range(count):
            self.at("licon", column, start + k * 0.34, CUT, CUT)
        bottom, top = start - CUT / 2 - 0.08, start + (count - 1) * 0.34 + CUT / 2 + 0.08
        self.rise("li1", column, bottom, top, CUT)

    def mcon(self, column, y):
        self.at("mcon", column, y, CUT, CUT)
        self.at("li1", column, y, CUT, CUT + 0.16)
        self.at("met1", column, y, 0.23, 0.29)

    def via(self, column, y):
        self.at("via", column, y, VIA, VIA)
        self.at("met1", column, y, 0.26, 0.32)
        self.at("met2", column, y, 0.32, 0.26)

    def pad(self, column, y):
        """Poly landing with licon, li and mcon."""
        self.at("poly", column, y, 0.27, 0.33)
        self.at("licon", column, y, CUT, CUT)
        self.at("npc", column, y, 0.37, 0.37)
        self.mcon(column, y)

    def pad_li(self, column, y):
        """Poly landing with licon and li only."""
        self.at("poly", column, y, 0.27, 0.33)
        self.at("licon", column, y, CUT, CUT)
        self.at("npc", column, y, 0.37, 0.37)
        self.at("li1", column, y, CUT, 0.35)

    def drop(self, column, y1, y2):
        """met1 from a pad's mcon to a via on a met2 track."""
        if abs(y1 - y2) > 1e-6:
            self.rise("met1", column, y1, y2, 0.14)
        self.via(column, y2)

    def diff(self, pmos, x1, y1, x2, y2):
        self.box("diff", x1, y1, x2, y2)
        x1, x2 = sorted((x1, x2))
        box = db.DBox(x1, y1, x2, y2).to_itype(0.001)
        self.diffs["psdm" if pmos else "nsdm"].insert(box)

    def implants(self):
        """Each implant 0.125 around its diffusion, with gaps under its spacing closed."""
        for layer, region in self.diffs.items():
            grown = region.sized(125).sized(200).sized(-200)
            self.cell.shapes(self.index[layer]).insert(grown.merged())

    def chain(self, start, items, pmos):
        """Diffusion, gates and contact columns of one chain."""
        def span(width):
            return (P_TOP - width, P_TOP) if pmos else (N_BOTTOM, N_BOTTOM + width)

        gates = items[1::2]
        for k, (_, width) in enumerate(gates):
            left = start + k
            y1, y2 = span(width)
            self.diff(pmos, self.x(left), y1, self.x(left + 1), y2)
            self.rise("poly", left + 0.5, y1 - 0.13, y2 + 0.13, GATE_L)
        for k, net in enumerate(items[0::2]):
            column = start + k
            widths = [gates[j][1] for j in (k - 1, k) if 0 <= j < len(gates)]
            y1, y2 = span(min(widths))
            x = self.x(column)
            self.diff(pmos, x - 0.145, y1, x + 0.145, y2)
            if net is None:
                continue
            self.licons(column, y1 + 0.06, y2 - 0.06)
            if net in ("VDD", "VSS"):
                rail = VDD_Y if net == "VDD" else VSS_Y
                self.rise("li1", column, rail, (y1 + y2) / 2, CUT)


# ---------------------------------------------------------------- half

def strap(sheet, column, bottom, top):
    """met1 column between the rows, with an mcon at each end."""
    sheet.mcon(column, bottom)
    sheet.mcon(column, top)
    sheet.rise("met1", column, bottom, top, 0.14)


def gate_to_strap(sheet, gate, end, pad, column):
    """Gate poly from its far end to a li pad, and li over to a strap."""
    sheet.rise("poly", gate, end, pad, GATE_L)
    sheet.pad_li(gate, pad)
    sheet.span("li1", gate, column, pad, CUT)
    sheet.mcon(column, pad)


def draw_half(sheet, names):
    """One register and its merge path; names maps local nets to block nets."""
    for start, items in N_CHAINS:
        sheet.chain(start, items, pmos=False)
    for start, items in P_CHAINS:
        sheet.chain(start, items, pmos=True)

    # register clock: N gates 0.5 and 2.5 joined in li, P gates 4.5 and 5.5 by a poly bar
    for column in (0.5, 2.5):
        sheet.rise("poly", column, N_BOTTOM + 1.6, H_PAD, GATE_L)
        sheet.pad_li(column, H_PAD)
    sheet.span("li1", 0.5, 2.5, H_PAD, CUT)
    sheet.mcon(2.5, H_PAD)
    sheet.drop(2.5, H_PAD, TRACK[names["CLK"]])
    for column in (4.5, 5.5):
        sheet.rise("poly", column, BAR, P_TOP - 1, GATE_L)
    # one solid poly bar, as a pad between the two lines would leave slots
    sheet.span("poly", 4.5, 5.5, BAR, 0.33, extend=GATE_L / 2)
    sheet.pad(5, BAR)
    sheet.drop(5, BAR, TRACK[names["CLK"]])

    # merge path clocks: PC from above, NC jogs out to column 10.5
    sheet.rise("poly", 9.5, PC_PAD, P_TOP - 3, GATE_L)
    sheet.pad(9.5, PC_PAD)
    sheet.drop(9.5, PC_PAD, TRACK[names["CLK"]])
    sheet.rise("poly", 9.5, N_BOTTOM + 2, N_PAD + 0.075, GATE_L)
    sheet.span("poly", 9.5, 10.5, N_PAD, GATE_L)
    sheet.pad(10.5, N_PAD)
    sheet.drop(10.5, N_PAD, TRACK[names["CLKB"]])

    # MC down to its track over the NMOS row, the other state up to the gap
    for column, net in ((5.5, "MC"), (6.5, "OTHER")):
        sheet.rise("poly", column, N_BOTTOM + 2, N_PAD, GATE_L)
        sheet.pad(column, N_PAD)
        sheet.drop(column, N_PAD, TRACK[names[net]])

    # Y: met1 at column 4 between the rows, li out to the gates of N3B and P3
    strap(sheet, 4, N_BOTTOM + 1.3, P_TOP - 0.5)
    gate_to_strap(sheet, 1.5, N_BOTTOM + 1.6, N_PAD, 4)
    gate_to_strap(sheet, 7.5, P_TOP - 2, Y_BAND, 4)

    # X: met1 at column 6, li over to the gate of N2A
    strap(sheet, 6, N_BOTTOM + 1.7, P_TOP - 0.5)
    gate_to_strap(sheet, 3.5, N_BOTTOM + 1.6, X_BAND, 6)

    # Q: li from N3A's drain to the PD/ND gate, met1 down from P3's drain.
    # The mcon on column 7 sits 0.5 above the li to clear the via of the
    # other half's state at column 6.5.
    sheet.rise("li1", 0, N_BOTTOM + 1.4, Q_PAD, CUT)
    sheet.span("li1", 0, 8.5, Q_PAD, CUT)
    sheet.rise("li1", 7, Q_PAD, Q_PAD + 0.5, CUT)
    sheet.mcon(7, Q_PAD + 0.5)
    sheet.mcon(7, P_TOP - 1.0)
    sheet.rise("met1", 7, Q_PAD + 0.5, P_TOP - 1.0, 0.14)
    sheet.rise("poly", 7.5, N_BOTTOM + 2, N_PAD - 0.15, GATE_L)
    sheet.span("poly", 7.5, 8.5, N_PAD - 0.225, GATE_L)
    sheet.rise("poly", 8.5, N_BOTTOM + 2, P_TOP - 3, GATE_L)
    sheet.pad(8.5, Q_PAD)
    sheet.drop(8.5, Q_PAD, TRACK[names["Q"]])

    # M1 strap under the X column
    sheet.mcon(5, N_BOTTOM + 0.5)
    sheet.mcon(7, N_BOTTOM + 0.5)
    sheet.span("met1", 5, 7, N_BOTTOM + 0.5, 0.29)

    # OUT straight up column 10
    sheet.rise("li1", 10, N_BOTTOM + 1.5, P_TOP - 2.5, CUT)


# ---------------------------------------------------------------- block

def draw(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bddr")
    sheet = Sheet(layout, top)

    halves = (
        (False, {"Q": "A", "OTHER": "B", "CLK": "CK", "CLKB": "CKB", "MC": "MC"}),
        (True, {"Q": "B", "OTHER": "A", "CLK": "CKB", "CLKB": "CK", "MC": "MC"}),
    )
    for mirror, names in halves:
        sheet.mirror = mirror
        draw_half(sheet, names)
    sheet.mirror = False

    # output driver
    sheet.chain(*DRIVER_N, pmos=False)
    sheet.chain(*DRIVER_P, pmos=True)
    for column in (11.5, 12.5):
        sheet.rise("poly", column, N_BOTTOM + 0.75, P_TOP - 1.5, GATE_L)
        sheet.pad_li(column, X_BAND)
    sheet.span("li1", 10, 14, X_BAND, CUT)
    sheet.mcon(CENTRE, 0.875)
    sheet.mcon(CENTRE, P_TOP - 0.75)
    sheet.rise("met1", CENTRE, 0.875, P_TOP - 0.75, 0.23)

    # met2 tracks, each between its outermost drops
    for net, (column1, column2) in {
        "MC": (5.5, 18.5), "A": (8.5, 17.5), "B": (6.5, 15.5),
        "CK": (2.5, 13.5), "CKB": (10.5, 21.5),
    }.items():
        x1, x2 = sheet.x(column1) - 0.16, sheet.x(column2) + 0.16
        sheet.box("met2", x1, TRACK[net] - 0.07, x2, TRACK[net] + 0.07)

    # rails, taps and wells
    left, right = -0.6, 2 * CENTRE * PITCH + 0.6
    # The tap implants reach the rows' own implants, so no sliver is left between them.
    for y, implant, inner in ((VSS_Y, "psdm", N_BOTTOM - 0.125), (VDD_Y, "nsdm", P_TOP + 0.125)):
        sheet.box("tap", left, y - 0.205, right, y + 0.205)
        sheet.box(implant, left - 0.125, inner, right + 0.125, 2 * y - inner)
        sheet.box("li1", left, y - 0.13, right, y + 0.13)
        sheet.box("met1", left, y - 0.24, right, y + 0.24)
        column = -0.5
        while column * PITCH < right - 0.3:
            sheet.at("licon", column, y, CUT, CUT)
            sheet.at("mcon", column, y, CUT, CUT)
            column += 1
    sheet.box("nwell", left - 0.18, P_TOP - 3.18, right + 0.18, VDD_Y + 0.385)
    sheet.implants()

    # ports and the inner nets that the bench starts
    sheet.label("met1.label", "VSS", 6, VSS_Y)
    sheet.label("met1.label", "VDD", 6, VDD_Y)
    sheet.label("met1.label", "PCK", CENTRE, 4.0)
    for net in ("MC", "A", "B"):
        sheet.label("met2.label", net, CENTRE, TRACK[net])
    sheet.label("met2.label", "CK", 8, TRACK["CK"])
    sheet.label("met2.label", "CKB", 16, TRACK["CKB"])
    sheet.mirror = True
    sheet.label("met1.label", "XREGB/X", 6, 5.0)
    sheet.label("met1.label", "XREGB/Y", 4, 5.0)
    sheet.mirror = False

    layout.write(path)


if __name__ == "__main__":
    draw(sys.argv[1])
