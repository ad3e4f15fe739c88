"""Coupled ring layout"""

import os
import sys
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers the kit's PCell library SG13_dev

OUTPUT = Path(sys.argv[1] if len(sys.argv) > 1 else "build/layout/ring.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "Via1": (19, 0), "Via2": (29, 0),
    "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0), "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
CUT = 0.19
PAD = 0.39
WIRE = 0.24

# Device rows of a stage, y from the VSS rail edge that faces the phase channel
RAIL_VSS = (0.0, 1.0)
NMOS_Y = 1.6
DRIVER_FINGER = 3.0
TUNE_N_FINGER = 2.0
PMOS_Y = 7.3
PMOS_FINGER = 3.0
RAIL_VREG = (10.7, 11.7)
NWELL_Y = (6.2, 12.1)
RES_Y = 13.0

# Columns of a half stage, x from the stage's centre line
DRIVER_X = 1.0
IN_X = 0.45
R1_X = 0.68
R3_X = R1_X + 1.35
R3_PITCH = 0.75
R3_PIECES = 8
R3_PIECE = 12.5
R2_X = R3_X + (R3_PIECES - 1) * R3_PITCH + 1.35
OUT_X = R2_X
TUNE_P_X = R3_X + (R3_PIECES - 1) * R3_PITCH - 0.15 - 0.51
TUNE_N_X = OUT_X - 0.15 - 2 * 0.64
VCTRL_DROP_X = 7.3
HALF_WIDTH = 9.1
STAGE_PITCH = 2 * HALF_WIDTH + 0.4

# Tracks inside a stage between its NMOS and PMOS rows, VCTRL between the two cross wires
CROSS_Y = (5.45, 6.45)
VCTRL_Y = 5.95
CROSS_DROP_X = 3.0
OUT_BAR_N = NMOS_Y + DRIVER_FINGER / 2
OUT_BAR_P = PMOS_Y + 1.2
C_BAR = NMOS_Y + 0.5

# Phase channel between the two rows of stages
CHANNEL_EDGE = 5.6
TRACK_PITCH = 0.8
TRACK_FIRST = 2.4
COUPLER_X = (-5.6, -2.4, 2.4, 5.6)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def cell(self, name):
        return self.layout.create_cell(name)

    def box(self, cell, layer, x1, y1, x2, y2):
        cell.shapes(self.index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def wire(self, cell, layer, points, width=WIRE):
        """Manhattan wire through points, ends carried 0.15 um past each point so that a cut there is enclosed."""
        half = width / 2
        end = max(half, 0.15)
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            ex, ey = (end, half) if y1 == y2 else (half, end)
            self.box(cell, layer, min(x1, x2) - ex, min(y1, y2) - ey, max(x1, x2) + ex, max(y1, y2) + ey)

    def via(self, cell, lower, x, y, pads=(True, True)):
        """One cut from Metal(lower) to Metal(lower + 1), with square pads where asked."""
        cut = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}[lower]
        h = CUT / 2
        self.box(cell, cut, x - h, y - h, x + h, y + h)
        for level, pad in zip((lower, lower + 1), pads):
            if pad:
                self.box(cell, METALS[level - 1], x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    def stack(self, cell, bottom, top, x, y):
        for lower in range(bottom, top):
            self.via(cell, lower, x, y)

    def strip_via(self, cell, x, y):
        """Via1 onto a 0.16 um source or drain strip, with the Metal1 widened around the cut."""
        self.box(cell, "Metal1", x - 0.125, y - 0.155, x + 0.125, y + 0.155)
        self.box(cell, "Via1", x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    def pcell(self, cell, name, params, x, y, trans=db.DTrans.R0):
        device = self.layout.create_cell(name, "SG13_dev", params)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(trans, db.DVector(x, y))))
        return device

    def label(self, cell, layer, text, x, y):
        number = LAYERS[layer][0]
        cell.shapes(self.layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        cell.shapes(self.layout.layer(number, 25)).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def strips(x, ng, length):
    """Left edges of the source and drain strips of a kit MOSFET drawn at x."""
    pitch = 0.38 + length
    return [x + 0.07 + i * pitch for i in range(ng + 1)]


def gate_bar(d, cell, x, ng, length, y_edge, upward, strap_from=None):
    """Poly bar joining the fingers beyond one end of the active, with a contact over each finger and a Metal1 strap."""
    pitch = 0.38 + length
    width = 0.3 + ng * pitch
    sign = 1 if upward else -1
    near = y_edge + sign * 0.18
    far = near + sign * 0.33
    d.box(cell, "GatPoly", x, near, x + width, far)
    middle = (near + far) / 2
    for i in range(ng):
        centre = x + 0.34 + i * pitch + length / 2
        d.box(cell, "Cont", centre - 0.08, middle - 0.08, centre + 0.08, middle + 0.08)
    left = x if strap_from is None else min(x, strap_from)
    right = x + width if strap_from is None else max(x + width, strap_from)
    d.box(cell, "Metal1", left, middle - 0.125, right, middle + 0.125)
    return middle


def draw_half(d):
    """Half a differential stage: driver, latch device and the tuning networks of one output."""
    half = d.cell("ring_half")

    # rails and taps
    d.box(half, "Metal1", -0.2, RAIL_VSS[0], HALF_WIDTH + 0.2, RAIL_VSS[1])
    d.pcell(half, "ptap1", {"w": f"{HALF_WIDTH - 0.6:.2f}u", "l": "0.78u"}, 0.3, RAIL_VSS[0] + 0.11)
    d.box(half, "Metal1", -0.2, RAIL_VREG[0], HALF_WIDTH + 0.2, RAIL_VREG[1])
    d.box(half, "NWell", -0.2, NWELL_Y[0], HALF_WIDTH + 0.2, NWELL_Y[1])

    # Draw the well tap as one strip of active along the whole row; the kit's ntap1 brings an nBuLay
    # marker that would sit 0.12 um from its mirror image.
    d.box(half, "Activ", -0.2, RAIL_VREG[0] + 0.2, HALF_WIDTH + 0.2, RAIL_VREG[1] - 0.1)
    tap_y = (RAIL_VREG[0] + 0.2 + RAIL_VREG[1] - 0.1) / 2
    for i in range(int(HALF_WIDTH / 0.5)):
        x = 0.2 + 0.5 * i
        d.box(half, "Cont", x - 0.08, tap_y - 0.08, x + 0.08, tap_y + 0.08)

    # driver, 12 um in four fingers
    d.pcell(half, "nmos", {"w": "12u", "l": "0.26u", "ng": 4}, DRIVER_X, NMOS_Y)
    driver = strips(DRIVER_X, 4, 0.26)
    for x in driver[0::2]:
        d.box(half, "Metal1", x, RAIL_VSS[1] - 0.1, x + 0.16, NMOS_Y)
    for x in driver[1::2]:
        d.strip_via(half, x + 0.08, OUT_BAR_N)
    in_y = gate_bar(d, half, DRIVER_X, 4, 0.26, NMOS_Y + DRIVER_FINGER, True, strap_from=IN_X - 0.2)
    d.via(half, 1, IN_X, in_y, pads=(False, False))
    d.wire(half, "Metal2", [(IN_X, in_y), (IN_X, RAIL_VSS[0] - 0.12)], width=0.3)

    # latch device, 18 um in six fingers
    d.pcell(half, "pmos", {"w": "18u", "l": "0.26u", "ng": 6}, DRIVER_X, PMOS_Y)
    latch = strips(DRIVER_X, 6, 0.26)
    for x in latch[0::2]:
        d.box(half, "Metal1", x, PMOS_Y + PMOS_FINGER, x + 0.16, RAIL_VREG[0] + 0.1)
    for x in latch[1::2]:
        d.strip_via(half, x + 0.08, OUT_BAR_P)
    other_y = gate_bar(d, half, DRIVER_X, 6, 0.26, PMOS_Y, False)

    # output node: drain bars, the vertical to the channel and the RTN end
    d.wire(half, "Metal2", [(driver[1] + 0.08, OUT_BAR_N), (OUT_X, OUT_BAR_N)], width=0.3)
    d.wire(half, "Metal2", [(latch[1] + 0.08, OUT_BAR_P), (OUT_X, OUT_BAR_P)], width=0.3)
    res_bottom = RES_Y - 0.28
    d.wire(half, "Metal2", [(OUT_X, res_bottom), (OUT_X, RAIL_VSS[0] - 0.15)], width=0.3)

    # CTN switch, 4 um in two fingers, drains on the outer strips
    d.pcell(half, "nmos", {"w": "4u", "l": "0.26u", "ng": 2}, TUNE_N_X, NMOS_Y)
    tune_n = strips(TUNE_N_X, 2, 0.26)
    d.strip_via(half, tune_n[0] + 0.08, OUT_BAR_N)
    d.strip_via(half, tune_n[2] + 0.08, OUT_BAR_N)
    c_x = tune_n[1] + 0.08
    d.strip_via(half, c_x, C_BAR)
    d.box(half, "Metal2", c_x - PAD / 2, C_BAR - PAD / 2, c_x + PAD / 2, C_BAR + PAD / 2)
    d.stack(half, 2, 4, c_x, C_BAR)
    ctn_gate_y = gate_bar(d, half, TUNE_N_X, 2, 0.26, NMOS_Y + TUNE_N_FINGER, True, strap_from=VCTRL_DROP_X - 0.2)

    # RTN device, 3 um
    d.pcell(half, "pmos", {"w": "3u", "l": "0.13u", "ng": 1}, TUNE_P_X, PMOS_Y)
    tune_p = strips(TUNE_P_X, 1, 0.13)
    rtn_gate_y = gate_bar(d, half, TUNE_P_X, 1, 0.13, PMOS_Y, False, strap_from=VCTRL_DROP_X + 0.2)
    s_x, d_x = tune_p[0] + 0.08, tune_p[1] + 0.08
    d.strip_via(half, s_x, PMOS_Y + 2.3)
    d.strip_via(half, d_x, PMOS_Y + 2.6)

    # control: track across the stage and a drop to both tuning gates
    d.wire(half, "Metal3", [(-0.2, VCTRL_Y), (HALF_WIDTH + 0.2, VCTRL_Y)])
    d.via(half, 1, VCTRL_DROP_X, ctn_gate_y, pads=(False, False))
    d.via(half, 1, VCTRL_DROP_X, rtn_gate_y, pads=(False, False))
    d.wire(half, "Metal2", [(VCTRL_DROP_X, ctn_gate_y), (VCTRL_DROP_X, rtn_gate_y)])
    d.via(half, 2, VCTRL_DROP_X, VCTRL_Y, pads=(False, False))

    # RTN resistors: R1 2 um, R3 eight pieces of 12.5 um, R2 2 um
    res = {"w": "0.5u", "b": 0}
    d.pcell(half, "rppd", dict(res, l="2u"), R1_X - 0.25, RES_Y)
    d.pcell(half, "rppd", dict(res, l="2u"), R2_X - 0.25, RES_Y)
    pieces = [R3_X + i * R3_PITCH for i in range(R3_PIECES)]
    for x in pieces:
        d.pcell(half, "rppd", dict(res, l=f"{R3_PIECE}u"), x - 0.25, RES_Y)
    top_head = RES_Y + R3_PIECE + 0.28
    for i in range(R3_PIECES - 1):
        y = top_head if i % 2 == 0 else res_bottom
        d.box(half, "Metal1", pieces[i] - 0.23, y - 0.15, pieces[i + 1] + 0.23, y + 0.15)
    short_top = RES_Y + 2 + 0.28

    # R1 to the VREG rail
    d.box(half, "Metal1", R1_X - 0.23, RAIL_VREG[1] - 0.1, R1_X + 0.23, res_bottom + 0.15)

    # node S: R1, R3's first piece and the RTN source
    d.via(half, 1, R1_X, short_top, pads=(False, True))
    d.via(half, 1, pieces[0], res_bottom, pads=(False, True))
    d.wire(half, "Metal2", [(R1_X, short_top), (pieces[0], short_top), (pieces[0], RES_Y - 0.8),
                            (s_x, RES_Y - 0.8), (s_x, PMOS_Y + 2.3)], width=0.2)

    # node D: R3's last piece, R2 and the RTN drain
    d.via(half, 1, R2_X, short_top, pads=(False, True))
    d.via(half, 1, pieces[-1], res_bottom, pads=(False, True))
    d.wire(half, "Metal2", [(R2_X, short_top), (d_x, short_top), (d_x, PMOS_Y + 2.6)], width=0.2)

    # R2 to the output
    d.via(half, 1, R2_X, res_bottom, pads=(False, True))

    # CTN capacitor over the devices, bottom plate to VSS
    plate = (0.6, 0.2)
    d.pcell(half, "cmim", {"w": "5u", "l": "5u"}, plate[0] + 0.6, plate[1] + 1.2)
    d.box(half, "Metal5", plate[0], plate[1], plate[0] + 6.2, plate[1] + 7.4 - 0.6)
    d.stack(half, 1, 5, 3.0, 0.6)
    # Set the top plate's via 0.29 um inside the C line, so that TopMetal1 keeps 1.64 um from the next stage.
    island = (c_x - 0.29, 8.0)
    d.wire(half, "Metal4", [(c_x, C_BAR), (c_x, island[1]), island], width=0.3)
    d.via(half, 4, *island)
    d.box(half, "Metal5", island[0] - 0.34, island[1] - 0.34, island[0] + 0.34, island[1] + 0.34)
    d.box(half, "TopVia1", island[0] - 0.21, island[1] - 0.21, island[0] + 0.21, island[1] + 0.21)
    d.box(half, "TopMetal1", 4.5, 4.5, island[0] + 0.64, island[1] + 0.64)
    return half, other_y


def draw_stage(d):
    """One differential stage: two mirrored halves and the latch cross wires."""
    half, other_y = draw_half(d)
    stage = d.cell("ring_stage")
    stage.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.R0, db.DVector(0, 0))))
    stage.insert(db.DCellInstArray(half.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(0, 0))))

    # each output to the opposite latch gate
    for side, y in ((-1, CROSS_Y[0]), (1, CROSS_Y[1])):
        start = side * OUT_X
        end = -side * CROSS_DROP_X
        d.via(stage, 2, start, y, pads=(False, False))
        d.wire(stage, "Metal3", [(start, y), (end, y)])
        d.via(stage, 2, end, y, pads=(False, False))
        d.wire(stage, "Metal2", [(end, y), (end, other_y)])
        d.via(stage, 1, end, other_y, pads=(False, False))
    return stage


def draw_coupler(d):
    """Coupler device, 8 um in four fingers: gate and drains on the strap above, sources on the bar below."""
    cell = d.cell("ring_coupler")
    x0 = -1.17
    d.pcell(cell, "nmos", {"w": "8u", "l": "0.13u", "ng": 4}, x0, -1.0)
    fingers = strips(x0, 4, 0.13)
    strap_y = gate_bar(d, cell, x0, 4, 0.13, 1.0, True)
    for x in fingers[1::2]:
        d.box(cell, "Metal1", x, 1.0, x + 0.16, strap_y)
    bar_y = -1.0 - 0.42
    d.box(cell, "Metal1", fingers[0], bar_y - 0.13, fingers[-1] + 0.16, bar_y + 0.13)
    for x in fingers[0::2]:
        d.box(cell, "Metal1", x, bar_y, x + 0.16, -1.0)
    d.via(cell, 1, 0.0, strap_y, pads=(False, True))
    d.via(cell, 1, 0.0, bar_y, pads=(False, True))
    return cell, strap_y, bar_y


def draw_ring(d):
    """Top cell: core A above the phase channel, core B below it, the coupler in the channel."""
    stage = draw_stage(d)
    coupler, strap_y, bar_y = draw_coupler(d)
    ring = d.cell("ring")

    # Stage ports: left half takes INP and drives OUTN, right half takes INN and drives OUTP
    # (column, row, INP, INN, OUTP, OUTN); core A above, core B below
    stages = [(0, 1, 0, 4, 2, 6), (1, 1, 6, 2, 0, 4), (0, -1, 1, 5, 3, 7), (1, -1, 7, 3, 1, 5)]
    tracks = {}
    for k, order in zip((0, 2, 4, 6), range(4)):
        tracks[k] = TRACK_FIRST + order * TRACK_PITCH
    for k, order in zip((1, 3, 5, 7), range(4)):
        tracks[k] = -(TRACK_FIRST + order * TRACK_PITCH)

    risers = []
    for column, row, inp, inn, outp, outn in stages:
        x = column * STAGE_PITCH
        y = row * CHANNEL_EDGE
        trans = db.DTrans.R0 if row > 0 else db.DTrans.M0
        ring.insert(db.DCellInstArray(stage.cell_index(), db.DTrans(trans, db.DVector(x, y))))
        for offset, node in ((-IN_X, inp), (IN_X, inn), (-OUT_X, outn), (OUT_X, outp)):
            risers.append((x + offset, y, node))

    # coupler k between Nk and Nk+1, upright for even k and flipped for odd k
    for k in range(8):
        x = COUPLER_X[k % 4] + (k // 4) * STAGE_PITCH
        upright = k % 2 == 0
        trans = db.DTrans.R0 if upright else db.DTrans.M0
        ring.insert(db.DCellInstArray(coupler.cell_index(), db.DTrans(trans, db.DVector(x, 0))))
        sign = 1 if upright else -1
        risers.append((x, sign * strap_y, k))
        risers.append((x, sign * bar_y, (k + 1) % 8))

    # phase tracks and risers
    left = min(x for x, _, _ in risers) - 0.4
    right = max(x for x, _, _ in risers) + 0.4
    for k, y in tracks.items():
        d.wire(ring, "Metal3", [(left, y), (right, y)])
        d.label(ring, "Metal3", f"N{k}", left + 0.3, y)
    for x, y, k in risers:
        d.wire(ring, "Metal2", [(x, y), (x, tracks[k])], width=0.3 if abs(y) >= CHANNEL_EDGE else WIRE)
        d.via(ring, 2, x, tracks[k], pads=(False, False))

    # Shield both edges of each group of four tracks with a VSS track at the same pitch, so that every
    # phase track has two neighbours at the same spacing.
    ends = (-HALF_WIDTH - 0.1, STAGE_PITCH + HALF_WIDTH + 0.1)
    for sign in (1, -1):
        for y in (TRACK_FIRST - TRACK_PITCH, TRACK_FIRST + 4 * TRACK_PITCH):
            d.wire(ring, "Metal3", [(ends[0], sign * y), (ends[1], sign * y)])
            for x in ends:
                d.stack(ring, 1, 3, x, sign * y)

    # NWell carried past the taps at the ends of both rows
    for sign in (1, -1):
        d.box(ring, "NWell", ends[0] - 0.4, sign * (CHANNEL_EDGE + NWELL_Y[0]), ends[1] + 0.4, sign * (CHANNEL_EDGE + NWELL_Y[1]))

    # VSS: both stage rails joined at the ends of the channel
    for x in ends:
        d.box(ring, "Metal1", x - 0.5, -CHANNEL_EDGE - 1.0, x + 0.5, CHANNEL_EDGE + 1.0)
    d.label(ring, "Metal1", "VSS", ends[0], 0.0)

    # VREG: both rails to a Metal4 line on the right
    vreg_x = ends[1] + 1.0
    for sign in (1, -1):
        y = sign * (CHANNEL_EDGE + sum(RAIL_VREG) / 2)
        d.box(ring, "Metal1", ends[1] - 0.5, y - 0.5, vreg_x + 0.5, y + 0.5)
        d.stack(ring, 1, 4, vreg_x, y)
    d.box(ring, "Metal4", vreg_x - 0.5, -(CHANNEL_EDGE + RAIL_VREG[1]), vreg_x + 0.5, CHANNEL_EDGE + RAIL_VREG[1])
    d.label(ring, "Metal4", "VREG", vreg_x, 0.0)

    # VCTRL: both control tracks to a Metal4 line on the left
    vctrl_x = ends[0] - 1.2
    for sign in (1, -1):
        y = sign * (CHANNEL_EDGE + VCTRL_Y)
        d.wire(ring, "Metal3", [(vctrl_x, y), (-HALF_WIDTH, y)])
        d.via(ring, 3, vctrl_x, y)
    d.box(ring, "Metal4", vctrl_x - 0.3, -(CHANNEL_EDGE + VCTRL_Y) - 0.2, vctrl_x + 0.3, CHANNEL_EDGE + VCTRL_Y + 0.2)
    d.label(ring, "Metal4", "VCTRL", vctrl_x, 0.0)
    return ring


def main():
    d = Drawing()
    ring = draw_ring(d)
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    d.layout.write(str(OUTPUT))
    box = ring.dbbox()
    print(f"wrote {OUTPUT}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
