# ------------------------------------------------------------------------------
# test_postprocess.py: finishing of the raw PDKMaster GDS
# ------------------------------------------------------------------------------

import struct
import subprocess
import sys

import klayout.db as kdb
import pytest

from conftest import ROOT, box_region, gds_records, read_gds, region, same, um
from irvane.layout import postprocess as pp
from irvane.layout.layers import (DIFF, LI, LI_PIN, LICON, LVTN, MCON, MET1, MET1_PIN, MET2,
                                  MET3, NPC, NSDM, NWELL, POLY, PSDM, TAP)
from irvane.layout.layers import BOUNDARY as BND
from irvane.layout.postprocess import PostprocessError, finish

BOUNDARY = (0, 0, 3, 4)

# nfet_01v8_lvt as PDKMaster draws it (w 0.42, l 0.15)
NFET_DIFF    = (0.675, 0.79, 1.325, 1.21)
NFET_POLY    = (0.925, 0.66, 1.075, 1.34)
NFET_GATE    = (0.925, 0.79, 1.075, 1.21)
IMPLANT_NEAR = (0.855, 0.72, 1.145, 1.28)   # 0.07 around the gate
IMPLANT_FAR  = (0.55, 0.665, 1.45, 1.335)   # 0.125 around diff


def lvt_nfet(dx=0.0, dy=0.0):
    def mv(b):
        return (b[0] + dx, b[1] + dy, b[2] + dx, b[3] + dy)
    return [
        (DIFF, mv(NFET_DIFF)), (POLY, mv(NFET_POLY)),
        (NSDM, mv(IMPLANT_NEAR)), (NSDM, mv(IMPLANT_FAR)),
        (LVTN, mv(IMPLANT_NEAR)), (LVTN, mv(IMPLANT_FAR)),
    ]


def poly_contact(x, y):
    """A licon 0.17 x 0.17 centred at (x, y) on a poly pad 0.05 around it."""
    h = 0.085
    return [(LICON, (x - h, y - h, x + h, y + h)),
            (POLY, (x - h - 0.05, y - h - 0.05, x + h + 0.05, y + h + 0.05))]


def run(gds, tmp_path, boundary=BOUNDARY, **kwargs):
    raw = gds(cell="cell", **kwargs)
    out = tmp_path / "out.gds"
    report = finish(raw, out, "cell", boundary)
    name, layers = read_gds(out)
    assert name == "cell"
    return report, layers


def drc_clean(r, space, width):
    return r.space_check(um(space)).is_empty() and r.width_check(um(width)).is_empty()


# ------------------------------------------------------------------------------
# taps
# ------------------------------------------------------------------------------

def test_tap_on_diff_moves_to_tap(gds, tmp_path):
    tap = (2.175, 0.795, 2.425, 1.205)
    report, layers = run(gds, tmp_path, boxes=[(DIFF, tap), (PSDM, (2.05, 0.67, 2.55, 1.33))])
    assert region(layers, DIFF).is_empty()
    assert same(region(layers, TAP), box_region(tap))
    assert same(region(layers, PSDM), box_region((2.05, 0.67, 2.55, 1.33)))
    assert report.taps_moved == 1


def test_diffusion_under_gate_stays(gds, tmp_path):
    report, layers = run(gds, tmp_path, boxes=lvt_nfet())
    assert same(region(layers, DIFF), box_region(NFET_DIFF))
    assert region(layers, TAP).is_empty()
    assert report.taps_moved == 0


def test_diffusion_drawn_in_pieces_stays_whole(gds, tmp_path):
    # A contact landing drawn as its own box belongs to the transistor's
    # diffusion and must not become tap.
    landing = (0.5, 0.85, 0.8, 1.15)
    _, layers = run(gds, tmp_path, boxes=lvt_nfet() + [(DIFF, landing)])
    assert same(region(layers, DIFF), box_region(NFET_DIFF, landing))
    assert region(layers, TAP).is_empty()


@pytest.mark.parametrize("gap, moved", [
    (0.005, True),   # one grid step from poly
    (0.0, False),    # abutting poly
    (-0.005, False), # one grid step over poly
])
def test_diffusion_near_poly(gds, tmp_path, gap, moved):
    poly = (1.0, 1.0, 1.15, 2.0)
    d = (1.15 + gap, 1.2, 1.6 + gap, 1.8)
    report, layers = run(gds, tmp_path, boxes=[(POLY, poly), (DIFF, d)])
    if moved:
        assert region(layers, DIFF).is_empty()
        assert same(region(layers, TAP), box_region(d))
        assert report.taps_moved == 1
    else:
        assert same(region(layers, DIFF), box_region(d))
        assert region(layers, TAP).is_empty()
        assert report.taps_moved == 0


def test_diffusion_touching_poly_at_a_corner_stays(gds, tmp_path):
    _, layers = run(gds, tmp_path, boxes=[(POLY, (1.0, 1.0, 1.15, 2.0)),
                                          (DIFF, (1.15, 2.0, 1.6, 2.5))])
    assert not region(layers, DIFF).is_empty()
    assert region(layers, TAP).is_empty()


def test_existing_tap_is_kept_and_merged(gds, tmp_path):
    _, layers = run(gds, tmp_path, boxes=[(TAP, (2.0, 2.0, 2.3, 2.5)),
                                          (DIFF, (2.3, 2.0, 2.6, 2.5))])
    assert same(region(layers, TAP), box_region((2.0, 2.0, 2.6, 2.5)))
    assert region(layers, TAP).count() == 1


# ------------------------------------------------------------------------------
# npc
# ------------------------------------------------------------------------------

def test_poly_contact_gets_npc_with_0p1_enclosure(gds, tmp_path):
    diff_contact = [(DIFF, (2.0, 0.5, 2.5, 1.0)), (LICON, (2.165, 0.665, 2.335, 0.835))]
    report, layers = run(gds, tmp_path, boxes=poly_contact(1.0, 2.0) + diff_contact)
    npc = region(layers, NPC)
    assert same(npc, box_region((0.815, 1.815, 1.185, 2.185)))  # licon grown by 0.1
    # enclosure of exactly 0.1
    licon = box_region((0.915, 1.915, 1.085, 2.085))
    assert (licon.sized(um(0.1)) - npc).is_empty()
    assert not (licon.sized(um(0.105)) - npc).is_empty()
    assert report.poly_contacts == 1
    # no npc on the diffusion contact
    assert (npc & box_region((2.0, 0.5, 2.5, 1.0))).is_empty()


def test_no_npc_without_poly_contacts(gds, tmp_path):
    _, layers = run(gds, tmp_path, boxes=lvt_nfet())
    assert NPC not in layers


@pytest.mark.parametrize("npc_gap, merged", [(0.26, True), (0.28, False), (0.27, False)])
def test_npc_gap_merged_below_0p27(gds, tmp_path, npc_gap, merged):
    # npc boxes 0.37 wide, npc_gap apart
    x1 = 0.585
    x2 = round(x1 + 0.37 + npc_gap, 3)
    report, layers = run(gds, tmp_path, boxes=poly_contact(x1, 2.0) + poly_contact(x2, 2.0))
    npc = region(layers, NPC)
    a = (x1 - 0.185, 1.815, x1 + 0.185, 2.185)
    b = (x2 - 0.185, 1.815, x2 + 0.185, 2.185)
    if merged:
        assert npc.count() == 1
        assert same(npc, box_region((a[0], 1.815, b[2], 2.185)))
    else:
        assert npc.count() == 2
        assert same(npc, box_region(a, b))
    assert drc_clean(npc, 0.27, 0.27)
    assert report.npc_polygons == npc.count()


@pytest.mark.parametrize("gap_x, shift_y", [
    (0.26, 0.36),   # side by side, 0.01 overlap in y
    (0.10, 0.47),   # corner to corner, 0.10 x 0.10 apart (0.14 diagonally)
    (0.20, 0.57),   # corner to corner, 0.20 x 0.20 apart (0.28 diagonally)
])
def test_npc_offset_contacts_leave_no_sliver(gds, tmp_path, gap_x, shift_y):
    # second npc box gap_x right and shift_y up
    x1, y1 = 0.6, 1.0
    x2, y2 = round(x1 + 0.37 + gap_x, 3), round(y1 + shift_y, 3)
    _, layers = run(gds, tmp_path, boxes=poly_contact(x1, y1) + poly_contact(x2, y2))
    npc = region(layers, NPC)
    a = box_region((x1 - 0.185, y1 - 0.185, x1 + 0.185, y1 + 0.185))
    b = box_region((x2 - 0.185, y2 - 0.185, x2 + 0.185, y2 + 0.185))
    assert ((a + b) - npc).is_empty()
    assert drc_clean(npc, 0.27, 0.27)

    # vertices on grid
    grid = um(0.005)
    for p in npc.each():
        for pt in p.each_point_hull():
            assert pt.x % grid == 0 and pt.y % grid == 0


def test_npc_notch_filled(gds, tmp_path):
    # contacts in an L around a notch under 0.27
    centres = [(0.6, 1.0), (0.97, 1.0), (0.6, 1.37), (1.2, 1.6)]
    boxes = [b for x, y in centres for b in poly_contact(x, y)]
    report, layers = run(gds, tmp_path, boxes=boxes)
    npc = region(layers, NPC)
    assert report.poly_contacts == 4
    for x, y in centres:
        assert (box_region((x - 0.185, y - 0.185, x + 0.185, y + 0.185)) - npc).is_empty()

    # the 0.23 um gaps to the fourth contact are bridged into one shape
    assert npc.count() == 1
    assert (box_region((0.785, 1.185, 1.015, 1.415)) - npc).is_empty()
    assert drc_clean(npc, 0.27, 0.27)


@pytest.mark.parametrize("gap, fails", [(0.085, True), (0.09, False)])
def test_npc_too_near_gate_fails(gds, tmp_path, gap, fails):
    y = round(NFET_GATE[3] + gap + 0.185, 3)    # npc bottom edge `gap` above the gate
    boxes = lvt_nfet() + poly_contact(1.0, y)
    if fails:
        with pytest.raises(PostprocessError, match=r"npc\.4"):
            run(gds, tmp_path, boxes=boxes)
    else:
        _, layers = run(gds, tmp_path, boxes=boxes)
        assert not region(layers, NPC).is_empty()


# ------------------------------------------------------------------------------
# lvtn
# ------------------------------------------------------------------------------

def test_lvt_gate_gets_0p18_lvtn_enclosure(gds, tmp_path):
    raw = lvt_nfet()
    lvtn_raw = box_region(IMPLANT_NEAR, IMPLANT_FAR)
    gate = box_region(NFET_GATE)
    # PDKMaster leaves only 0.125 along the width
    assert not (gate.sized(um(0.18)) - lvtn_raw).is_empty()
    report, layers = run(gds, tmp_path, boxes=raw)
    lvtn = region(layers, LVTN)
    assert (gate.sized(um(0.18)) - lvtn).is_empty()        # >= 0.18 on every side
    assert not (gate.sized(um(0.185)) - lvtn).is_empty()    # and not more than needed
    assert (lvtn_raw - lvtn).is_empty()                     # nothing taken away
    assert same(lvtn, lvtn_raw + gate.sized(um(0.18)))
    assert lvtn.count() == 1
    assert report.lvt_gates == 1
    # nsdm left as drawn
    assert same(region(layers, NSDM), lvtn_raw)


def test_regular_gate_gets_no_lvtn(gds, tmp_path):
    boxes = [(DIFF, NFET_DIFF), (POLY, NFET_POLY), (NSDM, IMPLANT_FAR)]
    report, layers = run(gds, tmp_path, boxes=boxes)
    assert LVTN not in layers
    assert report.lvt_gates == 0


# pfet_01v8 as PDKMaster draws it (w 0.42, l 0.15), in its own n-well
PFET_DIFF  = (0.675, 2.79, 1.325, 3.21)
PFET_POLY  = (0.925, 2.66, 1.075, 3.34)
PFET_PSDM  = (0.55, 2.665, 1.45, 3.335)
PFET_NWELL = (0.3, 2.3, 1.7, 3.7)


@pytest.mark.parametrize("marks", [(PSDM, NWELL), (PSDM,), (NWELL,)])
def test_pfet_under_lvtn_fails(gds, tmp_path, marks):
    shapes = {PSDM: PFET_PSDM, NWELL: PFET_NWELL}
    boxes = [(DIFF, PFET_DIFF), (POLY, PFET_POLY), (LVTN, (0.7, 2.6, 1.3, 3.4))]
    boxes += [(layer, shapes[layer]) for layer in marks]
    with pytest.raises(PostprocessError, match=r"pfet gate\(s\) under lvtn.*\(0\.925, 2\.790"):
        run(gds, tmp_path, boxes=boxes)


def test_pfet_beside_lvtn_passes(gds, tmp_path):
    # lvtn one grid step clear of the gate
    boxes = [(DIFF, PFET_DIFF), (POLY, PFET_POLY), (PSDM, PFET_PSDM), (NWELL, PFET_NWELL),
             (LVTN, (1.08, 2.6, 1.5, 3.4))]
    report, layers = run(gds, tmp_path, boxes=boxes)
    assert report.lvt_gates == 0
    assert same(region(layers, LVTN), box_region((1.08, 2.6, 1.5, 3.4)))


def test_lvtn_growth_over_regular_gate_fails(gds, tmp_path):
    # regular-Vt gate 0.05 above the lvtn
    boxes = lvt_nfet() + [(DIFF, (0.675, 1.385, 1.325, 1.81)), (POLY, (0.925, 1.36, 1.075, 1.9))]
    with pytest.raises(PostprocessError, match="regular-Vt"):
        run(gds, tmp_path, boxes=boxes)


def test_lvtn_growth_past_boundary_fails(gds, tmp_path):
    # drawn lvtn fits, the 0.18 enclosure does not
    with pytest.raises(PostprocessError, match="grows past the boundary.*125/44"):
        run(gds, tmp_path, boundary=(0.55, 0.63, 1.45, 1.36), boxes=lvt_nfet())


# ------------------------------------------------------------------------------
# boundary, copying, flattening
# ------------------------------------------------------------------------------

def test_boundary_written(gds, tmp_path):
    _, layers = run(gds, tmp_path, boundary=(0, 0, 2.88, 3.33), boxes=lvt_nfet())
    bnd = region(layers, BND)
    assert bnd.count() == 1
    assert bnd.bbox() == kdb.Box(0, 0, 2880, 3330)
    assert same(bnd, box_region((0, 0, 2.88, 3.33)))


def test_old_boundary_replaced(gds, tmp_path):
    _, layers = run(gds, tmp_path, boxes=[(BND, (0.5, 0.5, 1, 1))])
    assert same(region(layers, BND), box_region(BOUNDARY))


def test_boundary_off_grid_fails(gds, tmp_path):
    with pytest.raises(PostprocessError, match="grid"):
        run(gds, tmp_path, boundary=(0, 0, 2.001, 3), boxes=lvt_nfet())


def test_empty_boundary_fails(gds, tmp_path):
    with pytest.raises(PostprocessError, match="empty boundary"):
        run(gds, tmp_path, boundary=(1, 0, 1, 3), boxes=lvt_nfet())


def test_other_layers_labels_and_pins_untouched(gds, tmp_path):
    boxes = lvt_nfet() + [
        (NWELL, (0.2, 2.2, 1.8, 3.8)), (PSDM, (0.5, 2.5, 1.5, 3.5)),
        (LI, (0.1, 0.1, 0.5, 3.0)), (LI_PIN, (0.1, 0.1, 0.5, 0.6)),
        (MET1, (2.0, 0.0, 3.0, 4.0)), (MET1_PIN, (2.0, 0.0, 3.0, 0.5)),
        (MET2, (2.5, 1, 2.9, 2)), (MET3, (0.1, 3.5, 2.9, 3.9)),
        (MCON, (0.2, 0.2, 0.37, 0.37)),
    ]
    texts = [(LI_PIN, "Q", (0.3, 0.35)), (MET1_PIN, "VDD", (2.5, 0.25))]
    _, layers = run(gds, tmp_path, boxes=boxes, texts=texts)
    for lp in (NWELL, PSDM, NSDM, LI, LI_PIN, MET1, MET1_PIN, MET2, MET3, MCON):
        want = box_region(*[b for l, b in boxes if l == lp])
        assert same(region(layers, lp), want), lp
    assert layers[LI_PIN][1] == [("Q", 300, 350)]
    assert layers[MET1_PIN][1] == [("VDD", 2500, 250)]
    assert set(layers) == {DIFF, POLY, NSDM, LVTN, NWELL, PSDM, LI, LI_PIN, MET1, MET1_PIN,
                           MET2, MET3, MCON, BND}


def test_labels_on_rewritten_layers_kept(gds, tmp_path):
    texts = [(DIFF, "d", (2.3, 1.0)), (TAP, "t", (0.3, 0.3)), (LVTN, "l", (1.0, 1.0))]
    _, layers = run(gds, tmp_path, boxes=lvt_nfet() + [(DIFF, (2.2, 0.8, 2.4, 1.2))],
                    texts=texts)
    assert layers[DIFF][1] == [("d", 2300, 1000)]
    assert layers[TAP][1] == [("t", 300, 300)]
    assert layers[LVTN][1] == [("l", 1000, 1000)]
    assert same(region(layers, TAP), box_region((2.2, 0.8, 2.4, 1.2)))


def test_hierarchy_flattened_to_named_cell(gds, tmp_path):
    raw = gds(cell="cell", boxes=[(POLY, (1.0, 1.0, 1.15, 2.0))],
              children=[("sub", [(DIFF, (0.1, 0.1, 0.6, 0.6)), (MET1, (0, 0, 0.5, 0.2))],
                         [(MET1_PIN, "A", (0.2, 0.1))], (1.5, 1.5))],
              extra_top=True)
    out = tmp_path / "out.gds"
    finish(raw, out, "cell", BOUNDARY)
    layout = kdb.Layout()
    layout.read(str(out))
    assert [c.name for c in layout.each_cell()] == ["cell"]
    _, layers = read_gds(out)
    assert same(region(layers, TAP), box_region((1.6, 1.6, 2.1, 2.1)))  # moved, placed
    assert same(region(layers, MET1), box_region((1.5, 1.5, 2.0, 1.7)))
    assert layers[MET1_PIN][1] == [("A", 1700, 1600)]


def gds_dates(path):
    """The twelve date words of every BGNLIB and BGNSTR record."""
    return [struct.unpack_from(">12h", payload) for kind, payload, _ in gds_records(path)
            if kind in (0x01, 0x05)]


def test_finished_gds_is_reproducible(gds, tmp_path):
    raw = gds(cell="cell", boxes=lvt_nfet() + poly_contact(1.0, 2.5) + [(DIFF, (2.2, 0.5, 2.6, 1))])
    finish(raw, tmp_path / "a.gds", "cell", BOUNDARY)
    finish(raw, tmp_path / "b.gds", "cell", BOUNDARY)
    assert (tmp_path / "a.gds").read_bytes() == (tmp_path / "b.gds").read_bytes()

    # Two writes within one second agree even with dates on, so the dates are read.
    assert gds_dates(raw)[0] != (0,) * 12
    assert gds_dates(tmp_path / "a.gds") == [(0,) * 12] * 2


# ------------------------------------------------------------------------------
# failures
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("lp, box", [
    (MET1, (2.5, 1.0, 3.005, 1.5)),     # one grid step past the right edge
    (DIFF, (-0.005, 1.0, 0.3, 1.5)),    # past the left edge
    (NWELL, (0.5, 3.5, 1.0, 4.005)),    # past the top
    (NSDM, (0.5, -0.005, 1.0, 0.5)),    # past the bottom
    (LVTN, (4.0, 5.0, 4.5, 5.5)),       # wholly outside
])
def test_shape_past_boundary_fails(gds, tmp_path, lp, box):
    raw = gds(cell="cell", boxes=lvt_nfet() + [(lp, box)])
    out = tmp_path / "out.gds"
    with pytest.raises(PostprocessError, match=rf"past the boundary.*{lp[0]}/{lp[1]}"):
        finish(raw, out, "cell", BOUNDARY)
    assert not out.exists()


def test_label_past_boundary_fails(gds, tmp_path):
    raw = gds(cell="cell", boxes=lvt_nfet(), texts=[(LI_PIN, "Q", (3.005, 1.0))])
    with pytest.raises(PostprocessError, match="past the boundary.*67/16"):
        finish(raw, tmp_path / "out.gds", "cell", BOUNDARY)


def test_shape_past_boundary_in_subcell_fails(gds, tmp_path):
    raw = gds(cell="cell", children=[("sub", [(MET1, (0, 0, 1.0, 0.2))], [], (2.005, 1.0))])
    with pytest.raises(PostprocessError, match="past the boundary"):
        finish(raw, tmp_path / "out.gds", "cell", BOUNDARY)


def test_shapes_on_the_boundary_edge_pass(gds, tmp_path):
    _, layers = run(gds, tmp_path, boxes=[(MET1, (0, 0, 3, 0.2)), (NWELL, (0, 3.0, 3, 4))])
    assert same(region(layers, MET1), box_region((0, 0, 3, 0.2)))


@pytest.mark.parametrize("content", [
    b"",
    b"this is not a GDS file\n" * 10,
    bytes(range(256)) * 4,
    b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 100,   # a GDS header, then garbage
])
def test_garbled_gds_fails(tmp_path, content):
    raw = tmp_path / "raw.gds"
    raw.write_bytes(content)
    out = tmp_path / "out.gds"
    with pytest.raises(PostprocessError, match="GDS"):
        finish(raw, out, "cell", BOUNDARY)
    assert not out.exists()


def test_truncated_gds_fails(gds, tmp_path):
    raw = gds(cell="cell", boxes=lvt_nfet())
    data = raw.read_bytes()
    raw.write_bytes(data[: len(data) // 2])
    with pytest.raises(PostprocessError, match="cannot read GDS"):
        finish(raw, tmp_path / "out.gds", "cell", BOUNDARY)


def test_missing_gds_fails(tmp_path):
    out = tmp_path / "out.gds"
    with pytest.raises(PostprocessError, match="not found"):
        finish(tmp_path / "nothing.gds", out, "cell", BOUNDARY)
    assert not out.exists()


def test_missing_cell_fails(gds, tmp_path):
    raw = gds(cell="cell", boxes=lvt_nfet())
    with pytest.raises(PostprocessError, match=r"no cell 'rf_stcell' \(cells: cell\)"):
        finish(raw, tmp_path / "out.gds", "rf_stcell", BOUNDARY)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def test_cli_main(gds, tmp_path, capsys):
    raw = gds(cell="cell", boxes=lvt_nfet() + poly_contact(1.0, 2.5))
    out = tmp_path / "out.gds"
    rc = pp.main([str(raw), str(out), "--cell", "cell", "--boundary", "0", "0", "3", "4"])
    assert rc == 0 and out.exists()
    assert "1 gate(s)" in capsys.readouterr().out
    rc = pp.main([str(raw), str(tmp_path / "o2.gds"), "--cell", "cell",
                  "--boundary", "0", "0", "1", "1"])
    assert rc == 1
    assert "past the boundary" in capsys.readouterr().err
    assert not (tmp_path / "o2.gds").exists()


def test_cli_module_exit_codes(gds, tmp_path):
    raw = gds(cell="cell", boxes=lvt_nfet())
    cmd = [sys.executable, "-m", "irvane.layout.postprocess"]
    ok = subprocess.run(cmd + [str(raw), str(tmp_path / "o.gds"), "--cell", "cell",
                               "--boundary", "0", "0", "3", "4"],
                        cwd=ROOT, capture_output=True, text=True)
    assert ok.returncode == 0, ok.stderr
    bad = subprocess.run(cmd + [str(tmp_path / "none.gds"), str(tmp_path / "p.gds"),
                                "--cell", "cell", "--boundary", "0", "0", "3", "4"],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0
    assert "not found" in bad.stderr


# ------------------------------------------------------------------------------
# a real PDKMaster export
# ------------------------------------------------------------------------------

def test_real_pdkmaster_export(real_export, tmp_path):
    raw = real_export

    _, before = read_gds(raw)
    assert TAP not in before and NPC not in before and BND not in before  # the defects

    out = tmp_path / "inv.gds"
    report = finish(raw, out, "inv", BOUNDARY)
    assert report.taps_moved == 1 and report.poly_contacts == 1 and report.lvt_gates == 1
    _, layers = read_gds(out)
    diff, poly = region(layers, DIFF), region(layers, POLY)
    assert diff.count() == 2 and diff.not_interacting(poly).is_empty()
    assert same(region(layers, TAP), region(before, DIFF).not_interacting(poly))
    poly_licon = region(layers, LICON).overlapping(poly)
    assert (poly_licon.sized(um(0.1)) - region(layers, NPC)).is_empty()
    gates = diff & poly
    lvt = gates.overlapping(region(before, LVTN))
    assert lvt.count() == 1
    assert (lvt.sized(um(0.18)) - region(layers, LVTN)).is_empty()
    assert (gates - lvt).overlapping(region(layers, LVTN)).is_empty()  # the pfet stays
    assert same(region(layers, BND), box_region(BOUNDARY))
    assert layers[LI_PIN][1] == [("A", 1000, 2000)]
    for lp in (NWELL, NSDM, PSDM, LI, LI_PIN, MCON):
        assert same(region(layers, lp), region(before, lp)), lp
