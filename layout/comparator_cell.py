import os
import sys

import klayout.db as db

LIBRARY = "SG13_dev"

# LAYERS (GDS layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
NWELL = (31, 0)
PSD = (14, 0)
THICK_OXIDE = (44, 0)
PIN_PURPOSE = 2
METAL2_TEXT = (10, 25)

# ROUTING PITCH
TRACK = 0.48            # M2 and M3 pitch
TRACK_HALF = 0.12       # M2 and M3 half width
FIRST_TRACK = 0.45      # from an active edge to the first track
VIA_REACH = 0.15        # metal end beyond a via centre


class Device:
    """A kit MOS PCell placed with its active area's lower left corner at (x0, y0)."""

    def __init__(self, kind, width, length, x0, y0, fingers):
        self.kind = kind
        self.finger_width = width / fingers
        self.length = length
        self.x0 = x0
        self.y0 = y0
        self.fingers = fingers

    @property
    def bottom(self):
        return self.y0

    @property
    def top(self):
        return self.y0 + self.finger_width

    def stripe(self, index):
        return self.x0 + 0.15 + index * (self.length + 0.38)

    def gate(self, index=0):
        return self.x0 + 0.34 + self.length / 2 + index * (self.length + 0.38)


class Drawer:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {}

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(*spec)
        return self.layers[spec]

    def box(self, spec, x1, y1, x2, y2):
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(spec)).insert(box)

    def square(self, spec, x, y, half):
        self.box(spec, x - half, y - half, x + half, y + half)

    def pcell(self, name, params, x, y):
        variant = self.layout.create_cell(name, LIBRARY, params)
        if variant is None:
            raise RuntimeError(f"PCell {name} not found in library {LIBRARY}")
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(x, y)))

    def mos(self, kind, width, length, x0, y0, fingers=1):
        name = {"n": "nmosHV", "p": "pmosHV"}[kind]
        params = {"w": f"{width:g}u", "l": f"{length:g}u", "ng": str(fingers)}
        self.pcell(name, params, x0, y0)
        return Device(kind, width, length, x0, y0, fingers)

    # VIAS AND WIRES
    def via1(self, x, y):
        self.square(VIA1, x, y, 0.095)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.095)

    def m2(self, y, x1, x2):
        left, right = min(x1, x2) - VIA_REACH, max(x1, x2) + VIA_REACH
        if right - left < 0.6:  # M2 minimum area
            middle = (left + right) / 2
            left, right = middle - 0.3, middle + 0.3
        self.box(METAL2, left, y - TRACK_HALF, right, y + TRACK_HALF)

    def m3(self, x, *stops):
        low, high = min(stops), max(stops)
        self.box(METAL3, x - TRACK_HALF, low - VIA_REACH, x + TRACK_HALF, high + VIA_REACH)
        for y in stops:
            self.via2(x, y)

    def stack(self, x, y):
        """Metal1 up to Metal3 at one point."""
        self.via1(x, y)
        self.box(METAL2, x - 0.35, y - TRACK_HALF, x + 0.35, y + TRACK_HALF)
        self.via2(x, y)
        self.box(METAL3, x - TRACK_HALF, y - 0.35, x + TRACK_HALF, y + 0.35)

    def upper_stack(self, x, y):
        """Metal3 up to a Metal5 pad at one point."""
        self.square(VIA3, x, y, 0.095)
        self.square(METAL4, x, y, 0.31)
        self.square(VIA4, x, y, 0.095)
        self.square(METAL5, x, y, 0.31)

    def poly_contact(self, x, y):
        self.square(GATPOLY, x, y, 0.15)
        self.square(CONT, x, y, 0.08)
        self.box(METAL1, x - 0.115, y - 0.205, x + 0.115, y + 0.205)  # M1 minimum area
        self.via1(x, y)

    # DEVICE TERMINALS
    def gate(self, device, y, x=None, finger=0):
        """Poly extension from the gate to a contact and Via1 at height y."""
        centre = device.gate(finger)
        if x is None:
            x = centre
            half = device.length / 2
        else:
            half = min(device.length / 2, 0.3)
        edge = device.top if y > device.top else device.bottom
        far = y + 0.15 if y > device.top else y - 0.15
        self.box(GATPOLY, x - half, edge, x + half, far)
        self.poly_contact(x, y)

    def drain(self, device, index, y):
        """Metal1 from a source or drain stripe to Via1 at height y."""
        x = device.stripe(index)
        edge = device.top if y > device.top else device.bottom
        far = y + 0.145 if y > device.top else y - 0.145
        self.box(METAL1, x - 0.08, edge, x + 0.08, far)
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.via1(x, y)

    def join(self, device, index, y):
        """Metal1 from a stripe straight into a rail or another stripe at height y."""
        x = device.stripe(index)
        edge = device.top if y > device.top else device.bottom
        self.box(METAL1, x - 0.08, edge, x + 0.08, y)

    def dummy(self, width, length, x0, y0, strap):
        """NMOS with gate, source and drain tied below it to a Metal1 strap down to the rail."""
        device = self.mos("n", width, length, x0, y0)
        bar = y0 - 0.35
        centre = device.gate()
        self.box(GATPOLY, centre - length / 2, y0, centre + length / 2, bar - 0.15)
        self.square(CONT, centre, bar, 0.08)
        for index in (0, 1):
            self.join(device, index, bar)
        self.box(METAL1, min(strap, device.stripe(0)) - 0.08, bar - 0.13,
                 max(strap, device.stripe(1)) + 0.08, bar + 0.13)
        return device

    def port(self, name, metal, x, y):
        spec = {1: METAL1, 2: METAL2, 3: METAL3}[metal]
        pin = (spec[0], PIN_PURPOSE)
        self.square(pin, x, y, 0.1)
        self.cell.shapes(self.layer(pin)).insert(db.DText(name, db.DTrans(x, y)))

    def label(self, name, x, y):
        """Text alone on Metal2, which names an inner net without making it a port."""
        self.cell.shapes(self.layer(METAL2_TEXT)).insert(db.DText(name, db.DTrans(x, y)))


def draw_comparator(layout):
    layout.dbu = 0.001
    cell = layout.create_cell("comparator")
    draw = Drawer(layout, cell)

    # FLOORPLAN
    # Three sections side by side: bias and preamplifier around x1, StrongARM latch around
    # x2, SR latch and buffer as columns g1..g6. NMOS sit below a routing channel, PMOS above.
    x1, x2 = 0.0, 11.0
    g1, g2, g3, g4, g5 = 17.0, 18.75, 20.5, 22.25, 24.0
    g6 = g5 + 2.0
    left, right = -5.6, g6 + 2.3

    ptap_bottom = 0.0
    ptap_local = 14.3           # SR latch substrate tie
    ntap_bottom = 25.3
    c0, c1, c2, c3 = 18.65, 18.65 + TRACK, 18.65 + 2 * TRACK, 18.65 + 3 * TRACK
    p2, p1, p0 = c3 + TRACK, c3 + 2 * TRACK, c3 + 3 * TRACK
    # set_n and reset_n share the middle two tracks, between q below and q_n above
    q_track, set_track, reset_track, q_n_track = c0, c1, c2, c3
    clock_track = p1
    pmos_bottom = 22.0
    pk0, pk1 = 24.45, 24.45 + TRACK

    # TIES AND WELLS
    draw.pcell("ptap1", {"w": f"{right - left:g}u", "l": "1u"}, left, ptap_bottom)
    draw.pcell("ptap1", {"w": f"{right - (g1 - 0.8):g}u", "l": "1u"}, g1 - 0.8, ptap_local)
    draw.pcell("ntap1", {"w": f"{g6 + 1.3 - (left + 0.1):g}u", "l": "1u"}, left + 0.1, ntap_bottom)
    rail_bottom = ptap_bottom + 0.5
    rail_local = ptap_local + 0.5
    rail_top = ntap_bottom + 0.5
    draw.box(NWELL, left - 0.55, pmos_bottom - 0.62, g6 + 1.95, ntap_bottom + 1.65)
    draw.box(THICK_OXIDE, left - 0.8, ptap_bottom - 0.4, right + 0.4, ntap_bottom + 1.9)

    # One pSD over the whole PMOS row, since the gaps between the kit's own pSD are too narrow
    draw.box(PSD, x1 - 5.26, pmos_bottom - 0.4, g6 + 1.11, pmos_bottom + 2.4)

    # BIAS MIRROR
    # Outer stripes go straight down into the substrate tie.
    r1 = 2.4
    tail_a = draw.mos("n", 2, 2, x1 - 4.82, r1)
    bias = draw.mos("n", 2, 2, x1 - 1.34, r1)
    tail_b = draw.mos("n", 2, 2, x1 + 2.14, r1)
    for device, index in ((tail_a, 0), (bias, 0), (tail_b, 1)):
        draw.join(device, index, rail_bottom)
    r1_tail, r1_bias, r1_gate = 1.93, 1.45, r1 + 2 + FIRST_TRACK
    draw.drain(tail_a, 1, r1_tail)
    draw.drain(tail_b, 0, r1_tail)
    draw.m2(r1_tail, tail_a.stripe(1), tail_b.stripe(0))
    draw.drain(bias, 1, r1_bias)
    draw.m2(r1_bias, bias.stripe(1), x1 + 1.7)
    for device in (tail_a, bias, tail_b):
        draw.gate(device, r1_gate)
    draw.m2(r1_gate, tail_a.gate(), tail_b.gate())
    draw.m3(x1 + 1.7, r1_bias, r1_gate)

    # PREAMPLIFIER PAIR
    # Cross quad: row a holds p then m, row b m then p, with the gates of both rows in one
    # channel. Tail stripes face the centre.
    r2, r3 = 6.4, 12.75
    pair_p_a = draw.mos("n", 4, 1, x1 - 2.08, r2)
    pair_m_a = draw.mos("n", 4, 1, x1 + 0.4, r2)
    pair_m_b = draw.mos("n", 4, 1, x1 - 2.08, r3)
    pair_p_b = draw.mos("n", 4, 1, x1 + 0.4, r3)

    # Dummies close both rows. Their straps run down to the substrate tie outside the bias row.
    for row in (r2, r3):
        draw.dummy(4, 1, x1 - 4.56, row, x1 - 5.2)
        draw.dummy(4, 1, x1 + 2.88, row, x1 + 5.2)
    draw.box(METAL1, x1 - 5.28, rail_bottom, x1 - 5.12, r3 - 0.35)
    draw.box(METAL1, x1 + 5.12, rail_bottom, x1 + 5.28, r3 - 0.35)

    r2_tail, r2_amp = r2 - FIRST_TRACK, r2 - FIRST_TRACK - TRACK
    draw.drain(pair_p_a, 1, r2_tail)
    draw.drain(pair_m_a, 0, r2_tail)
    draw.m2(r2_tail, x1 - 1.6, pair_m_a.stripe(0))
    draw.drain(pair_p_a, 0, r2_amp)
    draw.m2(r2_amp, x1 - 2.6, pair_p_a.stripe(0))
    draw.drain(pair_m_a, 1, r2_amp)
    draw.m2(r2_amp, pair_m_a.stripe(1), x1 + 2.6)

    r3_top = r3 + 4
    r3_tail, r3_amp_m, r3_amp_p = (r3_top + FIRST_TRACK + k * TRACK for k in range(3))
    draw.drain(pair_m_b, 1, r3_tail)
    draw.drain(pair_p_b, 0, r3_tail)
    draw.m2(r3_tail, x1 - 1.6, pair_p_b.stripe(0))
    draw.drain(pair_m_b, 0, r3_amp_m)
    draw.m2(r3_amp_m, pair_m_b.stripe(0), x1 + 2.6)
    draw.drain(pair_p_b, 1, r3_amp_p)
    draw.m2(r3_amp_p, x1 - 2.6, pair_p_b.stripe(1))

    draw.m3(x1 - 1.6, r1_tail, r2_tail, r3_tail)

    def quad_channel(x, bottom_row, top_row, a_net_jump, b_net_jump, a_reach, b_reach):
        """Gates of a cross quad: net A on the lower row's left and the upper row's right."""
        low_left, low_right = bottom_row
        high_left, high_right = top_row
        t1 = low_left.top + FIRST_TRACK
        track_a, track_b, t2 = t1 + TRACK, t1 + 2 * TRACK, t1 + 3 * TRACK
        a, b = a_net_jump, b_net_jump
        draw.gate(low_left, t1)
        draw.gate(low_right, t1)
        draw.gate(high_left, t2)
        draw.gate(high_right, t2)
        draw.m2(t1, min(low_left.gate(), x - 1.1), x - a)
        draw.m2(t1, x + b, low_right.gate())
        draw.m2(t2, high_left.gate(), x - b)
        draw.m2(t2, x + a, max(high_right.gate(), x + 1.1))
        draw.m2(track_a, min(x - a, a_reach), x + a)
        draw.m2(track_b, x - b, max(x + b, b_reach))
        draw.m3(x - a, t1, track_a)
        draw.m3(x + a, track_a, t2)
        draw.m3(x + b, t1, track_b)
        draw.m3(x - b, track_b, t2)
        return track_a, track_b

    inp_track, inm_track = quad_channel(x1, (pair_p_a, pair_m_a), (pair_m_b, pair_p_b),
                                        0.8, 0.3, x1 - 0.8, x1 + 0.3)

    # STRONGARM CLOCK
    # The clock and latch_tail risers come in mirrored pairs about the latch's axis, at least
    # 1.2 um from the mid_reset and mid_set risers that run beside them.
    clock_risers, tail_risers = (x2 - 4.2, x2 + 4.2), (x2 - 3.7, x2 + 3.7)
    # Two fingers of 2 um keep the clock track well below the mid_set and mid_reset tracks.
    s1 = 1.9
    clock = draw.mos("n", 4, 0.45, x2 - 0.98, s1, fingers=2)
    draw.join(clock, 0, rail_bottom)
    draw.join(clock, 2, rail_bottom)
    s1_tail, s1_gate = s1 - FIRST_TRACK, clock.top + FIRST_TRACK
    draw.drain(clock, 1, s1_tail)
    draw.m2(s1_tail, *tail_risers)
    draw.gate(clock, s1_gate, finger=0)
    draw.gate(clock, s1_gate, finger=1)
    draw.m2(s1_gate, *clock_risers)

    # STRONGARM INPUT PAIR
    s2, s3 = 8.4, 12.75
    input_s_a = draw.mos("n", 2, 0.5, x2 - 1.48, s2)
    input_r_a = draw.mos("n", 2, 0.5, x2 + 0.3, s2)
    input_r_b = draw.mos("n", 2, 0.5, x2 - 1.48, s3)
    input_s_b = draw.mos("n", 2, 0.5, x2 + 0.3, s3)

    # dummies, strapped to the rail
    for row in (s2, s3):
        draw.dummy(2, 0.5, x2 - 3.26, row, x2 - 3.55)
        draw.dummy(2, 0.5, x2 + 2.08, row, x2 + 3.55)
    draw.box(METAL1, x2 - 3.63, rail_bottom, x2 - 3.47, s3 - 0.35)
    draw.box(METAL1, x2 + 3.47, rail_bottom, x2 + 3.63, s3 - 0.35)

    # latch_tail runs between mid_set and mid_reset over the full length of both
    s2_mid_set, s2_tail, s2_mid_reset = (s2 - FIRST_TRACK - k * TRACK for k in range(3))
    draw.drain(input_s_a, 1, s2_tail)
    draw.drain(input_r_a, 0, s2_tail)
    draw.m2(s2_tail, *tail_risers)
    draw.drain(input_s_a, 0, s2_mid_set)
    draw.m2(s2_mid_set, input_s_a.stripe(0), x2 + 2.5)
    draw.drain(input_r_a, 1, s2_mid_reset)
    draw.m2(s2_mid_reset, x2 - 2.5, input_r_a.stripe(1))

    amp_inm_low, amp_inp_low = quad_channel(x2, (input_s_a, input_r_a), (input_r_b, input_s_b),
                                            0.75, 0.25, x2 - 0.75, x2 + 0.25)

    # STRONGARM CROSS-COUPLED NMOS
    # Their sources share stripes with the upper input row, joined by plain Metal1.
    s4 = 16.15
    cross_nr = draw.mos("n", 2, 0.45, x2 - 1.48, s4)
    cross_ns = draw.mos("n", 2, 0.45, x2 + 0.35, s4)
    draw.box(METAL1, input_r_b.stripe(0) - 0.08, input_r_b.top, input_r_b.stripe(0) + 0.08, s4)
    draw.box(METAL1, input_s_b.stripe(1) - 0.08, input_s_b.top, input_s_b.stripe(1) + 0.08, s4)

    s3_tail, s3_mid = s3 + 2 + FIRST_TRACK, s3 + 2 + FIRST_TRACK + TRACK
    draw.drain(input_r_b, 1, s3_tail)
    draw.drain(input_s_b, 0, s3_tail)
    draw.m2(s3_tail, *tail_risers)
    for riser in tail_risers:
        draw.m3(riser, s1_tail, s2_tail, s3_tail)

    for x in (input_r_b.stripe(0), input_s_b.stripe(1)):
        draw.box(METAL1, x - 0.105, s3_mid - 0.145, x + 0.105, s3_mid + 0.145)
        draw.via1(x, s3_mid)
    draw.m2(s3_mid, x2 - 2.5, input_r_b.stripe(0))
    draw.m2(s3_mid, input_s_b.stripe(1), x2 + 2.5)

    draw.drain(cross_ns, 0, set_track)
    draw.gate(cross_nr, set_track)
    draw.drain(cross_nr, 1, reset_track)
    draw.gate(cross_ns, reset_track)

    # STRONGARM PMOS
    pmos_x = [x2 - 4.74 + k * 1.68 for k in range(6)]
    precharge_mr = draw.mos("p", 1, 0.4, pmos_x[0], pmos_bottom)
    precharge_r = draw.mos("p", 1, 0.4, pmos_x[1], pmos_bottom)
    cross_pr = draw.mos("p", 2, 0.4, pmos_x[2], pmos_bottom)
    cross_ps = draw.mos("p", 2, 0.4, pmos_x[3], pmos_bottom)
    precharge_s = draw.mos("p", 1, 0.4, pmos_x[4], pmos_bottom)
    precharge_ms = draw.mos("p", 1, 0.4, pmos_x[5], pmos_bottom)
    for device, index in ((precharge_mr, 0), (precharge_r, 0), (cross_pr, 1),
                          (cross_ps, 0), (precharge_s, 1), (precharge_ms, 1)):
        draw.join(device, index, rail_top)

    draw.drain(precharge_r, 1, pk0)
    draw.drain(cross_pr, 0, pk0)
    draw.m2(pk0, precharge_r.stripe(1), cross_pr.stripe(0))
    draw.drain(cross_ps, 1, pk0)
    draw.drain(precharge_s, 0, pk0)
    draw.m2(pk0, cross_ps.stripe(1), precharge_s.stripe(0))
    draw.drain(precharge_mr, 1, pk1)
    draw.m2(pk1, precharge_mr.stripe(1), x2 - 2.5)
    draw.drain(precharge_ms, 0, pk1)
    draw.m2(pk1, x2 + 2.5, precharge_ms.stripe(0))

    # The set_n gate runs on past its contact, so that it crosses the clock track as the
    # reset_n gate does.
    draw.gate(cross_pr, p0)
    draw.box(GATPOLY, cross_pr.gate() - 0.2, p0, cross_pr.gate() + 0.2, p2 - 0.15)
    draw.m2(p0, cross_pr.gate(), x2 + 1.4)
    draw.gate(cross_ps, p2)
    draw.m2(p2, x2 - 1.4, cross_ps.gate())
    for device in (precharge_mr, precharge_r, precharge_s, precharge_ms):
        draw.gate(device, clock_track)
    draw.m2(clock_track, precharge_mr.gate(), precharge_ms.gate())

    for riser in clock_risers:
        draw.m3(riser, s1_gate, clock_track)
    draw.m3(x2 - 2.5, s2_mid_reset, s3_mid, pk1)
    draw.m3(x2 + 2.5, s2_mid_set, s3_mid, pk1)
    draw.m3(x2 + 1.4, set_track, p0, pk0)
    draw.m3(x2 - 1.4, reset_track, p2, pk0)

    # PREAMPLIFIER LOADS
    load_p = draw.mos("p", 1, 4, x1 - 5.08, pmos_bottom)
    load_m = draw.mos("p", 1, 4, x1 + 0.4, pmos_bottom)
    draw.join(load_p, 1, rail_top)
    draw.join(load_m, 0, rail_top)
    draw.drain(load_p, 0, pk0)
    draw.m2(pk0, load_p.stripe(0), x1 - 2.6)
    draw.drain(load_m, 1, pk0)
    draw.m2(pk0, x1 + 2.6, load_m.stripe(1))
    draw.gate(load_p, p0, x=x1 - 3.3)
    draw.m2(p0, x1 - 3.3, x1 - 2.6)
    draw.gate(load_m, p0, x=x1 + 3.3)
    draw.m2(p0, x1 + 2.6, x1 + 3.3)

    # PREAMPLIFIER OUTPUTS
    # Both outputs run to the latch's gate channel on two neighbouring tracks, away from set_n
    # and reset_n, and amp_inp jogs over amp_inm's riser to reach its track. Both tracks run on
    # past the mid_set riser, so that each crosses both mid risers.
    amp_inp_jog, amp_end = x1 + 3.7, x2 + 2.8
    draw.m2(r3_amp_p, pair_p_b.stripe(1), amp_inp_jog)
    draw.m2(amp_inm_low, x1 + 2.6, amp_end)
    draw.m2(amp_inp_low, amp_inp_jog, amp_end)
    draw.m3(x1 - 2.6, r2_amp, r3_amp_p, p0, pk0)
    draw.m3(x1 + 2.6, r2_amp, amp_inm_low, r3_amp_m, p0, pk0)
    draw.m3(amp_inp_jog, amp_inp_low, r3_amp_p)

    # HOLD CAPACITORS
    # The two MIMs are mirrored about the pair's axis, over the bias and pair rows. Their Metal5
    # plates merge into one avss sheet, which also shields the output risers below it.
    # They stand 1.2 um apart rather than MIM.b's 0.6 um, because the PCell's TopMetal1 sits
    # 0.22 um inside each MIM and TM1.b asks 1.64 um between the two.
    hold_size, hold_space = 8.0, 1.2
    hold_bottom = ptap_bottom + 0.2             # sheet flush with the thick-oxide edge
    hold_top = hold_bottom + hold_size
    hold_pad = hold_top + 0.6 + 0.71            # Metal5 pad 0.4 um clear of the sheet
    for side, riser in ((-1, x1 - 2.6), (1, x1 + 2.6)):
        origin = x1 + side * hold_space / 2 - (hold_size if side < 0 else 0)
        draw.pcell("cmim", {"w": f"{hold_size:g}u", "l": f"{hold_size:g}u"}, origin, hold_bottom)

        # top plate out to the riser
        draw.box(TOPMETAL1, riser - 0.82, hold_top - 1.0, riser + 0.82, hold_pad + 0.63)
        draw.square(TOPVIA1, riser, hold_pad, 0.21)
        draw.upper_stack(riser, hold_pad)

        # bottom plate down to the rail
        draw.stack(x1 + side * 4.0, rail_bottom)
        draw.upper_stack(x1 + side * 4.0, rail_bottom)

    # SR LATCH AND BUFFER
    # Each column is an NMOS below the channel and a PMOS above it on one poly line.
    nmos_top = s4 + 2
    columns = [
        # gate x, NMOS width, PMOS width, PMOS fingers
        (g1, 0.6, 0.5, 1),      # xset_n, xset_p
        (g2, 0.6, 0.5, 1),      # xset_nq, xset_pq
        (g3, 0.6, 0.5, 1),      # xreset_nq, xreset_pq
        (g4, 0.6, 0.5, 1),      # xreset_n, xreset_p
        (g5, 0.5, 1.5, 1),      # xpredrive_n, xpredrive_p
        (g6, 1.0, 4.0, 2),      # xdrive_n, xdrive_p
    ]
    nmos, pmos = [], []
    for x, width_n, width_p, fingers in columns:
        nmos.append(draw.mos("n", width_n, 0.45, x - 0.565, nmos_top - width_n))
        if fingers == 1:
            pmos.append(draw.mos("p", width_p, 0.4, x - 0.54, pmos_bottom))
        else:
            pmos.append(draw.mos("p", width_p, 0.4, x - 0.93, pmos_bottom, fingers))
        draw.box(GATPOLY, x - 0.2, nmos_top + 0.1, x + 0.2, pmos_bottom - 0.1 - 0.3 * (fingers - 1))
    drive_p = pmos[5]
    draw.box(GATPOLY, drive_p.gate(0) - 0.2, pmos_bottom - 0.48, drive_p.gate(1) + 0.2, pmos_bottom - 0.18)

    set_n, set_nq, reset_nq, reset_n, predrive_n, drive_n = nmos
    set_p, set_pq, reset_pq, reset_p, predrive_p, _ = pmos
    for device, index in ((set_n, 0), (reset_n, 1), (predrive_n, 0), (drive_n, 0)):
        draw.join(device, index, rail_local)
    for device, index in ((set_p, 0), (set_pq, 1), (reset_pq, 0), (reset_p, 1),
                          (predrive_p, 0), (drive_p, 0), (drive_p, 2)):
        draw.join(device, index, rail_top)

    n0, n1 = (min(d.bottom for d in nmos) - FIRST_TRACK - k * TRACK for k in range(2))
    draw.drain(set_n, 1, n0)
    draw.drain(set_nq, 0, n0)
    draw.m2(n0, set_n.stripe(1), set_nq.stripe(0))
    draw.drain(reset_nq, 1, n0)
    draw.drain(reset_n, 0, n0)
    draw.m2(n0, reset_nq.stripe(1), reset_n.stripe(0))

    # q and q_n rise mirrored about the latch's axis, each between its own pair of PMOS drains
    q_x, q_n_x, d_n_x, d_x = g1 + 0.875, g3 + 0.875, g5 + 0.875, g6 + 1.3
    draw.drain(set_nq, 1, n1)
    draw.m2(n1, set_nq.stripe(1), q_x)
    draw.drain(predrive_n, 1, n1)
    draw.m2(n1, predrive_n.stripe(1), d_n_x)
    draw.drain(drive_n, 1, n1)
    draw.m2(n1, drive_n.stripe(1), d_x)
    draw.drain(reset_nq, 0, n1)
    draw.m2(n1, reset_nq.stripe(0), q_n_x)

    draw.drain(set_p, 1, pk0)
    draw.drain(set_pq, 0, pk0)
    draw.m2(pk0, set_p.stripe(1), set_pq.stripe(0))
    draw.drain(reset_pq, 1, pk0)
    draw.drain(reset_p, 0, pk0)
    draw.m2(pk0, reset_pq.stripe(1), reset_p.stripe(0))
    draw.drain(predrive_p, 1, pk0)
    draw.m2(pk0, predrive_p.stripe(1), d_n_x)
    draw.drain(drive_p, 1, pk0)
    draw.m2(pk0, drive_p.stripe(1), d_x)

    # set_n and reset_n run the same span, so each crosses both mid risers and every SR latch gate
    latch_start = x2 - 2.8
    draw.poly_contact(g1, set_track)
    draw.m2(set_track, latch_start, g4)
    draw.poly_contact(g4, reset_track)
    draw.m2(reset_track, latch_start, g4)
    draw.poly_contact(g3, q_track)
    draw.m2(q_track, q_x, g3)
    draw.poly_contact(g2, q_n_track)
    draw.m2(q_n_track, g2, q_n_x)

    # q reaches the predriver away from set_n and reset_n
    draw.poly_contact(g5, p1)
    draw.m2(p1, q_x, g5)
    draw.poly_contact(g6, c1)
    draw.m2(c1, d_n_x, g6)

    draw.m3(q_x, n1, q_track, p1, pk0)
    draw.m3(q_n_x, n1, q_n_track, pk0)
    draw.m3(d_n_x, n1, c1, pk0)
    draw.m3(d_x, n1, pk0)

    # SUBSTRATE TIES JOINED
    avss_x = g6 + 1.9
    draw.stack(avss_x, rail_bottom)
    draw.stack(avss_x, rail_local)
    draw.box(METAL3, avss_x - TRACK_HALF, rail_bottom, avss_x + TRACK_HALF, rail_local)

    # PORTS
    draw.port("inp", 2, x1 - 0.5, inp_track)
    draw.port("inm", 2, x1, inm_track)
    draw.port("clk", 2, x2 - 2.0, s1_gate)
    draw.port("ibias", 2, x1 - 2.5, r1_gate)
    draw.port("d", 2, g6 + 0.9, pk0)
    draw.port("avdd", 1, x1, rail_top)
    draw.port("avss", 1, x1, rail_bottom)

    # PROBED INNER NETS
    draw.label("amp_inp", x1 - 2.6, r3_amp_p)
    draw.label("amp_inm", x1 + 2.6, r3_amp_m)
    return cell


def load_kit_library():
    """Registers SG13_dev when run outside KLayout, where no autorun macro has done it."""
    if db.Library.library_by_name(LIBRARY, "sg13g2") is not None:
        return
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    sys.path.append(kit)
    sys.path.append(os.path.join(kit, "pycell4klayout-api", "source", "python"))
    import sg13g2_pycell_lib  # noqa: F401
