import os
import sys

import klayout.db as db

sys.modules.setdefault("pya", db)
kit = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [kit, kit + "/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL, THICKGATEOX = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0), (44, 0)
METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1 = (125, 0), (126, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

TRACK_PITCH = 0.5
NEAR_PITCH = 1.0  # wider for the nodes that the first tracks carry
DEVICE_GAP = 1.0
MATCHED_GAP = 0.1  # between the wells of matched units
GROUP_GAP = 3.0
LATCHUP_REACH = 19.0  # LU.a and LU.b allow 20 um from any part of a source or drain to a tie; 1 um kept in hand

# DEVICES, name type drain gate source bulk w l (um)
LVLUP = [
    ("XLS.XMI1", "n", "ab", "ZCD_EN", "VSS", "VSS", 1, 0.45),
    ("XLS.XMI2", "p", "ab", "ZCD_EN", "VDDD", "VDDD", 2, 0.4),
    ("XLS.XML1", "p", "nb", "na", "VDDA", "VDDA", 0.3, 2),
    ("XLS.XML2", "p", "na", "nb", "VDDA", "VDDA", 0.3, 2),
    ("XLS.XML3", "n", "nb", "ZCD_EN", "VSS", "VSS", 2, 0.45),
    ("XLS.XML4", "n", "na", "ab", "VSS", "VSS", 2, 0.45),
    ("XLS.XMB1", "n", "enb", "na", "VSS", "VSS", 0.3, 0.45),
    ("XLS.XMB2", "p", "enb", "na", "VDDA", "VDDA", 0.6, 0.4),
    ("XLS.XMB3", "n", "en", "nb", "VSS", "VSS", 0.3, 0.45),
    ("XLS.XMB4", "p", "en", "nb", "VDDA", "VDDA", 0.6, 0.4),
]

ZLS = LVLUP + [
    ("XMS1", "n", "s2gb", "S2G", "VSS", "VSS", 0.6, 0.45),
    ("XMS2", "p", "s2gb", "S2G", "VDDA", "VDDA", 1.2, 0.4),
    ("XMB0", "n", "IB", "IB", "VSS", "VSS", 2, 10),
    ("XMB1", "n", "pbias", "IB", "VSS", "VSS", 1, 10),
    ("XMB2", "p", "pbias", "pbias", "VDDA", "VDDA", 1, 20),
    ("XMTA", "p", "taila", "pbias", "VDDA", "VDDA", 15, 15),
    ("XMTB", "p", "tailb", "pbias", "VDDA", "VDDA", 15, 15),
    ("XMSA", "p", "OUTA", "enb", "taila", "VDDA", 2, 0.4),
    ("XMSB", "p", "OUTB", "enb", "tailb", "VDDA", 2, 0.4),
    ("XMFA", "p", "VSS", "gatea", "OUTA", "OUTA", 20, 10),
    ("XMFB", "p", "VSS", "gateb", "OUTB", "OUTB", 20, 10),
    ("XMO", "n", "ro10", "en", "rsteer", "VSS", 1, 0.45),
    ("XMOA", "n", "rsteer", "S2G", "gatea", "VSS", 1, 0.45),
    ("XMOB", "n", "rsteer", "s2gb", "gateb", "VSS", 1, 0.45),
    ("XMR1", "n", "gatea", "S2G", "rep1", "VSS", 0.35, 0.45),
    ("XMR2", "n", "rep1", "S2G", "rep2", "VSS", 0.35, 0.45),
    ("XMR3", "n", "rep2", "S2G", "rep3", "VSS", 0.35, 0.45),
    ("XMR4", "n", "rep3", "S2G", "rep4", "VSS", 0.35, 0.45),
    ("XMR5", "n", "rep4", "S2G", "rep5", "VSS", 0.35, 0.45),
    ("XMR6", "n", "rep5", "S2G", "rep6", "VSS", 0.35, 0.45),
    ("XMR7", "n", "rep6", "S2G", "rep7", "VSS", 0.35, 0.45),
    ("XMR8", "n", "rep7", "S2G", "rep8", "VSS", 0.35, 0.45),
    ("XMR9", "n", "rep8", "S2G", "rep9", "VSS", 0.35, 0.45),
    ("XMR10", "n", "rep9", "S2G", "rep10", "VSS", 0.35, 0.45),
    ("XMR11", "n", "rep10", "S2G", "rep11", "VSS", 0.35, 0.45),
    ("XMR12", "n", "rep11", "S2G", "rep12", "VSS", 0.35, 0.45),
    ("XMR13", "n", "rep12", "S2G", "rep13", "VSS", 0.35, 0.45),
    ("XMR14", "n", "rep13", "S2G", "rep14", "VSS", 0.35, 0.45),
    ("XMR15", "n", "rep14", "S2G", "rep15", "VSS", 0.35, 0.45),
    ("XMR16", "n", "rep15", "S2G", "LX1", "VSS", 0.35, 0.45),
    ("XMRH", "n", "gatea", "S2GH", "LX1", "VSS", 0.3, 0.7),
    ("XMH", "n", "gatea", "s2gb", "VSS", "VSS", 0.6, 4),
    ("XMRD1", "n", "gateb", "S2G", "repd1", "VSS", 0.35, 0.45),
    ("XMRD2", "n", "repd1", "S2G", "repd2", "VSS", 0.35, 0.45),
    ("XMRD3", "n", "repd2", "S2G", "repd3", "VSS", 0.35, 0.45),
    ("XMRD4", "n", "repd3", "S2G", "repd4", "VSS", 0.35, 0.45),
    ("XMRD5", "n", "repd4", "S2G", "repd5", "VSS", 0.35, 0.45),
    ("XMRD6", "n", "repd5", "S2G", "repd6", "VSS", 0.35, 0.45),
    ("XMRD7", "n", "repd6", "S2G", "repd7", "VSS", 0.35, 0.45),
    ("XMRD8", "n", "repd7", "S2G", "repd8", "VSS", 0.35, 0.45),
    ("XMRD9", "n", "repd8", "S2G", "repd9", "VSS", 0.35, 0.45),
    ("XMRD10", "n", "repd9", "S2G", "repd10", "VSS", 0.35, 0.45),
    ("XMRD11", "n", "repd10", "S2G", "repd11", "VSS", 0.35, 0.45),
    ("XMRD12", "n", "repd11", "S2G", "repd12", "VSS", 0.35, 0.45),
    ("XMRD13", "n", "repd12", "S2G", "repd13", "VSS", 0.35, 0.45),
    ("XMRD14", "n", "repd13", "S2G", "repd14", "VSS", 0.35, 0.45),
    ("XMRD15", "n", "repd14", "S2G", "repd15", "VSS", 0.35, 0.45),
    ("XMRD16", "n", "repd15", "S2G", "VSS", "VSS", 0.35, 0.45),
    ("XMRHD", "n", "gateb", "S2GH", "VSS", "VSS", 0.3, 0.7),
    ("XMHD", "n", "gateb", "s2gb", "VSS", "VSS", 0.6, 4),
]

ZCMP = LVLUP + [
    ("XMS1", "n", "s2gb", "S2G", "VSS", "VSS", 0.6, 0.45),
    ("XMS2", "p", "s2gb", "S2G", "VDDA", "VDDA", 1.2, 0.4),
    ("XMS3", "n", "s2gh", "s2gb", "VSS", "VSS", 0.6, 0.45),
    ("XMS4", "p", "s2gh", "s2gb", "VDDA", "VDDA", 1.2, 0.4),
    ("XMN1", "n", "hold", "en", "hn", "VSS", 1, 0.45),
    ("XMN2", "n", "hn", "s2gh", "VSS", "VSS", 1, 0.45),
    ("XMN3", "p", "hold", "en", "VDDA", "VDDA", 1.2, 0.4),
    ("XMN4", "p", "hold", "s2gh", "VDDA", "VDDA", 1.2, 0.4),
    ("XMN5", "n", "run", "hold", "VSS", "VSS", 0.6, 0.45),
    ("XMN6", "p", "run", "hold", "VDDA", "VDDA", 1.2, 0.4),
    ("XMD1", "n", "blank", "rundl", "VSS", "VSS", 1, 0.45),
    ("XMD2", "p", "blank", "rundl", "blp", "VDDA", 1, 0.4),
    ("XMD3", "p", "blp", "pbias", "VDDA", "VDDA", 2, 1),
    ("XMB0", "n", "IB", "IB", "VSS", "VSS", 2, 10),
    ("XMB1", "n", "pbias", "IB", "VSS", "VSS", 1, 10),
    ("XMB2", "p", "pbias", "pbias", "VDDA", "VDDA", 1, 20),
    ("XMC0", "p", "clref", "pbias", "VDDA", "VDDA", 2, 20),
    ("XMC0S", "p", "vclamp", "enb", "clref", "VDDA", 1, 0.4),
    ("XMC1", "n", "vclamp", "vclamp", "vc1", "VSS", 2, 1),
    ("XMC2", "n", "vc1", "vc1", "VSS", "VSS", 2, 1),
    ("XMC3", "n", "vclamp", "enb", "VSS", "VSS", 0.6, 0.45),
    ("XMT0", "p", "tail0", "pbias", "VDDA", "VDDA", 3.2, 2),
    ("XMT0S", "p", "tail", "enb", "tail0", "VDDA", 2, 0.4),
    ("XM1", "p", "d1", "INP", "tail", "tail", 25, 2),
    ("XM2", "p", "x1", "INN", "tail", "tail", 20, 2),
    ("XM2B", "p", "fb", "INN", "tail", "tail", 5, 2),
    ("XM3", "n", "d1", "d1", "VSS", "VSS", 2.5, 2),
    ("XM4", "n", "x1", "d1", "VSS", "VSS", 2, 2),
    ("XMCL", "n", "VDDA", "vclamp", "x1", "VSS", 3, 1),
    ("XMRX", "n", "x1", "blank", "rx", "VSS", 1, 0.45),
    ("XMRX2", "n", "rx", "IB", "VSS", "VSS", 2, 10),
    ("XMF1", "n", "fb", "fb", "VSS", "VSS", 1, 1),
    ("XMF2", "n", "pboost", "fb", "flim", "VSS", 1, 1),
    ("XMF2S", "n", "flim", "run", "flims", "VSS", 1, 0.45),
    ("XMF5", "n", "flims", "IB", "VSS", "VSS", 40, 10),
    ("XMF3", "p", "pboost", "pboost", "VDDA", "VDDA", 1, 1),
    ("XMF4", "p", "tail", "pboost", "bsrc", "VDDA", 7, 1),
    ("XMF4S", "p", "bsrc", "enb", "VDDA", "VDDA", 4, 0.4),
    ("XM5", "n", "x2", "x1", "x5s", "VSS", 2, 1),
    ("XM5S", "n", "x5s", "run", "VSS", "VSS", 2, 0.45),
    ("XM6", "p", "x2s", "pbias", "VDDA", "VDDA", 4, 20),
    ("XM6S", "p", "x2", "hold", "x2s", "VDDA", 2, 0.4),
    ("XM6P", "p", "x2", "s2gh", "VDDA", "VDDA", 1, 0.4),
    ("XM7", "p", "x3p", "pbias", "VDDA", "VDDA", 20, 0.5),
    ("XM7A", "p", "x3", "x2", "x3p", "VDDA", 2, 0.4),
    ("XM7B", "n", "x3", "x2", "x3n", "VSS", 1, 0.45),
    ("XM8", "n", "x3n", "IB", "VSS", "VSS", 20, 0.5),
    ("XM9", "p", "x4p", "pbias", "VDDA", "VDDA", 20, 0.5),
    ("XM9A", "p", "x4", "x3", "x4p", "VDDA", 2, 0.4),
    ("XM9B", "n", "x4", "x3", "x4n", "VSS", 1, 0.45),
    ("XM10", "n", "x4n", "IB", "VSS", "VSS", 20, 0.5),
    ("XMO0", "p", "zc0", "pbias", "VDDA", "VDDA", 10, 0.5),
    ("XMO1", "p", "zc1", "x4", "zc0", "VDDA", 3, 0.4),
    ("XMO2", "p", "zc2", "enb", "zc1", "VDDA", 3, 0.4),
    ("XMO3", "p", "zcr", "s2gb", "zc2", "VDDA", 3, 0.4),
    ("XMO4", "n", "zcr", "x4", "VSS", "VSS", 0.6, 0.45),
    ("XMO5", "n", "zcr", "enb", "VSS", "VSS", 0.6, 0.45),
    ("XMO6", "n", "zcr", "s2gb", "VSS", "VSS", 0.6, 0.45),
    ("XMQ1", "p", "q1", "enb", "VDDA", "VDDA", 1, 0.4),
    ("XMQ2", "p", "ZC", "zcqb", "q1", "VDDA", 1, 0.4),
    ("XMQ3", "n", "ZC", "enb", "VSS", "VSS", 0.6, 0.45),
    ("XMQ4", "n", "ZC", "zcqb", "VSS", "VSS", 0.3, 0.45),
    ("XMQ5", "p", "q2", "zcr", "VDDA", "VDDA", 0.6, 0.4),
    ("XMQ6", "p", "zcqb", "ZC", "q2", "VDDA", 0.6, 0.4),
    ("XMQ7", "n", "zcqb", "zcr", "VSS", "VSS", 1, 0.45),
    ("XMQ8", "n", "zcqb", "ZC", "VSS", "VSS", 0.3, 0.45),
    ("XMO7", "n", "zcb", "ZC", "VSS", "VSS", 0.6, 0.45),
    ("XMO8", "p", "zcb", "ZC", "VDDA", "VDDA", 1.2, 0.4),
    ("XMO9", "n", "ZCD", "zcb", "VSS", "VSS", 0.6, 0.45),
    ("XMO10", "p", "ZCD", "zcb", "VDDD", "VDDD", 2, 0.4),
]

ZLS_PORTS = "VDDA VDDD VSS VOUT LX1 S2G S2GH ZCD_EN IB OUTA OUTB".split()
ZCMP_PORTS = "VDDA VDDD VSS INP INN ZCD_EN S2G IB ZC ZCD".split()

# nodes on the first tracks, with supplies between them to shield them from each other
ZLS_NEAR = "gatea VSS gateb VDDA OUTA IB OUTB ro10 rsteer".split()
ZCMP_NEAR = "x1 VSS vclamp VDDA x2 d1 IB tail x3 fb INP x4 INN zcr".split()

# R_off, ten rppd segments from VOUT to ro10
ZLS_RESISTORS = dict(device="rppd", w=0.5, l=626.0, count=10, first="VOUT", last="ro10")
ZLS_CAPS = [("XCB", "pbias", "VDDA", 30.0, 30.0)]

# blanking delay resistor
ZCMP_RESISTORS = dict(device="rhigh", w=0.5, l=100.0, count=1, first="run", last="rundl")
ZCMP_CAPS = [("XCB", "pbias", "VDDA", 20.0, 20.0), ("XCD", "rundl", "VSS", 5.0, 5.0)]


def split(devices, name, parts):
    """Replace one device by equal parallel parts."""
    out = []
    for d in devices:
        if d[0] == name:
            out += [(f"{name}.{k}",) + d[1:6] + (round(d[6] / parts, 3), d[7]) for k in range(parts)]
        else:
            out.append(d)
    return out


def dummy(kind, net, w, l):
    return ("dummy", kind, net, net, net, net, w, l)


def by_bulk(devices):
    """One group for each device type and bulk net, NMOS first, in order of appearance."""
    groups = []
    for kind in "np":
        bulks = []
        for d in devices:
            if d[1] == kind and d[5] not in bulks:
                bulks.append(d[5])
        for bulk in bulks:
            groups.append([d for d in devices if d[1] == kind and d[5] == bulk])
    return groups


def zls_devices():
    devices = split(split(ZLS, "XMTA", 2), "XMTB", 2)
    devices = split(split(devices, "XMFA", 2), "XMFB", 2)
    table = {d[0]: d for d in devices}

    # tails ABBA with dummies
    tail = ([dummy("p", "VDDA", 7.5, 15)] + [table[n] for n in ("XMTA.0", "XMTB.0", "XMTB.1", "XMTA.1")]
            + [dummy("p", "VDDA", 7.5, 15)])

    # followers ABBA, one well per side because each bulk is its own source
    followers = [[dummy("p", "OUTA", 10, 10), table["XMFA.0"]],
                 [table["XMFB.0"], table["XMFB.1"]],
                 [table["XMFA.1"], dummy("p", "OUTA", 10, 10)]]

    # replica and ground-side twin interleaved
    replica = [dummy("n", "VSS", 0.35, 0.45)]
    for k in range(1, 17):
        replica += [table[f"XMR{k}"], table[f"XMRD{k}"]]
    replica += [table["XMRH"], table["XMRHD"], table["XMH"], table["XMHD"], dummy("n", "VSS", 0.6, 4)]

    # offset steering between the replica and R_off, so gatea, gateb and ro10 stay short
    used = {d[0] for d in tail + replica + [d for g in followers for d in g]}
    steering = [table[n] for n in ("XMO", "XMOA", "XMOB")]
    rest = by_bulk([d for d in devices if d[0] not in used and d not in steering])
    nmos = [g for g in rest if g[0][1] == "n"]
    pmos = [g for g in rest if g[0][1] == "p"]
    return pmos + [tail] + followers + [replica, steering] + nmos


def zcmp_devices():
    devices = split(split(split(ZCMP, "XM1", 5), "XM2", 4), "XM2B", 2)
    devices = split(split(devices, "XM3", 5), "XM4", 4)
    devices = split(devices, "XMF5", 2)  # two 20u halves, so ties below and above reach every part
    table = {d[0]: d for d in devices}

    # input pair mirrored about the middle unit of XM1, A for XM1, B for XM2, C for XM2B at half width
    names = {"A": "XM1", "B": "XM2", "C": "XM2B"}
    count = {"A": 0, "B": 0, "C": 0}
    order = []
    for letter in "BACABABACAB":
        order.append(table[f"{names[letter]}.{count[letter]}"])
        count[letter] += 1
    pair = [dummy("p", "tail", 5, 2)] + order + [dummy("p", "tail", 5, 2)]

    # load mirror, the diode in the middle and at both ends
    load = [table[f"XM3.{k // 2}"] if k % 2 == 0 else table[f"XM4.{k // 2}"] for k in range(9)]
    load = [dummy("n", "VSS", 0.5, 2)] + load + [dummy("n", "VSS", 0.5, 2)]

    # signal path from the tail through the output latch, in order, so its high-impedance nodes stay short
    # The clamp reference charges from 50 nA at each enable, so its node is kept to a few microns of wire.
    path = [
        ("XMT0", "XMT0S", "XMF3", "XMF4", "XMF4S"),
        None,
        None,
        ("XMC0", "XMC0S"),
        ("XMCL", "XMRX", "XMRX2", "XMC3", "XMC1", "XMC2", "XMF1", "XMF2", "XMF2S", "XM5S", "XM5"),
        ("XM6", "XM6S", "XM6P", "XM7", "XM7A"),
        ("XM7B", "XM8", "XM9B", "XM10"),
        ("XM9", "XM9A", "XMO0", "XMO1", "XMO2", "XMO3"),
        ("XMO4", "XMO5", "XMO6", "XMQ7", "XMQ8", "XMQ3", "XMQ4", "XMO7"),
        ("XMQ5", "XMQ6", "XMQ1", "XMQ2", "XMO8"),
    ]
    groups = [[table[n] for n in names] if names else None for names in path]
    groups[1], groups[2] = pair, load
    used = {d[0] for g in groups for d in g}
    return groups + by_bulk([d for d in devices if d[0] not in used])


class Drawing:
    def __init__(self, name, ports, near):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.ports = ports
        self.nets = near + [p for p in ports if p not in near]
        self.near = len(near)
        self.drops = []  # (net, x, y_top, layer) vertical drops to the tracks
        self.x = 0.0

    def box(self, layer, x1, y1, x2, y2):
        li = self.layout.layer(*layer)
        self.top.shapes(li).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def net(self, name):
        if name not in self.nets:
            self.nets.append(name)
        return name

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell.dbbox().moved(x, y)

    def via1_drop(self, net, x, y):
        """Via1 on a Metal1 strip at (x, y), then Metal2 down to the net's track."""
        # pad grows downwards to reach the Metal1 minimum area on narrow devices
        self.box(METAL1, x - 0.105, y - 0.295, x + 0.105, y + 0.145)
        self.box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.drops.append((self.net(net), x, y + 0.145))

    # TRANSISTORS
    def mos(self, device, x):
        name, kind, drain, gate, source, bulk, w, l = device
        cell = "nmosHV" if kind == "n" else "pmosHV"
        params = {"w": f"{w}u", "l": f"{l}u", "ng": 1}
        c = self.layout.create_cell(cell, "SG13_dev", params)
        bbox = c.dbbox()
        x0 = x - bbox.left
        self.top.insert(db.DCellInstArray(c.cell_index(), db.DTrans(x0, 0)))
        metal = sorted(s.dbbox() for s in c.shapes(self.layout.layer(*METAL1)).each())
        poly = [s.dbbox() for s in c.shapes(self.layout.layer(*GATPOLY)).each()][0]
        left, right = metal[0], metal[-1]

        # source and drain
        self.via1_drop(source, x0 + left.center().x, 0.145)
        self.via1_drop(drain, x0 + right.center().x, 0.145)

        # gate contact above the channel, dropped beside the drain
        # The drop cannot pass over the channel, because at l=0.4u it comes 0.19 um from the source and drain drops.
        gx = x0 + poly.center().x
        vx = x0 + right.center().x + 0.5
        top = w + 0.18
        self.box(GATPOLY, x0 + poly.left, top - 0.01, x0 + poly.right, w + 0.6)
        self.box(GATPOLY, gx - 0.15, w + 0.3, gx + 0.15, w + 0.6)
        self.box(CONT, gx - 0.08, w + 0.37, gx + 0.08, w + 0.53)
        self.box(METAL1, gx - 0.105, w + 0.305, vx + 0.105, w + 0.595)
        self.box(VIA1, vx - 0.095, w + 0.355, vx + 0.095, w + 0.545)
        self.drops.append((self.net(gate), vx, w + 0.595))
        return x0 + bbox.right

    # SUBSTRATE AND WELL TAPS
    def strip(self, x1, y1, x2, y2, well):
        """Tap strip 0.5 um wide, contacts along its length."""
        self.box(ACTIV, x1, y1, x2, y2)
        if not well:
            self.box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
        if x2 - x1 >= y2 - y1:
            for k in range(int((x2 - x1 - 0.14) / 0.36)):
                cx = x1 + 0.07 + k * 0.36
                self.box(CONT, cx, y1 + 0.17, cx + 0.16, y1 + 0.33)
            self.box(METAL1, x1, y1 + 0.1, x2, y2 - 0.1)
        else:
            for k in range(int((y2 - y1 - 0.14) / 0.36)):
                cy = y1 + 0.07 + k * 0.36
                self.box(CONT, x1 + 0.17, cy, x1 + 0.33, cy + 0.16)
            self.box(METAL1, x1 + 0.1, y1 - 0.4, x2 - 0.1, y2 + 0.4)  # joins the strips at its ends

    def group(self, devices):
        kind, bulk = devices[0][1], devices[0][5]
        gap = MATCHED_GAP if devices[0][0] == "dummy" and devices[-1][0] == "dummy" else DEVICE_GAP
        start = self.x
        x = start + 1.5
        height = 0.0
        for d in devices:
            x = self.mos(d, x) + gap
            height = max(height, d[6])
        end = x - gap
        if gap < DEVICE_GAP:
            self.box(THICKGATEOX, start + 1.5, -0.62, end, height + 0.62)
        # tie strip below: p-taps 2 um under an NMOS group, n-taps 1 um under a PMOS group
        well = kind == "p"
        below = 1.0 if well else 2.0
        top = height + 1.0
        self.strip(start, -below - 0.5, end, -below, well=well)
        self.via1_drop(bulk, start + 0.25, -below - 0.25)
        # taps above and up the left end too: always in a well, and on the substrate where a drain's top
        # lies beyond the reach of the tie below
        if well or height + below > LATCHUP_REACH:
            self.strip(start, top, end, top + 0.5, well=well)
            self.strip(start, -below, start + 0.5, top, well=well)
            if (top + below) / 2 > LATCHUP_REACH:
                raise ValueError(f"{kind.upper()}MOS {height} um wide at x={start:.3f} lies beyond the reach of its ties")
        if well:
            self.box(NWELL, start - 0.31, -1.81, end + 0.31, top + 0.81)
        self.x = end + GROUP_GAP

    # R_OFF
    def resistors(self, spec):
        pitch = 1.6
        nets = [spec["first"]] + [f"ro{k}" for k in range(1, spec["count"])] + [spec["last"]]
        for k in range(spec["count"]):
            x = self.x + 0.2 + k * pitch
            self.pcell(spec["device"], {"w": f"{spec['w']}u", "l": f"{spec['l']}u", "b": 0}, x, 0.43)
            if k and k % 2 == 0:
                self.box(METAL1, x - pitch + 0.02, 0.0, x + 0.48, 0.3)
            if k % 2 == 1:
                y = spec["l"] + 0.43
                self.box(METAL1, x - pitch + 0.02, y + 0.13, x + 0.48, y + 0.43)
        self.via1_drop(nets[0], self.x + 0.45, 0.15)
        last = self.x + 0.2 + (spec["count"] - 1) * pitch
        if spec["count"] % 2:
            # odd chain ends at the top, so jog aside before the drop
            y = spec["l"] + 0.43 + 0.28
            self.box(METAL1, last + 0.02, y - 0.15, last + 1.3, y + 0.15)
            self.via1_drop(nets[-1], last + 1.2, y)
        else:
            self.via1_drop(nets[-1], last + 0.25, 0.15)
        self.x += spec["count"] * pitch + GROUP_GAP

    # MIM CAPACITORS
    def capacitor(self, top_net, bottom_net, w, l):
        x = self.x + 0.6
        self.pcell("cmim", {"w": f"{w}u", "l": f"{l}u"}, x, 2.0)

        # bottom plate on Metal5, top plate through TopMetal1 to a Metal5 island
        self.stack(bottom_net, x + 0.5, 1.9)
        island = x + w + 1.5
        self.box(METAL5, island - 0.4, 1.5, island + 0.4, 2.3)
        self.box(TOPVIA1, island - 0.21, 1.69, island + 0.21, 2.11)
        # strap overlaps the plate's TopMetal1 by 1.8 um each way to keep TM1.a at the joint
        self.box(TOPMETAL1, x + w - 2.35, 1.0, island + 0.9, 2.0 + 2.35)
        self.stack(top_net, island, 1.9)
        self.x = island + 0.9 + GROUP_GAP

    def stack(self, net, x, y):
        """Metal5 down to Metal4, which runs to the net's track."""
        self.box(VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL5, x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        self.drops.append((self.net(net), x, y + 0.145, "m4"))

    # TRACKS
    def track_y(self, index):
        return -4.0 - min(index, self.near) * NEAR_PITCH - max(index - self.near, 0) * TRACK_PITCH

    def tracks(self):
        for layer in (2, 4):
            xs = sorted((d[1], d[0]) for d in self.drops if (len(d) == 4) == (layer == 4))
            for (x1, net1), (x2, net2) in zip(xs, xs[1:]):
                if x2 - x1 < 0.41:
                    raise ValueError(f"Metal{layer} drops of {net1} and {net2} {x2 - x1:.3f} um apart at x={x1:.3f}")

        for index, net in enumerate(self.nets):
            y = self.track_y(index)
            xs = [d[1] for d in self.drops if d[0] == net]
            left = min(xs) - 0.3
            self.box(METAL3, left, y - 0.1, max(max(xs) + 0.3, left + 1.0), y + 0.1)

            # pin at the track's own left end, so a port carries no wire beyond its devices
            if net in self.ports:
                self.box(METAL3_PIN, left, y - 0.1, left + 1.0, y + 0.1)
                label = db.DText(net, db.DTrans(db.DVector(left + 0.5, y)))
                self.top.shapes(self.layout.layer(*METAL3_TEXT)).insert(label)
                self.top.shapes(self.layout.layer(*METAL3)).insert(label)

        for drop in self.drops:
            net, x, ytop = drop[:3]
            y = self.track_y(self.nets.index(net))
            if len(drop) == 4:
                self.box(METAL4, x - 0.1, y - 0.145, x + 0.1, ytop)
                self.box(VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
                self.box(METAL3, x - 0.145, y - 0.1, x + 0.145, y + 0.1)
            else:
                self.box(METAL2, x - 0.1, y - 0.145, x + 0.1, ytop)
                self.box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def write(self, path):
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.top.flatten(True)
        self.layout.write(path)


def draw(name):
    if name == "merrin_zls":
        drawing = Drawing(name, ZLS_PORTS, ZLS_NEAR)
        groups, resistors, caps = zls_devices(), ZLS_RESISTORS, ZLS_CAPS
    else:
        drawing = Drawing(name, ZCMP_PORTS, ZCMP_NEAR)
        groups, resistors, caps = zcmp_devices(), ZCMP_RESISTORS, ZCMP_CAPS
    for group in groups:
        drawing.group(group)
    if resistors:
        drawing.resistors(resistors)
    for _, top_net, bottom_net, w, l in caps:
        drawing.capacitor(top_net, bottom_net, w, l)
    drawing.tracks()
    drawing.write(f"build/gds/{name}.gds")


for cell in sys.argv[1:] or ["merrin_zls", "merrin_zcmp"]:
    draw(cell)
