"""Draws tc_array, one tap's 63 unit cells and a dummy, into build/gds/tc_array.gds."""

import sys
from pathlib import Path

import klayout.db as db

# Placement, top row first. Digits are the code bit a cell listens to, D is the dummy.
# Every group is mirrored about both centre lines, so its centroid is the array's centre.
PLACEMENT = """
5 5 4 5 5 4 5 5
5 5 3 4 4 3 5 5
4 3 2 5 5 2 3 4
5 4 5 0 1 5 4 5
5 4 5 1 D 5 4 5
4 3 2 5 5 2 3 4
5 5 3 4 4 3 5 5
5 5 4 5 5 4 5 5
"""

# Device sizes in um as (W, L, fingers); the fingers share W. The four devices on x are drawn in two
# fingers around one shared x diffusion, since their junctions set most of C_X.
TAIL = (24.0, 1.0, 4)
CASCODE = (6.0, 0.15, 2)
DUMP = (3.0, 0.15, 2)
OUTPUT = (2.6, 0.15, 2)
KILL = (3.0, 0.15, 2)
NAND_N = (2.0, 0.15)        # the four NMOS of both NAND2s, in one strip
NAND_PT = (1.5, 0.15, 1)
NAND_PB = (4.0, 0.15, 2)    # two fingers around a shared dump diffusion
KAND_PT = (0.42, 0.15)      # the kill NAND's two PMOS share one strip and its width
KAND_PB = (0.42, 0.15)
KINV_N = (0.42, 1.0, 1)
KINV_P = (4.0, 0.15, 1)

# First instance of each group in cells/tc_array.spice, for the dump-gate labels
FIRST_UNIT = {0: 0, 1: 1, 2: 3, 3: 7, 4: 15, 5: 31}

# Nets of unit 0 labelled for the probes of benches/pulse.sp, beside every cell's dump
PROBED = ["x", "tail", "killg"]

OUTPUT_PATH = Path("build/gds/tc_array.gds")

# Layers, from the kit's sky130A.lyp
NWELL = (64, 20)
DNWELL = (64, 18)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
MET3_PIN = (70, 16)
MET3_LABEL = (70, 5)
VIA3 = (70, 44)
MET4 = (71, 20)
MET4_PIN = (71, 16)
MET4_LABEL = (71, 5)
BOUNDARY = (235, 4)

# Rule values in um, from sky130A_mr.drc and Magic's sky130A.tech
GRID = 0.005
DIFF_SPACE = 0.27           # difftap.3
GATE_ENDCAP = 0.13          # poly.8
LICON_SIZE = 0.17           # licon.1
LICON_SPACE = 0.17          # licon.2
LICON_GATE = 0.055          # licon.11
LICON_DIFF_END = 0.06       # licon.5c
LICON_TAP_END = 0.12        # licon.7
LICON_POLY = 0.05           # licon.8
LICON_POLY_END = 0.08       # licon.8a
PC_TO_DIFF = 0.235          # licon.9 with psdm.5a, the larger of the p and n values
GATE_CONTACT_DROP = 0.4     # PC_TO_DIFF and room for the li of the diffusion contacts above
NPC_ENCLOSURE = 0.1         # npc around a poly contact
LI_END = 0.08               # li.5
MCON_SIZE = 0.17            # ct.1
MCON_SPACE = 0.19           # ct.2
M1_MCON_END = 0.06          # met1.5
VIA1_SIZE = 0.15            # via.1a
VIA1_SPACE = 0.17           # via.2
M1_VIA1 = 0.055             # via.4a
M1_VIA1_END = 0.085         # via.5a, and m2.5 on met2
M1_SPACE = 0.14             # met1.2
M2_SPACE = 0.14             # m2.2
VIA2_SIZE = 0.2             # via2.1a
VIA2_SPACE = 0.2            # via2.2
M2_VIA2_END = 0.085         # via2.5
M3_VIA2 = 0.065             # m3.4
M3_AREA = 0.24              # m3.6
VIA3_SIZE = 0.2             # via3.1
M3_VIA3_END = 0.09          # via3.5
M4_VIA3 = 0.065             # m4.3
NWELL_PDIFF = 0.18          # diff/tap.8
NWELL_NDIFF = 0.34          # diff/tap.9
NWELL_PTAP = 0.13           # diff/tap.11
NWELL_WIDTH = 0.84          # nwell.1
NWELL_SPACE = 1.27          # nwell.2a
NWELL_NTAP = 0.18           # diff/tap.10
LATCHUP_REACH = 15.0        # LU.2, from a p-tap's contact to any n-diffusion
DNWELL_OUTSIDE = 0.4        # nwell.5a, the n-well ring beyond the deep n-well's edge
DNWELL_INSIDE = 1.03        # nwell.5a and nwell.6, the ring within it
DNWELL_WIDTH = 3.0          # dnwell.2
IMPLANT_DIFF = 0.125        # nsd/psd enclosure of diff

# Cell plan
SD_INNER = 0.35             # contacted diffusion between gates, wide enough for a gate contact per gate
SD_END = 0.27               # diffusion beyond an end gate
STRIP_GAP = 0.4
FEED_SPACE = 0.19
TAP_WIDTH = 0.29
TAP_EDGE = 0.2              # ptap from the cell's left side
WELL_EDGE = 0.05            # nwell from the cell's right side, so NWELL_PTAP holds across the join
DUMMY_GAP = 0.35            # dummy poly beside the tail's end fingers
STRIPE = 0.26               # met1 riser, one via wide
TRACK = 0.3
TRACK_SPACE = 0.2
GATE_ZONE = 0.6             # from the last gate track to the diffusion, for the gate contacts
ROW_TO_TRACK = 0.35
SUPPLY_TRACK = 1.0
SWITCHED_RAIL = 0.5         # vddd and vssd carry no tail current, only the NAND2 and inverter edges
CELL_MARGIN = 0.1

# Tracks below the devices carry the gate nets, those above them the diffusion nets. The trigger and
# kill lines are met3 only, for their low resistance, and each runs between two guards drawn on both
# met2 and met3, so that neither couples into the other or into vsw. The guards are on the switched
# rails, a vssd guard between the lines and a vddd guard outside each, so each line's edge charge
# returns to the domain of its driver and not to vdd and vss, which are the output's reference.
# Every row gives both lines the same load on each rail, swapped or not. The vddd guard takes the side
# next to vsw, since vsw's capacitors are on vddd too. A vss track parts the bit lines from vbn:
# beside it, b0 ran 2 mm along vbn (198 fF), and a code change kicked vbn, behind its 30 ns filter,
# enough to move the next code's peak by up to 2 mV in the amp testbench.
# Every other neighbour of the bit lines is on the switched rails, since a code change drives the bits
# from outside, and their charge through vss rang vdd by 2 to 4 mV. So a vssd track lies between b0 and
# the vss track, which stays for vbn alone, and the row above's top track, next to b5, is vddd.
# The five PMOS and their n-well sit on vddd. The NMOS of the NAND2s and the kill inverter stand in a
# p-well on vssd over a deep n-well, whose n-well ring on vddd holds the PMOS, so that their junction
# and gate charge returns to vssd. Every substrate tap outside it stays on vss.
LOWER_TRACKS = ["b5", "b4", "b3", "b2", "b1", "b0", "vssd_bits", "vss_bits", "vbn", "vcn", "vsw", "vddd_low", "trig", "vssd_guard",
                "kill", "vddd_shield", "dump_low", "killb_low", "killg_low"]
UPPER_TRACKS = ["x", "tail", "dump", "killb", "killg", "vssd", "vss", "vdd", "vddd"]
LOCAL = {"x", "tail", "dump", "killb", "killg", "dump_low", "killb_low", "killg_low"}
TRIGGER_LINES = {"trig", "kill"}
GUARDS = {"vddd_low", "vssd_guard", "vddd_shield"}
TRIGGER_TRACK = 0.6
GUARD_TRACK = 0.34          # wide enough for a via2 in met3
TRIGGER_GAP = 1.5           # between a trigger line and its guards
GUARD_VIA_INSET = 0.5       # guard via2 from each cell side
WIDE_GAP = {"trig": TRIGGER_GAP - TRACK_SPACE, "vssd_guard": TRIGGER_GAP - TRACK_SPACE,
            "kill": TRIGGER_GAP - TRACK_SPACE, "vddd_shield": TRIGGER_GAP - TRACK_SPACE}
FEEDS = ["dump", "killb", "killg"]
BIAS_GATES = ("vbn", "vcn", "vsw")

# An n-well on vddd lies under the trigger and kill lines and their guards, so that the lines' bottom
# plate and fringe charge returns to vddd and not through the substrate to vss. It parts around the
# risers of vbn, vcn and vsw, so that they keep their coupling to vss, but runs on under the bit risers.
# Each of the three bias devices sends one riser across, and the three stand together, so the well
# parts once in each cell. N-taps under the vddd guards tie each piece, and the deep n-well's ring
# joins the well from above.
WELL_BAND = ("vddd_low", "vddd_shield")
WELL_OVERHANG = 0.3         # beyond the outer guards
WELL_TAP_PITCH = 3.0
BIAS_KEEPOUT = 1.5          # from a vbn or vcn riser's edge to the well

# A second n-well lies under the bit lines, from the cell's bottom side to just above the vssd track
# beside b0, and n-taps under that track tie it to vssd, so the bits' bottom plate and fringe charge
# returns to vssd as well. No vddd track runs there, and the well keeps a well space from the line well.
BIT_WELL_TRACK = "vssd_bits"

# The output is met4 alone. A met3 bar joins a cell's two output drains, and one met4 riser climbs from
# it to a line along the row near the top of the devices, far above the trigger and kill gates. The
# half rows meet a met4 spine at each outer side of the array, and the top row's line joins the two
# spines across the channel, so out crosses no trigger or kill line or spine. Nothing else runs on met4.
OUT_LINE = 0.34             # covers via3 with M4_VIA3
OUT_LINE_HEIGHT = 0.92      # of the row's height, above the diffusion
OUT_SPINE = 1.0
OUT_SPINE_GAP = 5.0         # keeps each spine clear of the trigger and kill line ends at the cells' sides
TRIGGER_CROSSING = 1.0      # met2 of the trigger and kill lines across the channel
TRIGGER_STEP = 0.6          # trigger and kill risers step this far away from the bit risers
TRIGGER_STUB = 1.4          # met2 under the trigger and kill lines at each cell side, for a via2 array

# central channel of spines, left to right, with their widths. The trigger and kill spines have a
# switched supply spine on each side, in the rows' order, and more space. A vssd and a vss spine part
# the bit spines from vbn, in the rows' order, and the bit spines keep clear of the main vdd and vss
# spines. The switched rails' main spines stand at the side away from the bias spines, and each net's
# pin is on its widest spine.
# vssd takes every dump gate's fall at once. With wire resistance its spine from the pin at mid-height
# set most of the spread, and 2.4 um brought it from 6.6 to 4.5 ps at tt. A wider vddd spine gained nothing.
SPINES = [("b5", 0.6), ("b4", 0.6), ("b3", 0.6), ("vssd", 0.6), ("vss", 0.6), ("vbn", 0.6), ("vcn", 0.6), ("vsw", 0.6),
          ("vddd", 0.6), ("trig", 1.2), ("vssd", 0.6), ("kill", 1.2), ("vddd", 0.6),
          ("b2", 0.6), ("b1", 0.6), ("b0", 0.6), ("vssd", 2.4), ("vddd", 0.8), ("vdd", 1.6), ("vss", 1.6)]
SPINE_SPACE = 0.4
TRIGGER_SPINE_SPACE = 0.8


def nm(value):
    """um to database units, on the 5 nm grid."""
    return int(round(value / GRID)) * 5


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((nm(x1), nm(x2)))
        bottom, top = sorted((nm(y1), nm(y2)))
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, right, top))

    def square(self, layer, x, y, size):
        """A cut of exactly size, its corner on the grid."""
        left, bottom = nm(x - size / 2), nm(y - size / 2)
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Box(left, bottom, left + nm(size), bottom + nm(size)))

    def text(self, layer, string, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.Text(string, nm(x), nm(y)))


def column(bottom, top, size, space, end):
    """Centres of cuts in a column from bottom to top, each at least end inside."""
    room = top - bottom - 2 * end
    count = max(1, int((room - size) / (size + space) + 1e-9) + 1)
    first = (bottom + top) / 2 - (count - 1) * (size + space) / 2
    return [first + n * (size + space) for n in range(count)]


class Unit:
    """One unit cell. Devices stand in a row with vertical gates; met1 risers take each gate down and
    each diffusion contact up to its track, and the output drains up to met4."""

    def __init__(self, layout, name, dummy=False, swapped=False):
        self.canvas = Canvas(layout, name)
        self.dummy = dummy
        self.lower_tracks = [{"trig": "kill", "kill": "trig"}.get(net, net) if swapped else net for net in LOWER_TRACKS]
        self.risers = []        # (x, y from, net, up)
        self.bit_risers = []
        self.contact_top = {}
        self.li_bottom = {}
        self.out_drops = []
        self.npc = db.Region()
        self.plan_tracks()

    def plan_tracks(self):
        self.track_y, self.track_w = {}, {}
        edge = CELL_MARGIN
        for net in self.lower_tracks:
            width = TRIGGER_TRACK if net in TRIGGER_LINES else GUARD_TRACK if net in GUARDS else TRACK
            edge = self.track(net, edge + WIDE_GAP.get(net, 0), width)
        self.row_bottom = edge - TRACK_SPACE + GATE_ZONE
        fingered = [TAIL, CASCODE, DUMP, OUTPUT, KILL, NAND_PT, NAND_PB, KINV_N, KINV_P]
        self.row_height = max([width / fingers for width, _, fingers in fingered] + [NAND_N[0], KAND_PT[0]])
        edge = self.row_bottom + self.row_height + ROW_TO_TRACK
        for net in UPPER_TRACKS:
            width = SUPPLY_TRACK if net in ("vdd", "vss") else SWITCHED_RAIL if net in ("vddd", "vssd") else TRACK
            edge = self.track(net, edge + WIDE_GAP.get(net, 0), width)
        self.height = edge - TRACK_SPACE + CELL_MARGIN

    def track(self, net, bottom, width):
        """Places a track from bottom; returns where the next one may start."""
        self.track_y[net], self.track_w[net] = bottom + width / 2, width
        return bottom + width + TRACK_SPACE

    def net(self, kind, name, gate=False):
        """In the dummy every terminal goes to the supply of its device's body, vss or the vddd of its
        n-well. The NMOS gates join on one bar below the row (join_gates)."""
        if self.dummy:
            if kind == "n":
                return "vss_bits" if gate else "vss"
            return "vddd_low" if gate else "vddd"
        return name

    # devices
    def strip(self, kind, x0, width, gates, contacts, dummies=False):
        """A diffusion strip from x0: gates [(net, L)], contacts [net or None] between and beside them.
        Returns the right edge."""
        c, y0 = self.canvas, self.row_bottom
        ends = [x0]
        for n, (gate, length) in enumerate(gates):
            ends.append(ends[-1] + (SD_END if n == 0 else SD_INNER))
            ends.append(ends[-1] + length)
        right = ends[-1] + SD_END
        c.box(DIFF, x0, y0, right, y0 + width)

        # diffusion contacts
        for n, net in enumerate(contacts):
            if net is None and not self.dummy:
                continue
            if n == 0:
                x = ends[1] - LICON_GATE - LICON_SIZE / 2
            elif n == len(gates):
                x = ends[-1] + LICON_GATE + LICON_SIZE / 2
            else:
                x = (ends[2 * n] + ends[2 * n + 1]) / 2
            start = self.diffusion_contact(x, y0, y0 + width, LICON_DIFF_END)
            self.risers.append((x, start, self.net(kind, net), True))

        # gates, each with its own contact below the diffusion
        for n, (gate, length) in enumerate(gates):
            centre = (ends[2 * n + 1] + ends[2 * n + 2]) / 2
            self.gate(centre, length, width, self.net(kind, gate, gate=True))

        # The tail's dummy poly ties on li to the strip's outer vss contacts below the row, so that no vss
        # riser crosses the trigger and kill lines and the tail's met1 bar passes over the tie.
        if dummies:
            length = gates[0][1]
            outer = (ends[1] - LICON_GATE - LICON_SIZE / 2, ends[-1] + LICON_GATE + LICON_SIZE / 2)
            for centre, x in zip((x0 - DUMMY_GAP - length / 2, right + DUMMY_GAP + length / 2), outer):
                cut = self.gate(centre, length, width, None)
                c.box(LI, min(centre, x) - LICON_SIZE / 2, cut - LICON_SIZE / 2, max(centre, x) + LICON_SIZE / 2, cut + LICON_SIZE / 2)
                c.box(LI, x - LICON_SIZE / 2, cut, x + LICON_SIZE / 2, self.li_bottom[x])
        return right

    def diffusion_contact(self, x, bottom, top, end):
        c = self.canvas
        cuts = column(bottom, top, LICON_SIZE, LICON_SPACE, end)
        for y in cuts:
            c.square(LICON, x, y, LICON_SIZE)
        li_bottom, li_top = cuts[0] - LICON_SIZE / 2 - LI_END, cuts[-1] + LICON_SIZE / 2 + LI_END
        c.box(LI, x - LICON_SIZE / 2, li_bottom, x + LICON_SIZE / 2, li_top)
        self.li_bottom[x] = li_bottom
        mcons = column(li_bottom, li_top, MCON_SIZE, MCON_SPACE, 0)
        for y in mcons:
            c.square(MCON, x, y, MCON_SIZE)
        self.contact_top[x] = mcons[-1] + MCON_SIZE / 2 + M1_MCON_END
        return mcons[0] - MCON_SIZE / 2 - M1_MCON_END

    def gate(self, centre, length, width, net):
        c, y0 = self.canvas, self.row_bottom
        cut = y0 - GATE_CONTACT_DROP
        pad = max(length, LICON_SIZE + 2 * LICON_POLY)
        pad_bottom = cut - LICON_SIZE / 2 - LICON_POLY_END
        c.box(POLY, centre - length / 2, pad_bottom, centre + length / 2, y0 + width + GATE_ENDCAP)
        c.box(POLY, centre - pad / 2, pad_bottom, centre + pad / 2, cut + LICON_SIZE / 2 + LICON_POLY_END)
        c.square(LICON, centre, cut, LICON_SIZE)
        half = LICON_SIZE / 2 + NPC_ENCLOSURE
        self.npc.insert(db.Box(nm(centre - half), nm(cut - half), nm(centre + half), nm(cut + half)))
        c.box(LI, centre - LICON_SIZE / 2, cut - LICON_SIZE / 2 - LI_END - 0.02,
              centre + LICON_SIZE / 2, cut + LICON_SIZE / 2 + LI_END + 0.02)
        if net is not None:
            c.square(MCON, centre, cut, MCON_SIZE)
            riser = (centre, cut + MCON_SIZE / 2 + M1_MCON_END, net, False)
            (self.bit_risers if net == "bit" else self.risers).append(riser)
        return cut

    def tap(self, kind, x0, net=None, height=None):
        """A p-tap (kind p) on vss or an n-tap on vddd, unless net is given; in the dummy always those."""
        c, y0 = self.canvas, self.row_bottom
        right, top = x0 + TAP_WIDTH, y0 + (height or self.row_height)
        c.box(TAP, x0, y0, right, top)
        start = self.diffusion_contact((x0 + right) / 2, y0, top, LICON_TAP_END)
        supply = "vss" if kind == "p" else "vddd"
        self.risers.append(((x0 + right) / 2, start, supply if self.dummy else net or supply, True))
        return right

    def isolated_well(self, hole, right, top):
        """The deep n-well under the switching NMOS and the PMOS, and its n-well ring on vddd around the
        p-well hole. The ring holds the PMOS and reaches down to join the line well."""
        c = self.canvas
        bottom = self.well_band()[1]
        deep = (hole[0] - DNWELL_INSIDE, bottom + DNWELL_OUTSIDE, right - DNWELL_OUTSIDE, top - DNWELL_OUTSIDE)
        if hole[1] - deep[1] < DNWELL_INSIDE or deep[3] - hole[3] < DNWELL_INSIDE:
            sys.exit("the deep n-well's ring has no room above or below the isolated p-well")
        if min(deep[2] - deep[0], deep[3] - deep[1]) < DNWELL_WIDTH:
            sys.exit("the deep n-well is too narrow")
        c.box(DNWELL, *deep)
        ring = db.Region(db.Box(nm(deep[0] - DNWELL_OUTSIDE), nm(bottom), nm(right), nm(top)))
        ring -= db.Region(db.Box(*(nm(value) for value in hole)))
        c.cell.shapes(c.layout.layer(*NWELL)).insert(ring)

    # the row, left to right
    def draw(self):
        c = self.canvas
        ptap_left = TAP_EDGE
        ptap_right = self.tap("p", ptap_left)
        x = ptap_right + 0.2 + TAIL[1] + DUMMY_GAP
        tail_left = x

        fingers = TAIL[2]
        x = self.strip("n", x, TAIL[0] / fingers, [("vbn", TAIL[1])] * fingers,
                       ["vss" if n % 2 == 0 else "tail" for n in range(fingers + 1)], dummies=True)
        x += DUMMY_GAP + TAIL[1] + STRIP_GAP
        x = self.device("n", x, CASCODE, "vcn", "tail", "x") + STRIP_GAP
        x = self.device("n", x, OUTPUT, "vsw", "out", "x") + STRIP_GAP
        x = self.device("n", x, DUMP, "dump_low", "vdd", "x") + STRIP_GAP
        x = self.device("n", x, KILL, "killg_low", "vdd", "x")
        substrate_right = x
        if substrate_right - (TAP_EDGE + TAP_WIDTH / 2) > LATCHUP_REACH:
            sys.exit("the kill device lies beyond the latch-up reach of the substrate tap")
        x += STRIP_GAP

        # feedthroughs from the diffusion tracks down to the gate tracks
        feed_x = {}
        for net in FEEDS:
            feed_x[net] = x + STRIPE / 2
            x += STRIPE + FEED_SPACE
        x += STRIP_GAP - FEED_SPACE

        # The switching NMOS stand in a p-well on vssd over a deep n-well, clear of its ring's left side.
        # The substrate tap at the cell's left is then the only one within reach of the kill device.
        ring = NWELL_NDIFF + DNWELL_OUTSIDE + DNWELL_INSIDE + NWELL_NDIFF
        x = max(x, substrate_right + ring)
        nand_left = x
        x = self.strip("n", x, NAND_N[0], [("trig", NAND_N[1]), ("bit", NAND_N[1]), ("bit", NAND_N[1]), ("kill", NAND_N[1])],
                       ["dump", None, "vssd", None, "killb"]) + STRIP_GAP
        x = self.device("n", x, KINV_N, "killb_low", "vssd", "killg")
        nmos_right = x

        x += DIFF_SPACE
        isolated_tap = self.tap("p", x, "vssd", NAND_N[0])
        x = isolated_tap + NWELL_PTAP + NWELL_PDIFF
        pmos_left = x
        x = self.device("p", x, KINV_P, "killb_low", "vddd", "killg") + STRIP_GAP

        # The trigger risers step left and the kill risers right, away from the bit gates beside them.
        x = self.device("p", x, NAND_PT, "trig", "vddd", "dump") + STRIP_GAP
        x = self.device("p", x, NAND_PB, "bit", "vddd", "dump") + STRIP_GAP
        x = self.strip("p", x, KAND_PT[0], [("bit", KAND_PB[1]), ("kill", KAND_PT[1])], ["vddd", "killb", "vddd"]) + DIFF_SPACE
        ntap_left = x

        # The n-well ends just above the tallest PMOS, so that out's line near the top of the row passes
        # over the substrate and not over vddd. The deep n-well reaches the PMOS top, since a p-diffusion
        # may not straddle its edge.
        pmos_height = max(KINV_P[0] / KINV_P[2], NAND_PT[0] / NAND_PT[2], NAND_PB[0] / NAND_PB[2], KAND_PT[0])
        x = self.tap("n", x, height=pmos_height)
        well_right = x + NWELL_PDIFF
        self.width = well_right + WELL_EDGE

        # wells and implants
        y0, y1 = self.row_bottom, self.row_bottom + self.row_height
        hole = (nand_left - NWELL_NDIFF, y0 - NWELL_NDIFF, isolated_tap + NWELL_PTAP,
                y0 + max(NAND_N[0], KINV_N[0]) + NWELL_NDIFF)
        self.isolated_well(hole, well_right, y0 + pmos_height + max(NWELL_PDIFF, DNWELL_OUTSIDE))
        implant_bottom, implant_top = y0 - IMPLANT_DIFF, y1 + IMPLANT_DIFF
        split_n = (ptap_right + tail_left) / 2
        split_np = nmos_right + DIFF_SPACE / 2
        split_p = ntap_left - DIFF_SPACE / 2
        c.box(PSDM, 0, implant_bottom, split_n, implant_top)
        c.box(NSDM, split_n, implant_bottom, split_np, implant_top)
        c.box(PSDM, split_np, implant_bottom, split_p, implant_top)
        c.box(NSDM, split_p, implant_bottom, self.width, implant_top)

        # npc closer than its spacing rule is merged
        closing = nm(0.14)
        c.cell.shapes(c.layout.layer(*NPC)).insert(self.npc.sized(closing).sized(-closing))

        self.route(feed_x)
        self.line_well()
        self.bit_well()
        c.box(BOUNDARY, 0, 0, self.width, self.height)
        return self

    def device(self, kind, x0, size, gate, outer, inner):
        """Fingers from x0 with outer on both ends and inner on every second diffusion between them.
        A single finger has outer on its left."""
        width, length, fingers = size
        contacts = [outer if n % 2 == 0 else inner for n in range(fingers + 1)]
        return self.strip(kind, x0, width / fingers, [(gate, length)] * fingers, contacts)

    # met1 risers, tracks and the output drops
    def join_gates(self):
        """A met1 bar below the row joins each bias device's gate contacts and runs on towards the
        cascode's, and one riser drops from it across the lines, so that the three risers stand close
        together and the line well parts once around them. In the dummy one bar joins every NMOS gate
        and meets a vss contact, with no riser."""
        c = self.canvas
        height = MCON_SIZE + 2 * M1_MCON_END
        down = [riser for riser in self.risers if not riser[3]]
        if self.dummy:
            group = [riser for riser in down if riser[2] == "vss_bits"]
            low, high, start = min(x for x, _, _, _ in group), max(x for x, _, _, _ in group), group[0][1]
            c.box(MET1, low - STRIPE / 2, start - height, high + STRIPE / 2, start)
            x, top = next((x, top) for x, top, net, up in self.risers if up and net == "vss" and low < x < high)
            c.box(MET1, x - STRIPE / 2, start - height, x + STRIPE / 2, top)
            self.risers = [riser for riser in self.risers if riser not in group]
            return

        groups = sorted(([riser for riser in down if riser[2] == net] for net in BIAS_GATES), key=lambda group: group[0][0])
        spans = [(min(x for x, _, _, _ in group), max(x for x, _, _, _ in group)) for group in groups]
        target = min(x for x, _, net, _ in down if net == "vcn")
        pitch = STRIPE + M1_SPACE
        for n, group in enumerate(groups):
            low, high = spans[n]
            reach_low = spans[n - 1][1] + pitch if low > target else low
            reach_high = spans[n + 1][0] - pitch if high < target else high
            keep = min(max(target, reach_low), reach_high)
            start = group[0][1]
            c.box(MET1, min(low, keep) - STRIPE / 2, start - height, max(high, keep) + STRIPE / 2, start)
            self.risers = [riser for riser in self.risers if riser not in group] + [(keep, start, group[0][2], False)]

    def route(self, feed_x):
        c = self.canvas
        self.join_gates()
        reach = {}
        for x, start, net, up in self.risers:
            if net == "out":
                self.out_drop(x, start)
            elif net in TRIGGER_LINES:
                self.trigger_riser(x, start, net)
            else:
                self.riser(x, start, net, up)
            reach.setdefault(net, []).append(x)
        if self.out_drops:
            self.out_riser()
        if not self.dummy:
            for x, start, _, up in self.bit_risers:
                c.box(MET1, x - STRIPE / 2, self.track_y["b5"] - TRACK / 2 - 0.05, x + STRIPE / 2, start)
            for net, x in feed_x.items():
                low, high = self.track_y[net + "_low"], self.track_y[net]
                c.box(MET1, x - STRIPE / 2, low - VIA1_SIZE / 2 - M1_VIA1_END, x + STRIPE / 2, high + VIA1_SIZE / 2 + M1_VIA1_END)
                for track in (net + "_low", net):
                    c.square(VIA1, x, self.track_y[track], VIA1_SIZE)
                    reach.setdefault(track, []).append(x)

        self.label_x = {net: min(reach.get(net, [0])) for net in ["dump"] + PROBED}
        for net in self.lower_tracks + UPPER_TRACKS:
            y, width = self.track_y[net], self.track_w[net]
            if net in TRIGGER_LINES:
                self.trigger_line(y, width)
            elif net not in LOCAL:
                c.box(MET2, 0, y - width / 2, self.width, y + width / 2)
            elif reach.get(net) and not self.dummy:
                left, right = min(reach[net]), max(reach[net])
                end = VIA1_SIZE / 2 + M1_VIA1_END
                c.box(MET2, left - end, y - width / 2, right + end, y + width / 2)
            if net in GUARDS:
                c.box(MET3, 0, y - width / 2, self.width, y + width / 2)
                for x in (GUARD_VIA_INSET, self.width / 2, self.width - GUARD_VIA_INSET):
                    c.square(VIA2, x, y, VIA2_SIZE)

    def well_band(self):
        """Bottom and top of the n-well under the trigger and kill lines."""
        low, high = WELL_BAND
        return (self.track_y[low] - self.track_w[low] / 2 - WELL_OVERHANG,
                self.track_y[high] + self.track_w[high] / 2 + WELL_OVERHANG)

    def line_well(self):
        c = self.canvas
        bottom, top = self.well_band()

        # Gaps around the risers of other nets, each a full well space wide.
        # The tail bias risers keep the well further off, since their fringe reaches it well beyond the gap.
        crossing = [(x, net) for x, _, net, up in self.risers
                    if not up and net not in TRIGGER_LINES | GUARDS and self.track_y.get(net, 0) < bottom]
        pieces, left = [], 0.0
        for x, net in sorted(crossing):
            half = STRIPE / 2 + BIAS_KEEPOUT if net in ("vbn", "vcn") else NWELL_SPACE / 2
            pieces.append((left, x - half))
            left = max(left, x + half)
        pieces.append((left, self.width))

        # A piece that stops short of a cell side keeps half a well space from it, so that abutted cells
        # never leave a narrower gap between them. A piece with no room for a tap is left out.
        metal = db.Region(c.cell.begin_shapes_rec(c.layout.layer(*MET1)))
        self.well_pieces = []
        for left, right in pieces:
            if 0 < left < NWELL_SPACE / 2:
                left = NWELL_SPACE / 2
            if 0 < self.width - right < NWELL_SPACE / 2:
                right = self.width - NWELL_SPACE / 2
            if right - left < NWELL_WIDTH:
                continue
            inset = NWELL_NTAP + TAP_WIDTH / 2
            count = max(1, int((right - left) / WELL_TAP_PITCH))
            taps = []
            for n in range(count):
                target = left + inset + (right - left - 2 * inset) * (n + 0.5) / count
                for guard in WELL_BAND:
                    x = self.tap_place(target, self.track_y[guard], left + inset, right - inset, metal)
                    if x is not None and all(abs(x - other) > 1.0 for other, other_y in taps if other_y == self.track_y[guard]):
                        taps.append((x, self.track_y[guard]))
            if taps:
                self.well_pieces.append((left, right))
                c.box(NWELL, left, bottom, right, top)
                for x, y in taps:
                    well_tap(c, x, y)

    def bit_well(self):
        c = self.canvas
        y = self.track_y[BIT_WELL_TRACK]
        top = y + LICON_SIZE / 2 + LICON_TAP_END + NWELL_NTAP
        if self.well_band()[0] - top < NWELL_SPACE:
            sys.exit("the bit well comes too close to the line well")
        c.box(NWELL, 0, 0, self.width, top)

        metal = db.Region(c.cell.begin_shapes_rec(c.layout.layer(*MET1)))
        inset = NWELL_NTAP + TAP_WIDTH / 2
        count = max(1, int(self.width / WELL_TAP_PITCH))
        taps = []
        for n in range(count):
            x = self.tap_place(self.width * (n + 0.5) / count, y, inset, self.width - inset, metal)
            if x is not None and all(abs(x - other) > 1.0 for other in taps):
                taps.append(x)
                well_tap(c, x, y)
        if not taps:
            sys.exit("the bit well has no room for a tap")

    def tap_place(self, target, y, low, high, metal):
        """The x nearest target in low..high where a tap's met1 pad clears the met1 around it and its via1
        does not overlap the guard's via2."""
        pad_x, pad_y = STRIPE / 2 + 0.14, VIA1_SIZE / 2 + M1_VIA1_END + 0.14
        guard_vias = (GUARD_VIA_INSET, self.width / 2, self.width - GUARD_VIA_INSET)
        steps = int((high - low) / GRID)
        for x in sorted((low + n * GRID for n in range(steps + 1)), key=lambda x: abs(x - target)):
            if any(abs(x - via) < (VIA2_SIZE + VIA1_SIZE) / 2 - GRID / 2 for via in guard_vias):
                continue
            keep = db.Box(nm(x - pad_x), nm(y - pad_y), nm(x + pad_x), nm(y + pad_y))
            if metal.interacting(db.Region(keep)).is_empty():
                return x
        return None

    def stub_vias(self, y, width):
        """Cuts of the via2 arrays in the met2 stubs at both sides of a trigger line."""
        cuts = []
        for left in (0, self.width - TRIGGER_STUB):
            for x in column(left, left + TRIGGER_STUB, VIA2_SIZE, VIA2_SPACE, M2_VIA2_END):
                cuts += [(x, cut) for cut in column(y - width / 2, y + width / 2, VIA2_SIZE, VIA2_SPACE, M3_VIA2)]
        return cuts

    def trigger_line(self, y, width):
        """met3 from side to side, with a met2 stub and via2 array at each side for the channel crossing."""
        c = self.canvas
        c.box(MET3, 0, y - width / 2, self.width, y + width / 2)
        for left in (0, self.width - TRIGGER_STUB):
            c.box(MET2, left, y - width / 2, left + TRIGGER_STUB, y + width / 2)
        for x, cut in self.stub_vias(y, width):
            c.square(VIA2, x, cut, VIA2_SIZE)

    def trigger_via(self, x, y):
        """via2 from a riser to its trigger line. Near a cell side the pad joins the side's stub, and the
        stub's via2 serves where the two cuts would be too close."""
        c = self.canvas
        pad = VIA2_SIZE / 2 + M2_VIA2_END
        left, right = x - pad, x + pad
        reach = TRIGGER_STUB + M2_SPACE
        if left < reach:
            left = 0
        if right > self.width - reach:
            right = self.width
        c.box(MET2, left, y - pad, right, y + pad)
        stub_vias = self.stub_vias(y, TRIGGER_TRACK)
        if all(max(abs(x - via_x), abs(y - via_y)) >= VIA2_SIZE + VIA2_SPACE for via_x, via_y in stub_vias):
            c.square(VIA2, x, y, VIA2_SIZE)

    def riser(self, x, start, net, up):
        c = self.canvas
        y, width = self.track_y[net], self.track_w[net]
        if net in TRIGGER_LINES:
            cuts = [y]
            self.trigger_via(x, y)
        else:
            cuts = column(y - width / 2, y + width / 2, VIA1_SIZE, VIA1_SPACE, 0.06)
        if up:
            c.box(MET1, x - STRIPE / 2, start, x + STRIPE / 2, cuts[-1] + VIA1_SIZE / 2 + M1_VIA1_END)
        else:
            c.box(MET1, x - STRIPE / 2, cuts[0] - VIA1_SIZE / 2 - M1_VIA1_END, x + STRIPE / 2, start)
        for cut in cuts:
            c.square(VIA1, x, cut, VIA1_SIZE)

    def trigger_riser(self, x, start, net):
        """Steps away from the neighbouring bit riser under the top guard, then on down to the line."""
        c = self.canvas
        step_y = self.track_y["vddd_shield"]
        offset = -TRIGGER_STEP if net == "trig" else TRIGGER_STEP
        c.box(MET1, x - STRIPE / 2, step_y - STRIPE / 2, x + STRIPE / 2, start)
        c.box(MET1, min(x, x + offset) - STRIPE / 2, step_y - STRIPE / 2, max(x, x + offset) + STRIPE / 2, step_y + STRIPE / 2)
        self.riser(x + offset, step_y + STRIPE / 2, net, False)

    def out_drop(self, x, start):
        """A stack from the drain contact's met1 to met3, at the contact's middle."""
        c = self.canvas
        top = self.contact_top[x]
        y = (start + top) / 2
        c.box(MET1, x - STRIPE / 2, start, x + STRIPE / 2, top)
        c.square(VIA1, x, y, VIA1_SIZE)
        pad = VIA2_SIZE / 2 + M2_VIA2_END
        c.box(MET2, x - pad, y - pad, x + pad, y + pad)
        c.square(VIA2, x, y, VIA2_SIZE)
        self.out_drops.append((x, y))

    def out_riser(self):
        """A met3 bar joins the output drains, and one met4 riser climbs from its middle to the row's line."""
        c = self.canvas
        (left, y), (right, _) = self.out_drops[0], self.out_drops[-1]
        width = VIA3_SIZE + 2 * max(M3_VIA2, M3_VIA3_END)
        c.box(MET3, left - width / 2, y - width / 2, right + width / 2, y + width / 2)
        self.out_x = (left + right) / 2
        self.out_y = self.row_bottom + self.row_height * OUT_LINE_HEIGHT
        c.square(VIA3, self.out_x, y, VIA3_SIZE)
        c.box(MET4, self.out_x - OUT_LINE / 2, y - width / 2, self.out_x + OUT_LINE / 2, self.out_y + OUT_LINE / 2)


def well_tap(canvas, x, y):
    """An n-tap with a contact stack up to the met2 of a vddd track above it."""
    half_tap = LICON_SIZE / 2 + LICON_TAP_END
    canvas.box(TAP, x - TAP_WIDTH / 2, y - half_tap, x + TAP_WIDTH / 2, y + half_tap)
    canvas.box(NSDM, x - TAP_WIDTH / 2 - IMPLANT_DIFF, y - half_tap - IMPLANT_DIFF,
               x + TAP_WIDTH / 2 + IMPLANT_DIFF, y + half_tap + IMPLANT_DIFF)
    canvas.square(LICON, x, y, LICON_SIZE)
    li_half = LICON_SIZE / 2 + LI_END + 0.04     # li.6 area
    canvas.box(LI, x - LICON_SIZE / 2, y - li_half, x + LICON_SIZE / 2, y + li_half)
    canvas.square(MCON, x, y, MCON_SIZE)
    canvas.box(MET1, x - STRIPE / 2, y - VIA1_SIZE / 2 - M1_VIA1_END, x + STRIPE / 2, y + VIA1_SIZE / 2 + M1_VIA1_END)
    canvas.square(VIA1, x, y, VIA1_SIZE)


def check_sizes():
    if KAND_PT[0] != KAND_PB[0]:
        sys.exit("the kill NAND's PMOS share one strip and must have the same width")


def read_placement():
    rows = [line.split() for line in PLACEMENT.strip().splitlines()]
    if len(rows) != 8 or any(len(row) != 8 for row in rows) or sum(row.count("D") for row in rows) != 1:
        sys.exit("the placement must be 8 by 8 with one dummy")
    return rows


def channel_plan():
    """(net, x of its centre from the channel's left side, width) for each spine, and the channel's width."""
    spines, x = [], 0
    for n, (net, width) in enumerate(SPINES):
        beside = {net} | ({SPINES[n - 1][0]} if n else set())
        x += TRIGGER_SPINE_SPACE if beside & TRIGGER_LINES else SPINE_SPACE
        spines.append((net, x + width / 2, width))
        x += width
    return spines, x + SPINE_SPACE


def via2_stack(canvas, x, y, width, height):
    """via2 cuts filling a met2 and met3 crossing of width by height."""
    for cut_x in column(x - width / 2, x + width / 2, VIA2_SIZE, VIA2_SPACE, 0.09):
        for cut_y in column(y - height / 2, y + height / 2, VIA2_SIZE, VIA2_SPACE, 0.06):
            canvas.square(VIA2, cut_x, cut_y, VIA2_SIZE)


def main():
    check_sizes()
    rows = read_placement()
    layout = db.Layout()
    layout.dbu = 0.001
    top = Canvas(layout, "tc_array")

    # Alternate rows swap the trigger and kill tracks, so that both lines carry the same riser length
    # and the same load in all.
    units = [Unit(layout, "tc_unit").draw(), Unit(layout, "tc_unit_swapped", swapped=True).draw()]
    unit = units[0]
    variants = {}

    def variant(mark, swapped):
        if (mark, swapped) in variants:
            return variants[mark, swapped]
        suffix = "_swapped" if swapped else ""
        if mark == "D":
            cell = Unit(layout, "tc_unit_dummy" + suffix, dummy=True, swapped=swapped).draw().canvas.cell
        else:
            base = units[swapped]
            cell = layout.create_cell(f"tc_unit_b{mark}{suffix}")
            cell.insert(db.CellInstArray(base.canvas.cell.cell_index(), db.Trans()))
            for x, _, _, _ in base.bit_risers:
                y = base.track_y[f"b{mark}"]
                left, bottom = nm(x - VIA1_SIZE / 2), nm(y - VIA1_SIZE / 2)
                cell.shapes(layout.layer(*VIA1)).insert(db.Box(left, bottom, left + nm(VIA1_SIZE), bottom + nm(VIA1_SIZE)))
        variants[mark, swapped] = cell
        return cell

    spines, channel = channel_plan()
    side = OUT_SPINE + OUT_SPINE_GAP
    column_x = [side + n * unit.width + (channel if n >= 4 else 0) for n in range(8)]
    row_y = [(7 - n) * unit.height for n in range(8)]
    width, height = column_x[7] + unit.width + side, 8 * unit.height

    # units, with the dump-gate labels for the spread bench and unit 0's for the pulse bench
    taken = {group: 0 for group in range(6)}
    for r, row in enumerate(rows):
        for n, mark in enumerate(row):
            cell = variant(mark, r % 2 == 1)
            top.cell.insert(db.CellInstArray(cell.cell_index(), db.Trans(nm(column_x[n]), nm(row_y[r]))))
            if mark == "D":
                continue
            group = int(mark)
            index = FIRST_UNIT[group] + taken[group]
            taken[group] += 1
            for net in ["dump"] + (PROBED if index == 0 else []):
                top.text(MET2_LABEL, f"xunit{index}_{net}", column_x[n] + unit.label_x[net], row_y[r] + unit.track_y[net])

    # channel: met2 carries every shared track across, met3 spines join the rows
    left = column_x[3] + unit.width
    for r in range(8):
        for net in LOWER_TRACKS + UPPER_TRACKS:
            if net not in LOCAL:
                y, track = row_y[r] + units[r % 2].track_y[net], unit.track_w[net]
                if net in TRIGGER_LINES:
                    track = TRIGGER_CROSSING
                top.box(MET2, left, y - track / 2, left + channel, y + track / 2)
    # The trigger and kill spines end at the top row's lines, below the out line that crosses the channel.
    trigger_y = [row_y[r] + units[r % 2].track_y[net] for r in range(8) for net in TRIGGER_LINES]
    trigger_bottom, trigger_top = min(trigger_y) - TRIGGER_CROSSING / 2, max(trigger_y) + TRIGGER_CROSSING / 2
    widest = {net: max(spine for other, _, spine in spines if other == net) for net, _, _ in spines}
    labelled = set()
    for net, centre, spine in spines:
        x = left + centre
        if net in TRIGGER_LINES:
            top.box(MET3, x - spine / 2, trigger_bottom, x + spine / 2, trigger_top)
        else:
            top.box(MET3, x - spine / 2, 0, x + spine / 2, height)
        if net not in labelled and spine == widest[net]:
            top.box(MET3_PIN, x - spine / 2, height / 2 - 1, x + spine / 2, height / 2 + 1)
            top.text(MET3_LABEL, net, x, height / 2)
            labelled.add(net)
        for r in range(8):
            for track, y in units[r % 2].track_y.items():
                if track.split("_")[0] == net and track not in LOCAL:
                    crossing = TRIGGER_CROSSING if track in TRIGGER_LINES else unit.track_w[track]
                    via2_stack(top, x, row_y[r] + y, spine, crossing)

    # The line well runs on across the channel in each row's band, under the trigger and kill crossings,
    # and parts around the vbn and vcn spines. Between the vddd spines' centres it also runs up from
    # each band to the next row's, clear of that row's vbn and vcn crossings.
    vddd_x = [left + centre for net, centre, _ in spines if net == "vddd"][:2]
    vssd_x = next(left + centre for net, centre, _ in spines if net == "vssd" and vddd_x[0] < left + centre < vddd_x[1])
    bias_spines = [(left + centre, spine) for net, centre, spine in spines if net in ("vbn", "vcn")]
    parting = (min(x - spine / 2 for x, spine in bias_spines) - BIAS_KEEPOUT,
               max([x + spine / 2 + BIAS_KEEPOUT for x, spine in bias_spines] + [vddd_x[0]]))
    band = unit.well_band()
    crossing_bottom = min(unit.track_y[net] - unit.track_w[net] / 2 for net in ("vbn", "vcn")) - BIAS_KEEPOUT
    for r in range(8):
        top.box(NWELL, left, row_y[r] + band[0], parting[0], row_y[r] + band[1])
        top.box(NWELL, parting[1], row_y[r] + band[0], left + channel, row_y[r] + band[1])
        if r > 0:
            top.box(NWELL, vddd_x[0], row_y[r] + band[1], vddd_x[1], row_y[r - 1] + crossing_bottom)
        for guard in WELL_BAND:
            well_tap(top, vssd_x, row_y[r] + units[r % 2].track_y[guard])

    # output: a met4 line along each half row to its side's spine, and the top row's line across
    spine_x = [OUT_SPINE / 2, width - OUT_SPINE / 2]
    for r, row in enumerate(rows):
        drops = [column_x[n] + unit.out_x for n, mark in enumerate(row) if mark != "D"]
        y = row_y[r] + unit.out_y
        halves = [(spine_x[0], spine_x[1])] if r == 0 else [(spine_x[0], max(x for x in drops if x < left)),
                                                            (min(x for x in drops if x > left), spine_x[1])]
        for start, end in halves:
            top.box(MET4, start - OUT_LINE / 2, y - OUT_LINE / 2, end + OUT_LINE / 2, y + OUT_LINE / 2)
    bottom, spine_top = row_y[7] + unit.out_y, row_y[0] + unit.out_y
    for x in spine_x:
        top.box(MET4, x - OUT_SPINE / 2, bottom - OUT_LINE / 2, x + OUT_SPINE / 2, spine_top + OUT_LINE / 2)
        top.box(MET4_PIN, x - OUT_SPINE / 2, height / 2 - 1, x + OUT_SPINE / 2, height / 2 + 1)
        top.text(MET4_LABEL, "out", x, height / 2)

    top.box(BOUNDARY, 0, 0, width, height)
    OUTPUT_PATH.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(OUTPUT_PATH))
    print(f"tc_array: {width:.2f} x {height:.2f} um, {width * height:.0f} um2, unit {unit.width:.2f} x {unit.height:.2f} um")
    for group in range(6):
        cells = [(r, n) for r, row in enumerate(rows) for n, mark in enumerate(row) if mark == str(group)]
        row_mean = sum(r for r, _ in cells) / len(cells)
        column_mean = sum(n for _, n in cells) / len(cells)
        print(f"group {group}: {len(cells)} cells, centroid at row {row_mean:.2f}, column {column_mean:.2f}")


if __name__ == "__main__":
    main()
