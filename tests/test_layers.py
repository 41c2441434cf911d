# ------------------------------------------------------------------------------
# test_layers.py: the layer table against the PDKMaster GDS map
# ------------------------------------------------------------------------------

import pytest

from irvane.layout import layers

# table name and PDKMaster name; tap and npc are missing from that map
PDKMASTER_NAMES = {
    "NWELL": "nwm", "DIFF": "difftap", "NSDM": "nsdm", "PSDM": "psdm", "LVTN": "lvtn",
    "POLY": "poly", "LICON": "licon", "LI": "li", "LI_PIN": "li.pin", "MCON": "mcon",
    "MET1": "m1", "MET1_PIN": "m1.pin", "VIA": "via", "MET2": "m2", "MET2_PIN": "m2.pin",
    "VIA2": "via2", "MET3": "m3", "MET3_PIN": "m3.pin", "VIA3": "via3", "MET4": "m4",
    "MET4_PIN": "m4.pin", "VIA4": "via4", "MET5": "m5", "BOUNDARY": "prBoundary",
}


@pytest.fixture(scope="module")
def gds_map():
    from c4m.pdk import sky130
    return sky130.gds_layers


@pytest.mark.parametrize("name", sorted(PDKMASTER_NAMES))
def test_layer_matches_pdkmaster(gds_map, name):
    assert getattr(layers, name) == tuple(gds_map[PDKMASTER_NAMES[name]])


def test_every_layer_is_compared_or_known_missing():
    table = {name for name in dir(layers) if name.isupper() and isinstance(getattr(layers, name), tuple)}
    assert table == set(PDKMASTER_NAMES) | {"TAP", "NPC"}


def test_layers_outside_the_map():
    # tap 65/44 and npc 95/20 from the sky130A GDS layer list
    assert layers.TAP == (65, 44)
    assert layers.NPC == (95, 20)
    assert (layers.DRAWN, layers.PIN) == (20, 16)
