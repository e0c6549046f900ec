import klayout.db as db
import pytest

from layout import ota

LABEL_DATATYPES = (ota.TEXT_DATATYPE, ota.PIN_DATATYPE)


@pytest.fixture(scope="module")
def drawing():
    return ota.build()


def test_pair_cascodes_and_routing_are_mirror_images(drawing):
    layout, cell = drawing.layout, drawing.cell
    box = cell.bbox()
    floor = round(drawing.mirror_floor * 1000)
    above = db.Region(db.Box(box.left - 1000, floor, box.right + 1000, box.top + 1000))
    for info in layout.layer_infos():
        if info.datatype in LABEL_DATATYPES:
            continue
        region = db.Region(cell.begin_shapes_rec(layout.layer(info))).merged() & above
        mirrored = region.transformed(db.Trans(db.Trans.M90))
        assert (region ^ mirrored).is_empty(), f"layer {info} differs from its mirror image"


def test_every_port_is_labelled_on_metal(drawing):
    ports, _ = ota.read_devices()
    labelled = {text: layer for layer, text, _, _ in drawing.labels}
    assert set(ports) <= set(labelled)
    assert all(labelled[port].startswith("met") for port in ports)


def device(name, nets, width=4.0):
    return {"name": name, "model": "pfet_01v8_lvt", "nets": nets, "w": width, "l": 1.0}


def test_mirror_partner_with_other_nets_is_refused():
    devices = {"xpa0": device("xpa0", ["fn", "inp", "cs", "vb"]), "xpb0": device("xpb0", ["fn", "inn", "cs", "vb"]),
               "xtl0": device("xtl0", ["cs", "bp", "vdd", "vdd"]), "xtl1": device("xtl1", ["cs", "bp", "vdd", "vdd"])}
    assert ota.pair_off(devices) == ["xtl0"]
    assert devices["xpa0"]["partner"] == "xpb0" and devices["xtl0"]["partner"] == "xtl1"
    with pytest.raises(ValueError):
        ota.check_mirror(devices, "xpa0")
    devices["xpb0"]["nets"][0] = "fp"
    ota.check_mirror(devices, "xpa0")
    devices["xpb0"]["w"] = 4.04
    with pytest.raises(ValueError):
        ota.check_mirror(devices, "xpa0")


def test_odd_tail_or_lone_pair_device_is_refused():
    devices = {"xtl0": device("xtl0", ["cs", "bp", "vdd", "vdd"])}
    with pytest.raises(ValueError):
        ota.pair_off(devices)
    devices = {"xpa0": device("xpa0", ["fn", "inp", "cs", "vb"]), "xtl0": device("xtl0", ["cs", "bp", "vdd", "vdd"]),
               "xtl1": device("xtl1", ["cs", "bp", "vdd", "vdd"])}
    with pytest.raises(ValueError):
        ota.pair_off(devices)
