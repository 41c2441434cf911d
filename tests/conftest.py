# ------------------------------------------------------------------------------
# conftest.py: shared helpers for the layout tests
# ------------------------------------------------------------------------------

import os
import struct
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import klayout.db as kdb  # noqa: E402


def um(v):
    """Convert um to nm database units, exact on the 0.005 um grid."""
    return int(round(v * 1000))


def build_gds(path, cell="cell", boxes=(), texts=(), polygons=(), children=(),
              extra_top=False):
    """Write a GDS with 1 nm database units from shapes given in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)

    def fill(c, boxes, texts, polygons=()):
        for (ly, dt), (l, b, r, t) in boxes:
            c.shapes(layout.layer(ly, dt)).insert(kdb.Box(um(l), um(b), um(r), um(t)))
        for (ly, dt), pts in polygons:
            c.shapes(layout.layer(ly, dt)).insert(
                kdb.Polygon([kdb.Point(um(x), um(y)) for x, y in pts]))
        for (ly, dt), s, (x, y) in texts:
            c.shapes(layout.layer(ly, dt)).insert(kdb.Text(s, um(x), um(y)))

    fill(top, boxes, texts, polygons)
    for name, cboxes, ctexts, (dx, dy) in children:
        child = layout.create_cell(name)
        fill(child, cboxes, ctexts)
        top.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(um(dx), um(dy))))
    if extra_top:
        other = layout.create_cell(cell + "_other")
        fill(other, [((68, 20), (-50, -50, -40, -40))], [])
    layout.write(os.fspath(path))
    return path


def read_gds(path):
    """{(layer, datatype): (Region, [(string, x_nm, y_nm)])} of the single top cell."""
    layout = kdb.Layout()
    layout.read(os.fspath(path))
    tops = layout.top_cells()
    assert len(tops) == 1, [c.name for c in tops]
    cell = tops[0]
    out = {}
    for li in layout.layer_indexes():
        info = layout.get_info(li)
        region = kdb.Region()
        region.insert(cell.begin_shapes_rec(li))  # a flat copy, not tied to `layout`
        texts = []
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            if it.shape().is_text():
                t = it.shape().text.transformed(it.trans())
                texts.append((t.string, t.x, t.y))
            it.next()
        if region.is_empty() and not texts:
            continue
        out[(info.layer, info.datatype)] = (region, sorted(texts))
    return cell.name, out


def gds_records(path):
    """(record type, payload, end offset) of every record of a GDSII stream."""
    data = open(path, "rb").read()
    at = 0
    while at + 4 <= len(data):
        length, kind = struct.unpack_from(">HB", data, at)
        if length < 4:
            return
        yield kind, data[at + 4:at + length], at + length
        at += length


def edited_copy(source, target, layer_pair, change):
    """Copy of a finished GDS with `change` applied to a drawn layer and its pin layer,
    flattened, its labels kept."""
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    top.flatten(True)
    for layer in layer_pair:
        shapes = top.shapes(layout.layer(*layer))
        texts = [shape.text for shape in shapes.each() if shape.is_text()]
        edited = change(kdb.Region(shapes))
        shapes.clear()
        shapes.insert(edited)
        for text in texts:
            shapes.insert(text)
    layout.write(str(target))
    return target


def region(layers, lp):
    """The merged region of layer lp, empty when absent."""
    if lp in layers:
        return layers[lp][0].merged()
    return kdb.Region()


def box_region(*boxes):
    r = kdb.Region()
    for l, b, rr, t in boxes:
        r.insert(kdb.Box(um(l), um(b), um(rr), um(t)))
    return r.merged()


def same(a, b):
    """Two regions cover exactly the same area."""
    return (a ^ b).is_empty()


@pytest.fixture
def gds(tmp_path):
    """Build a GDS in tmp_path: gds(name, **build_gds kwargs) -> path."""
    def make(name="raw.gds", **kwargs):
        return build_gds(tmp_path / name, **kwargs)
    return make


@pytest.fixture(scope="session")
def real_export(tmp_path_factory):
    """Raw sky130A GDS of a small cell "inv" written by PDKMaster's export2db."""
    from c4m.pdk import sky130
    from pdkmaster.io.klayout import export2db
    from pdkmaster.technology import geometry as geo

    prims = sky130.tech.primitives
    ckt = sky130.cktfab.new_circuit(name="inv")
    n = ckt.instantiate(prims["nfet_01v8_lvt"], name="n", w=0.42, l=0.15)
    p = ckt.instantiate(prims["pfet_01v8"], name="p", w=0.42, l=0.15)
    a = ckt.new_net(name="A", external=True, childports=(n.ports["gate"], p.ports["gate"]))
    ckt.new_net(name="Y", external=True,
                childports=(n.ports["sourcedrain1"], p.ports["sourcedrain1"]))
    vss = ckt.new_net(name="VSS", external=True,
                      childports=(n.ports["sourcedrain2"], n.ports["bulk"]))
    ckt.new_net(name="VDD", external=True,
                childports=(p.ports["sourcedrain2"], p.ports["bulk"]))
    lay = sky130.layoutfab.new_circuitlayouter(
        circuit=ckt, boundary=geo.Rect(left=0, bottom=0, right=3, top=4))
    lay.place(n, x=1.0, y=1.0)
    lay.place(p, x=1.0, y=3.0)
    lay.add_wire(net=vss, wire=prims["licon"], x=2.3, y=1.0,
                 bottom=prims["difftap"], bottom_implant=prims["psdm"])
    lay.add_wire(net=a, wire=prims["licon"], x=1.0, y=2.0, bottom=prims["poly"])
    lay.add_wire(net=a, wire=prims["li"], pin=prims["li.pin"],
                 shape=geo.Rect(left=0.8, bottom=1.9, right=1.2, top=2.1))
    layout = export2db(lay.layout, gds_layers=sky130.gds_layers, cell_name="inv",
                       add_pin_label=True)
    raw = tmp_path_factory.mktemp("pdkmaster") / "inv.raw.gds"
    layout.write(str(raw))
    return raw


@pytest.fixture(scope="session")
def built_cells(tmp_path_factory):
    from irvane.layout import build

    out = tmp_path_factory.mktemp("cells")
    for name in build.GENERATORS:
        build.build(name, out)
    return out
