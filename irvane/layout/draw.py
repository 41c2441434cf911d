# ------------------------------------------------------------------------------
# draw.py: PDKMaster drawing helpers for the leaf cells
# ------------------------------------------------------------------------------

from pdkmaster.design import cell as _cell, library as _library
from pdkmaster.io.klayout import export2db
from pdkmaster.technology import geometry as geo

from c4m.pdk import sky130

TECH  = sky130.tech
PRIMS = TECH.primitives

NFET = PRIMS["nfet_01v8_lvt"]
PFET = PRIMS["pfet_01v8"]

# contact and via cut sizes, um
LICON = 0.17
MCON  = 0.17
VIA1  = 0.15
VIA2  = 0.20

# metal enclosures of the cuts, um (narrow side, wide side)
LI_ENC   = (0.00, 0.08)
M1_ENC   = (0.03, 0.06)
M2_ENC   = (0.055, 0.085)
M3_ENC   = (0.065, 0.065)
POLY_ENC = (0.05, 0.08)


def snap(value):
    return round(value / TECH.grid) * TECH.grid


def box(left, bottom, right, top):
    return geo.Rect(left=snap(left), bottom=snap(bottom), right=snap(right), top=snap(top))


def centred(x, y, width, height):
    return box(x - width / 2, y - height / 2, x + width / 2, y + height / 2)


# ------------------------------------------------------------------------------
# cell drawer
# ------------------------------------------------------------------------------

class Drawer:
    def __init__(self, record, library):
        self.cell = _cell.Cell(
            name=record.name, tech=TECH, cktfab=sky130.cktfab, layoutfab=sky130.layoutfab,
        )
        library.cells += self.cell
        self.circuit = self.cell.new_circuit()
        self.nets = {}
        self._layouter = None
        for port in record.ports:
            self.net(port.name, external=True)

    # schematic side
    def net(self, name, external=False):
        if name not in self.nets:
            self.nets[name] = self.circuit.new_net(name=name, external=external)
        return self.nets[name]

    def mos(self, name, prim, drain, gate, source, bulk, w, l=0.15):
        inst = self.circuit.instantiate(prim, name=name, w=w, l=l)
        for port, net in (
            ("sourcedrain1", source), ("gate", gate), ("sourcedrain2", drain), ("bulk", bulk),
        ):
            self.net(net).childports += inst.ports[port]
        return inst

    # layout side
    @property
    def layouter(self):
        if self._layouter is None:
            self._layouter = self.cell.new_circuitlayouter()
        return self._layouter

    @property
    def layout(self):
        return self.layouter.layout

    def place(self, inst, x, y, rotated=False, sd_width=None):
        params = {}
        if sd_width is not None:
            params["sd_width"] = snap(sd_width)
        rotation = geo.Rotation.R90 if rotated else geo.Rotation.R0
        return self.layouter.place(inst, x=snap(x), y=snap(y), rotation=rotation, **params)

    def rect(self, layer, net, shape, pin=False):
        prim = PRIMS[layer]
        if pin:
            return self.layouter.add_wire(net=self.net(net), wire=prim, pin=prim.pin, shape=shape)
        return self.layouter.add_wire(net=self.net(net), wire=prim, shape=shape)

    def marker(self, layer, shape):
        self.layout.add_shape(layer=PRIMS[layer], net=None, shape=shape)

    def cut(self, layer, net, x, y, size):
        self.layout.add_shape(layer=PRIMS[layer], net=self.net(net), shape=centred(x, y, size, size))

    # contacts
    def licon(self, net, x, y, li_vertical=True):
        self.cut("licon", net, x, y, LICON)
        if li_vertical:
            self.rect("li", net, centred(x, y, LICON, LICON + 2 * LI_ENC[1]))
        else:
            self.rect("li", net, centred(x, y, LICON + 2 * LI_ENC[1], LICON))

    def poly_contact(self, net, x, y, pad_vertical=False):
        if pad_vertical:
            pad = centred(x, y, LICON + 2 * POLY_ENC[0], LICON + 2 * POLY_ENC[1])
        else:
            pad = centred(x, y, LICON + 2 * POLY_ENC[1], LICON + 2 * POLY_ENC[0])
        self.rect("poly", net, pad)
        self.licon(net, x, y, li_vertical=pad_vertical)

    def mcon(self, net, x, y, m1_vertical=True):
        self.cut("mcon", net, x, y, MCON)
        self.rect("li", net, centred(x, y, MCON, MCON))
        if m1_vertical:
            self.rect("m1", net, centred(x, y, MCON + 2 * M1_ENC[0], MCON + 2 * M1_ENC[1]))
        else:
            self.rect("m1", net, centred(x, y, MCON + 2 * M1_ENC[1], MCON + 2 * M1_ENC[0]))

    def via1(self, net, x, y, m2_vertical=True):
        self.cut("via", net, x, y, VIA1)
        if m2_vertical:
            pad = centred(x, y, VIA1 + 2 * M2_ENC[0], VIA1 + 2 * M2_ENC[1])
        else:
            pad = centred(x, y, VIA1 + 2 * M2_ENC[1], VIA1 + 2 * M2_ENC[0])
        self.rect("m1", net, pad)
        self.rect("m2", net, pad)

    def via2(self, net, x, y):
        self.cut("via2", net, x, y, VIA2)
        self.rect("m2", net, centred(x, y, VIA2 + 2 * 0.04, VIA2 + 2 * 0.085))
        self.rect("m3", net, centred(x, y, VIA2 + 2 * M3_ENC[0], VIA2 + 2 * M3_ENC[1]))

    def licon_row(self, net, left, right, y, pitch=0.34):
        span = right - left - LICON
        count = int(span / pitch + 1e-9) + 1
        start = (left + right) / 2 - (count - 1) * pitch / 2
        for i in range(count):
            self.cut("licon", net, start + i * pitch, y, LICON)
        self.rect("li", net, box(start - LICON / 2 - LI_ENC[1], y - LICON / 2,
                                 start + (count - 1) * pitch + LICON / 2 + LI_ENC[1], y + LICON / 2))
        return [start + i * pitch for i in range(count)]

    def mcon_row(self, net, left, right, y, pitch=0.38):
        span = right - left - MCON
        count = int(span / pitch + 1e-9) + 1
        start = (left + right) / 2 - (count - 1) * pitch / 2
        xs = [start + i * pitch for i in range(count)]
        for x in xs:
            self.cut("mcon", net, x, y, MCON)
        self.rect("m1", net, box(min(xs) - MCON / 2 - M1_ENC[1], y - MCON / 2 - M1_ENC[0],
                                 max(xs) + MCON / 2 + M1_ENC[1], y + MCON / 2 + M1_ENC[0]))

    def tap_row(self, net, left, right, y):
        height = LICON + 2 * 0.04
        self.layout.add_shape(layer=PRIMS["difftap"], net=self.net(net),
                              shape=box(left, y - height / 2, right, y + height / 2))
        return self.licon_row(net, left + 0.12, right - 0.12, y)

    def tap_column(self, net, x, bottom, top, pitch=0.34):
        width = LICON + 2 * 0.04
        self.layout.add_shape(layer=PRIMS["difftap"], net=self.net(net),
                              shape=box(x - width / 2, bottom, x + width / 2, top))
        span = top - bottom - 2 * 0.06 - LICON
        count = int(span / pitch + 1e-9) + 1
        start = (bottom + top) / 2 - (count - 1) * pitch / 2
        ys = [start + i * pitch for i in range(count)]
        for y in ys:
            self.cut("licon", net, x, y, LICON)
        self.rect("li", net, box(x - LICON / 2, ys[0] - LICON / 2 - LI_ENC[1],
                                 x + LICON / 2, ys[-1] + LICON / 2 + LI_ENC[1]))
        return ys


def export_raw(library, path):
    layout = export2db(library, gds_layers=sky130.gds_layers, merge=False, add_pin_label=True)
    layout.write(str(path))
    return layout


def new_library(name):
    return _library.Library(name=name, tech=TECH)
