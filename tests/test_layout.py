import importlib.util
import shutil
import subprocess
from pathlib import Path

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


def test_cc_resistors_are_straight_mirror_bodies(drawing):
    layout, cell = drawing.layout, drawing.cell
    _, devices = ota.read_devices()
    resistor = devices["xrcca"]
    bodies = db.Region(cell.begin_shapes_rec(layout.layer(*ota.LAYERS["poly_res"]))).merged()
    assert all(polygon.is_box() for polygon in bodies.each())
    boxes = sorted((box.left, box.width(), box.height()) for box in (polygon.bbox() for polygon in bodies.each()))
    expected = (round(resistor["w"] * 1000), round(resistor["l"] * 1000))
    assert len(boxes) == 2 and all((width, height) == expected for _, width, height in boxes)
    assert boxes[0][0] == -(boxes[1][0] + boxes[1][1])


def test_resistor_off_the_gate_or_plate_is_refused():
    devices = {"xrcca": {"name": "xrcca", "model": "res_high_po", "nets": ["inp", "cca", "vss"], "w": 0.69, "l": 3.0},
               "xrccb": {"name": "xrccb", "model": "res_high_po", "nets": ["inn", "ccb", "vss"], "w": 0.69, "l": 3.0}}
    ota.pair_off(dict(devices, xtl0=device("xtl0", ["cs", "bt", "vdd", "vdd"]),
                      xtl1=device("xtl1", ["cs", "bt", "vdd", "vdd"])))
    ota.check_resistor(devices, "xrcca", "inp", "cca")
    with pytest.raises(ValueError):
        ota.check_resistor(devices, "xrcca", "inp", "cs")
    devices["xrccb"]["nets"] = ["inn", "cca", "vss"]
    with pytest.raises(ValueError):
        ota.check_resistor(devices, "xrcca", "inp", "cca")
    devices["xrcca"]["w"] = 1.41
    with pytest.raises(ValueError):
        ota.check_resistor(devices, "xrcca", "inp", "cca")


def test_tail_diode_splits_into_two_equal_fingers():
    assert ota.half_finger(device("xpdt", ["bt", "bt", "vdd", "vdd"], width=48.0))["w"] == 24.0
    with pytest.raises(ValueError):
        ota.half_finger(device("xpdt", ["bt", "bt", "vdd", "vdd"], width=4.005))



def shapes(drawing):
    layout, cell = drawing.layout, drawing.cell
    return {(info.layer, info.datatype): db.Region(cell.begin_shapes_rec(layout.layer(info))).merged()
            for info in layout.layer_infos()}


@pytest.mark.parametrize("fault", ["well_tap_vdd", "cc_to_vss", "cmfb_sense_swapped"])
def test_fault_patch_applies_and_still_draws(fault, drawing, tmp_path):
    root = Path(__file__).resolve().parent.parent
    for folder in ("layout", "spice"):
        shutil.copytree(root / folder, tmp_path / folder)
    patch = root / "tests/faults" / f"{fault}.patch"
    result = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(patch)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "fuzz" not in result.stdout and "offset" not in result.stdout, result.stdout

    spec = importlib.util.spec_from_file_location(f"ota_{fault}", tmp_path / "layout/ota.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    nominal, patched = shapes(drawing), shapes(module.build())
    assert any(not (nominal.get(key, db.Region()) ^ region).is_empty() for key, region in patched.items())
