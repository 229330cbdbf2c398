import os
import sys

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))

import pya  # noqa: E402,F401
import sg13g2_pycell_lib  # noqa: E402,F401
import klayout.db as db  # noqa: E402


# pump: switches and dummy-node decap
DECAP_SIDE_UM = 51.6

PUMP_DEVICES = {
    # name: (type, drain, gate, source, bulk, w, l, ng)
    "xsp_out": ("p", "SRC_P", "GP_OUT", "OUT", "VDD", 16, 0.13, 2),
    "xsp_dum": ("p", "SRC_P", "GP_DUM", "DUM", "VDD", 16, 0.13, 2),
    "xsn_out": ("n", "SRC_N", "GN_OUT", "OUT", "VSS", 10, 0.13, 2),
    "xsn_dum": ("n", "SRC_N", "GN_DUM", "DUM", "VSS", 10, 0.13, 2),
}
PUMP_ROWS = [
    ("p", "VDD", [("xsp_out", 2), ("xsp_dum", 2)]),
    ("n", "VSS", [("xsn_out", 2), ("xsn_dum", 2)]),
]
PUMP_BLOCKS = [
    # name: kind, (plus, minus), w, l
    ("xc_dum", "cmim", ("DUM", "VSS"), DECAP_SIDE_UM, DECAP_SIDE_UM),
]
PUMP_PORTS = "GP_OUT GP_DUM GN_OUT GN_DUM SRC_P SRC_N OUT DUM VDD VSS".split()


# buffer: folded cascode with class-AB output
BUF_DEVICES = {
    # enable
    "xinv_p": ("p", "en_n", "EN", "VDD", "VDD", 1, 0.13, 1),
    "xinv_n": ("n", "en_n", "EN", "VSS", "VSS", 0.5, 0.13, 1),
    "xoff_ibuf": ("p", "IBUF", "EN", "VDD", "VDD", 1, 0.13, 1),
    "xoff_bias": ("n", "bias_n", "en_n", "VSS", "VSS", 1, 0.13, 1),
    "xoff_ab": ("n", "ab_n", "en_n", "VSS", "VSS", 1, 0.13, 1),
    "xoff_gp": ("p", "gate_p", "EN", "VDD", "VDD", 1, 0.13, 1),
    "xoff_gn": ("n", "gate_n", "en_n", "VSS", "VSS", 1, 0.13, 1),

    # bias
    "xbias_p": ("p", "IBUF", "IBUF", "VDD", "VDD", 7.5, 2, 2),
    "xbias_leg": ("p", "bias_n", "IBUF", "VDD", "VDD", 3.75, 2, 1),
    "xbias_n": ("n", "bias_n", "bias_n", "VSS", "VSS", 2.5, 2, 1),
    "xfoldb_leg": ("p", "bias_fold", "IBUF", "VDD", "VDD", 1.88, 2, 1),
    "xfoldb": ("n", "bias_fold", "bias_fold", "VSS", "VSS", 5, 10, 1),
    "xoff_fold": ("n", "bias_fold", "en_n", "VSS", "VSS", 1, 0.13, 1),
    "xoff_gp1": ("p", "gate_p1", "EN", "VDD", "VDD", 1, 0.13, 1),
    "xcascn_leg": ("p", "casc_n", "IBUF", "VDD", "VDD", 3.75, 2, 1),
    "xcascn": ("n", "casc_n", "casc_n", "VSS", "VSS", 1.5, 4, 1),
    "xcascp_leg": ("n", "casc_p", "bias_n", "VSS", "VSS", 2.5, 2, 1),
    "xcascp": ("p", "casc_p", "casc_p", "VDD", "VDD", 1.5, 2, 1),

    # start-up aid
    "xstart_leg": ("p", "start", "IBUF", "VDD", "VDD", 0.94, 2, 1),
    "xstart_sense": ("n", "start", "bias_fold", "VSS", "VSS", 5, 10, 1),
    "xstart_off": ("n", "start", "en_n", "VSS", "VSS", 1, 0.13, 1),
    "xstart_fold": ("n", "VDD", "start", "bias_fold", "VSS", 1, 0.5, 1),

    # class-AB bias
    "xabn_leg": ("p", "ab_n", "IBUF", "VDD", "VDD", 3.75, 2, 1),
    "xabn_float": ("n", "ab_n", "ab_n", "rep_n", "VSS", 5, 0.5, 1),
    "xabn_out": ("n", "rep_n", "rep_n", "VSS", "VSS", 3, 0.5, 1),
    "xabp_out": ("p", "rep_p", "rep_p", "VDD", "VDD", 15, 0.5, 2),
    "xabp_float": ("p", "ab_p", "ab_p", "rep_p", "VDD", 10, 0.5, 1),
    "xabp_leg": ("n", "ab_p", "bias_n", "VSS", "VSS", 1.25, 2, 1),

    # input pairs and tails
    "xtail_n": ("n", "tail_n", "bias_n", "VSS", "VSS", 12.5, 2, 2),
    "xin_n1": ("n", "fold_p1", "INN", "tail_n", "VSS", 240, 2, 24),
    "xin_n2": ("n", "fold_p2", "INP", "tail_n", "VSS", 240, 2, 24),
    "xtail_p": ("p", "tail_p", "IBUF", "VDD", "VDD", 18.75, 2, 3),
    "xin_p1": ("p", "fold_n1", "INN", "tail_p", "tail_p", 120, 1, 12),
    "xin_p2": ("p", "fold_n2", "INP", "tail_p", "tail_p", 120, 1, 12),

    # summing circuit
    "xfold_p1": ("p", "fold_p1", "gate_p1", "VDD", "VDD", 14, 1.5, 4),
    "xfold_p2": ("p", "fold_p2", "gate_p1", "VDD", "VDD", 14, 1.5, 4),
    "xcasc_p1": ("p", "gate_p1", "casc_p", "fold_p1", "VDD", 80, 0.5, 8),
    "xcasc_p2": ("p", "gate_p", "casc_p", "fold_p2", "VDD", 80, 0.5, 8),
    "xfloat_n1": ("n", "gate_p1", "ab_n", "gate_n1", "VSS", 10, 0.5, 1),
    "xfloat_p1": ("p", "gate_n1", "ab_p", "gate_p1", "VDD", 20, 0.5, 2),
    "xfloat_n": ("n", "gate_p", "ab_n", "gate_n", "VSS", 10, 0.5, 1),
    "xfloat_p": ("p", "gate_n", "ab_p", "gate_p", "VDD", 20, 0.5, 2),
    "xcasc_n1": ("n", "gate_n1", "casc_n", "fold_n1", "VSS", 40, 0.5, 4),
    "xcasc_n2": ("n", "gate_n", "casc_n", "fold_n2", "VSS", 40, 0.5, 4),
    "xfold_n1": ("n", "fold_n1", "bias_fold", "VSS", "VSS", 50, 10, 5),
    "xfold_n2": ("n", "fold_n2", "bias_fold", "VSS", "VSS", 50, 10, 5),

    # class-AB output
    "xout_p": ("p", "OUT", "gate_p", "VDD", "VDD", 67.5, 0.5, 15),
    "xout_n": ("n", "OUT", "gate_n", "VSS", "VSS", 13.5, 0.5, 3),

    # dummies at the ends of the matched rows
    "dummy_in_n": ("n", "VSS", "VSS", "VSS", "VSS", 40, 2, 4),
    "dummy_in_p": ("p", "tail_p", "tail_p", "tail_p", "tail_p", 20, 1, 2),
    "dummy_fold_n": ("n", "VSS", "VSS", "VSS", "VSS", 40, 10, 4),
}
BUF_ROWS = [
    ("n", "VSS", [("dummy_fold_n", 1), ("xfold_n1", 1), ("xfold_n2", 1), ("xfold_n1", 1), ("xfold_n2", 1),
                  ("xfold_n1", 1), ("dummy_fold_n", 1)]),
    ("n", "VSS", [("dummy_fold_n", 1), ("xfold_n2", 1), ("xfold_n1", 1), ("xfold_n2", 1), ("xfold_n1", 1),
                  ("xfold_n2", 1), ("dummy_fold_n", 1)]),
    ("n", "VSS", [("xtail_n", 2), ("xcasc_n1", 4), ("xcasc_n2", 4), ("xfloat_n1", 1), ("xfloat_n", 1),
                  ("xout_n", 3), ("xabn_float", 1), ("xabn_out", 1)]),
    ("p", "tail_p", [("dummy_in_p", 1), ("xin_p1", 3), ("xin_p2", 3), ("xin_p2", 3), ("xin_p1", 3),
                     ("xin_p2", 3), ("xin_p1", 3), ("xin_p1", 3), ("xin_p2", 3), ("dummy_in_p", 1)]),
    ("n", "VSS", [("dummy_in_n", 1), ("xin_n1", 6), ("xin_n2", 6), ("xin_n2", 6), ("xin_n1", 6), ("dummy_in_n", 1)]),
    ("n", "VSS", [("dummy_in_n", 1), ("xin_n2", 6), ("xin_n1", 6), ("xin_n1", 6), ("xin_n2", 6), ("dummy_in_n", 1)]),
    ("p", "VDD", [("xfold_p1", 4), ("xfold_p2", 4), ("xcasc_p1", 8), ("xcasc_p2", 8), ("xfloat_p1", 2),
                  ("xfloat_p", 2)]),
    ("p", "VDD", [("xout_p", 15)]),
    ("p", "VDD", [("xtail_p", 3), ("xbias_p", 2), ("xbias_leg", 1), ("xfoldb_leg", 1), ("xcascn_leg", 1),
                  ("xcascp", 1), ("xstart_leg", 1), ("xabn_leg", 1), ("xabp_out", 2), ("xabp_float", 1),
                  ("xinv_p", 1), ("xoff_ibuf", 1), ("xoff_gp", 1), ("xoff_gp1", 1)]),
    ("n", "VSS", [("xfoldb", 1), ("xstart_sense", 1), ("xbias_n", 1), ("xcascn", 1), ("xcascp_leg", 1),
                  ("xabp_leg", 1), ("xstart_fold", 1), ("xinv_n", 1), ("xoff_bias", 1), ("xoff_ab", 1),
                  ("xoff_gn", 1), ("xoff_fold", 1), ("xstart_off", 1)]),
]
BUF_BLOCKS = [
    ("xcomp_p", "cmim", ("OUT", "comp_p"), 52, 52),
    ("xzero_p", "rppd", ("comp_p", "gate_p"), 1, 19),
    ("xcomp_n", "cmim", ("OUT", "comp_n"), 52, 52),
    ("xzero_n", "rppd", ("comp_n", "gate_n"), 1, 19),
]
BUF_PORTS = "INP INN OUT IBUF EN VDD VSS".split()


# mirror bank: common-centroid arrays of the legs
MIRROR_DEVICES = {
    # nmos array on IREF, every finger 6.8u by 3u
    "xref": ("n", "nref", "IREF", "VSS", "VSS", 13.6, 3, 2),
    "xibuf_src": ("n", "nibuf", "IREF", "VSS", "VSS", 13.6, 3, 2),
    "xvbpc_sink": ("n", "vbpc", "IREF", "VSS", "VSS", 6.8, 3, 1),
    "xfeed_low1": ("n", "nfeedm", "IREF", "VSS", "VSS", 34, 3, 5),
    "xfeed_low2": ("n", "nfeedm", "IREF", "VSS", "VSS", 34, 3, 5),
    "xfeed_high1": ("n", "nfeed", "IREF", "nfeedm", "VSS", 34, 3, 5),
    "xfeed_high2": ("n", "nfeed", "IREF", "nfeedm", "VSS", 34, 3, 5),
    "xdn_src0": ("n", "ndn0", "IREF", "VSS", "VSS", 34, 3, 5),
    "xdn_src1": ("n", "ndn1", "IREF", "VSS", "VSS", 34, 3, 5),
    "xdn_src2": ("n", "ndn2", "IREF", "VSS", "VSS", 34, 3, 5),
    "xdn_src3": ("n", "ndn3", "IREF", "VSS", "VSS", 34, 3, 5),
    "dummy_leg_n": ("n", "VSS", "VSS", "VSS", "VSS", 40.8, 3, 6),

    # pmos array on pbias, every finger 18u by 1.5u
    "xpd_high1": ("p", "ppdm", "pbias", "VDD", "VDD", 72, 1.5, 4),
    "xpd_high2": ("p", "ppdm", "pbias", "VDD", "VDD", 72, 1.5, 4),
    "xpd_low1": ("p", "ppd", "pbias", "ppdm", "VDD", 72, 1.5, 4),
    "xpd_low2": ("p", "ppd", "pbias", "ppdm", "VDD", 72, 1.5, 4),
    "xup_src0": ("p", "pup0", "pbias", "VDD", "VDD", 72, 1.5, 4),
    "xup_src1": ("p", "pup1", "pbias", "VDD", "VDD", 72, 1.5, 4),
    "xup_src2": ("p", "pup2", "pbias", "VDD", "VDD", 72, 1.5, 4),
    "xup_src3": ("p", "pup3", "pbias", "VDD", "VDD", 72, 1.5, 4),
    "dummy_leg_p": ("p", "VDD", "VDD", "VDD", "VDD", 72, 1.5, 4),
}

# point-symmetric arrangement: A to D are the nmos legs (five fingers), L and H the feeder halves,
# R the reference, I the buffer sink and S the cascode-bias sink
NMOS_ARRAY = ["LAHBLCHCDHLAHBL",
              "RILHCDASBDCHLIR",
              "LBHALHDDHCLBHAL"]
PMOS_ARRAY = ["EAFBECFDDFCEBFAE",
              "EAFBECFDDFCEBFAE"]
NMOS_UNITS = {"A": "xdn_src0", "B": "xdn_src1", "C": "xdn_src2", "D": "xdn_src3", "L": "xfeed_low",
              "H": "xfeed_high", "R": "xref", "I": "xibuf_src", "S": "xvbpc_sink"}
PMOS_UNITS = {"A": "xup_src0", "B": "xup_src1", "C": "xup_src2", "D": "xup_src3", "E": "xpd_high",
              "F": "xpd_low"}
MIRROR_ROWS = []
MIRROR_BLOCKS = []
MIRROR_PORTS = "IREF RANGE EN SRC_P SRC_N DUM IBUF VDD VSS".split()


# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
PIN_OF = {METAL3: ((30, 2), (30, 25)), METAL4: ((50, 2), (50, 25))}

# rules used by the drawing, in um
GRID = 0.005
UNIT_GAP = 0.8
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.3
RISER_PITCH = 0.8
RISER_WIDTH = 0.3
RING_WIDTH = 0.6
RING_CLEAR = 0.6
ROW_GAP = 2.6
NWELL_OVER_RING = 0.4


def snap(value):
    return round(round(value / GRID) * GRID, 4)


class Drawing:
    def __init__(self, layout, name, devices, ports):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.devices = devices
        self.ports = ports
        self.tracks = {}
        self.links = []
        self.row_boxes = []
        self.fingers = {}

    def box(self, layer, x0, y0, x1, y1):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.DBox(snap(min(x0, x1)), snap(min(y0, y1)),
                                               snap(max(x0, x1)), snap(max(y0, y1))))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, params, x, y):
        variant = self.layout.create_cell(pcell, "SG13_dev", params)
        if variant is None:
            raise SystemExit(f"no PCell {pcell} in SG13_dev")
        self.cell.insert(db.DCellInstArray(variant.cell_index(), db.DTrans(db.DVector(snap(x), snap(y)))))
        return variant

    def shapes_of(self, variant, layer):
        region = db.Region(variant.begin_shapes_rec(self.layout.layer(*layer))).merged()
        return sorted((box.left * self.layout.dbu, box.bottom * self.layout.dbu,
                       box.right * self.layout.dbu, box.top * self.layout.dbu)
                      for box in (polygon.bbox() for polygon in region.each()))

    # metal1 to metal2 at a track
    def via1(self, x, y):
        self.box(METAL1, x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.square(VIA1, x, y, 0.19)

    def via2(self, x, y):
        self.square(VIA2, x, y, 0.19)

    def via3(self, x, y):
        self.square(METAL3, x, y, 0.3)
        self.square(VIA3, x, y, 0.19)
        self.square(METAL4, x, y, 0.3)

    def stack_m1_m4(self, x, y):
        self.via1(x, y)
        self.square(METAL2, x, y, 0.4)
        self.via2(x, y)
        self.square(METAL3, x, y, 0.4)
        self.via3(x, y)

    def connect(self, net, channel, x, y):
        self.tracks.setdefault(net, []).append((channel, x, y))

    # one row of transistor units over its channel of metal2 tracks
    def row(self, kind, bulk, units, y_base, x_base=0.0):
        channel = len(self.row_boxes)
        nets = [bulk]
        for name, _ in units:
            for net in self.devices[name][1:4]:
                if net not in nets:
                    nets.append(net)
        track_y = {net: y_base + RING_WIDTH + RING_CLEAR + TRACK_PITCH * (len(nets) - 1 - k) + TRACK_WIDTH / 2
                   for k, net in enumerate(nets)}
        y_device = y_base + RING_WIDTH + RING_CLEAR + TRACK_PITCH * len(nets) + 0.6
        x = x_base + RING_WIDTH + RING_CLEAR + UNIT_GAP
        top = y_device
        for name, fingers in units:
            kind_, drain, gate, source, _, width, length, ng = self.devices[name]
            if kind_ != kind:
                raise SystemExit(f"{name} is not {kind}mos")
            finger = width / ng
            variant = self.place("nmos" if kind == "n" else "pmos",
                                 {"w": f"{snap(finger * fingers)}u", "l": f"{length}u", "ng": fingers}, x, y_device)
            self.fingers[name] = self.fingers.get(name, 0) + fingers
            strips = [s for s in self.shapes_of(variant, METAL1) if s[3] - s[1] > finger * 0.9]
            gates = [g for g in self.shapes_of(variant, GATPOLY)]
            if len(strips) != fingers + 1 or len(gates) != fingers:
                raise SystemExit(f"{name}: unexpected PCell geometry")

            # source and drain strips down to their tracks
            for k, (sx0, _, sx1, _) in enumerate(strips):
                net = source if k % 2 == 0 else drain
                xc = x + (sx0 + sx1) / 2
                y = track_y[net]
                self.box(METAL1, x + sx0, y, x + sx1, y_device + 0.01)
                self.via1(xc, y)
                self.connect(net, channel, xc, y)

            # gate bar over the fingers, dropped on the left
            w_top = y_device + finger
            first = x + gates[0][0]
            last = x + gates[-1][2]
            self.box(GATPOLY, first, w_top + 0.12, last, w_top + 0.42)
            centres = [x + (g[0] + g[2]) / 2 for g in gates]
            self.box(GATPOLY, centres[0] - 0.15, w_top + 0.12, centres[-1] + 0.15, w_top + 0.42)
            for xc in centres:
                self.square(CONT, xc, w_top + 0.27, 0.16)
            drop = x - 0.47
            self.box(METAL1, drop - 0.08, w_top + 0.19, centres[-1] + 0.15, w_top + 0.35)
            self.box(METAL1, drop - 0.08, track_y[gate], drop + 0.08, w_top + 0.35)
            self.via1(drop, track_y[gate])
            self.connect(gate, channel, drop, track_y[gate])
            top = max(top, w_top + 0.42)
            x += strips[-1][2] + 0.07 + UNIT_GAP

        # guard ring
        inner = (x_base + RING_WIDTH, y_base + RING_WIDTH, x - UNIT_GAP + RING_CLEAR, top + RING_CLEAR)
        outer = (x_base, y_base, inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
        self.ring(kind, inner, outer)
        if kind == "p":
            grow = NWELL_OVER_RING
            self.box(NWELL, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
            self.box(PSD, inner[0] + 0.3, y_device - 0.4, inner[2] - 0.3, top + 0.1)
        ring_x = outer[2] - RING_WIDTH / 2
        self.via1(ring_x, track_y[bulk])
        self.connect(bulk, channel, ring_x, track_y[bulk])
        self.row_boxes.append(outer)
        return outer

    def ring(self, kind, inner, outer):
        x0, y0, x1, y1 = outer
        sides = [(x0, y0, x1, inner[1]), (x0, inner[3], x1, y1),
                 (x0, inner[1], inner[0], inner[3]), (inner[2], inner[1], x1, inner[3])]
        for side in sides:
            self.box(ACTIV, *side)
            self.box(METAL1, *side)
            if kind == "n":
                self.box(PSD, side[0] - 0.03, side[1] - 0.03, side[2] + 0.03, side[3] + 0.03)
        self.contacts_along(x0, y0, x1, inner[1])
        self.contacts_along(x0, inner[3], x1, y1)
        self.contacts_along(x0, inner[1] + 0.2, inner[0], inner[3] - 0.2)
        self.contacts_along(inner[2], inner[1] + 0.2, x1, inner[3] - 0.2)

    def contacts_along(self, x0, y0, x1, y1):
        horizontal = x1 - x0 > y1 - y0
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = int((length - 0.4) / 0.4) + 1
        start = (length - 0.4 * (count - 1)) / 2
        for k in range(count):
            if horizontal:
                self.square(CONT, x0 + start + 0.4 * k, (y0 + y1) / 2, 0.16)
            else:
                self.square(CONT, (x0 + x1) / 2, y0 + start + 0.4 * k, 0.16)

    # metal-insulator-metal capacitor with both plates on metal4 pads at its left
    def cmim(self, plus, minus, width, length, x, y):
        self.place("cmim", {"w": f"{width}u", "l": f"{length}u"}, x + 4.0, y + 1.0)
        pad_minus = (x + 1.5, y + 1.0 + length / 2 - 3.0)
        pad_plus = (x + 1.5, y + 1.0 + length / 2 + 3.0)

        # bottom plate
        self.box(METAL5, pad_minus[0] - 0.6, pad_minus[1] - 0.6, x + 4.0, pad_minus[1] + 0.6)
        self.square(VIA4, *pad_minus, 0.19)
        self.square(METAL4, *pad_minus, 0.6)

        # top plate through an island of metal5
        self.box(TOPMETAL1, pad_plus[0] - 1.0, pad_plus[1] - 1.0, x + 4.5, pad_plus[1] + 1.0)
        self.square(TOPVIA1, *pad_plus, 0.42)
        self.square(METAL5, *pad_plus, 0.8)
        self.square(VIA4, *pad_plus, 0.19)
        self.square(METAL4, *pad_plus, 0.6)
        self.links += [(minus, *pad_minus), (plus, *pad_plus)]
        return (x, y, x + 4.0 + width + 0.6, y + 2.0 + length)

    # poly resistor with its two ends on metal4 pads
    def rppd(self, end_a, end_b, width, length, x, y):
        variant = self.place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x + 1.0, y + 1.0)
        pads = self.shapes_of(variant, METAL1)
        if len(pads) != 2:
            raise SystemExit("rppd: unexpected PCell geometry")
        pads.sort(key=lambda pad: pad[1])
        for net, (x0, y0, x1, y1) in zip((end_a, end_b), pads):
            xc = x + 1.0 + (x0 + x1) / 2
            yc = y + 1.0 + (y0 + y1) / 2
            self.stack_m1_m4(xc, yc)
            self.links.append((net, xc, yc))
        bbox = variant.dbbox()
        return (x, y, x + 1.0 + bbox.right + 1.0, y + 1.0 + bbox.top + 1.0)

    # risers on metal3 join the channels, the blocks and the port labels
    def columns(self, x_start, block_nets):
        nets = []
        for net, points in self.tracks.items():
            channels = {p[0] for p in points}
            if len(channels) > 1 or net in self.ports or net in block_nets:
                nets.append(net)
        for net in block_nets:
            if net not in nets:
                nets.append(net)
        self.column = {net: x_start + RISER_PITCH * k for k, net in enumerate(nets)}
        return x_start + RISER_PITCH * len(nets)

    def risers(self):
        column = self.column

        # tracks
        for net, points in self.tracks.items():
            for channel in {p[0] for p in points}:
                here = [p for p in points if p[0] == channel]
                y = here[0][2]
                xs = [p[1] for p in here] + ([column[net]] if net in column else [])
                x0 = min(xs) - 0.2
                x1 = max(max(xs) + 0.2, x0 + 1.0)
                self.box(METAL2, x0, y - TRACK_WIDTH / 2, x1, y + TRACK_WIDTH / 2)
                if net in column:
                    self.via2(column[net], y)

        # risers, links and labels
        for net, x in column.items():
            ys = [p[2] for p in self.tracks.get(net, [])] + [link[2] for link in self.links if link[0] == net]
            y0 = min(ys) - 0.2
            y1 = max(ys) + 1.2
            self.box(METAL3, x - RISER_WIDTH / 2, y0, x + RISER_WIDTH / 2, y1)
            if net in self.ports:
                self.label(METAL3, net, x, y1 - 0.5)
        for net, x, y in self.links:
            self.box(METAL4, column[net] - 0.15, y - 0.15, x, y + 0.15)
            self.via3(column[net], y)
        missing = [port for port in self.ports if port not in column]
        if missing:
            raise SystemExit(f"{self.cell.name}: ports without a riser: {missing}")

    def label(self, layer, net, x, y):
        pin, text = PIN_OF[layer]
        self.box(pin, x - 0.15, y - 0.4, x + 0.15, y + 0.4)
        self.cell.shapes(self.layout.layer(*text)).insert(db.DText(net, db.DTrans(db.DVector(snap(x), snap(y)))))


def draw_cell(layout, name, devices, rows, blocks, ports):
    drawing = Drawing(layout, name, devices, ports)

    # rows of transistors, bottom up
    y = 0.0
    right = 0.0
    for kind, bulk, units in rows:
        box = drawing.row(kind, bulk, units, y)
        y = box[3] + ROW_GAP
        right = max(right, box[2])

    for name, device in devices.items():
        if drawing.fingers.get(name, 0) != device[7]:
            raise SystemExit(f"{name}: {drawing.fingers.get(name, 0)} fingers drawn, {device[7]} in the table")

    # blocks beside the riser columns
    block_nets = [net for block in blocks for net in block[2]]
    x_blocks = drawing.columns(right + 2.0, block_nets) + 2.0
    y = 0.0
    for name, kind, (plus, minus), width, length in blocks:
        if kind == "cmim":
            box = drawing.cmim(plus, minus, width, length, x_blocks, y)
        else:
            box = drawing.rppd(plus, minus, width, length, x_blocks, y)
        y = box[3] + 2.0
    drawing.risers()
    return drawing.cell


def array_rows(kind, bulk, pattern, units, dummy):
    """Rows of one-finger units from a letter map; paired devices (suffix 1 and 2) take turns."""
    turns = {}
    rows = []
    for line in pattern:
        row = [(dummy, 1)]
        for letter in line:
            name = units[letter]
            if name.endswith(("_low", "_high")):
                count = turns.get(name, 0)
                turns[name] = count + 1
                name = f"{name}{1 + count % 2}"
            row.append((name, 1))
        row.append((dummy, 1))
        rows.append((kind, bulk, row))
    return rows


MIRROR_ROWS += array_rows("n", "VSS", NMOS_ARRAY, NMOS_UNITS, "dummy_leg_n")
MIRROR_ROWS += array_rows("p", "VDD", PMOS_ARRAY, PMOS_UNITS, "dummy_leg_p")


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
    os.makedirs(out, exist_ok=True)
    cells = {
        "chasp_pump": (PUMP_DEVICES, PUMP_ROWS, PUMP_BLOCKS, PUMP_PORTS),
        # "chasp_mirror": (MIRROR_DEVICES, MIRROR_ROWS, MIRROR_BLOCKS, MIRROR_PORTS),
        "chasp_buf": (BUF_DEVICES, BUF_ROWS, BUF_BLOCKS, BUF_PORTS),
    }
    for name, (devices, rows, blocks, ports) in cells.items():
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        cell = draw_cell(layout, name, devices, rows, blocks, ports)
        layout.write(os.path.join(out, f"{name}.gds"))
        box = cell.dbbox()
        print(f"{name}: {box.width():.2f} x {box.height():.2f} um")


if __name__ == "__main__":
    main()
