import math

import pytest

from itaki import sizing

DEVICE = {"eta": 0.25, "cgs_ff": 120.0, "cgb_ff": 0.0, "cgd_ff": 12.0, "cs_ff": 150.0,
          "cc_drawn_ff": 0.0, "output_junction_ff": 30.0, "cmfb_sense_ff": 20.0,
          "wire_ff": 20.0}


def test_g_at_the_target_frequency():
    # 2 pi 4.77 MHz sqrt(6.35 pF 12.7 pF)
    assert sizing.size(4.77e6, DEVICE)["G"] == pytest.approx(269.1e-6, rel=2e-4)


def test_g_scales_with_frequency():
    low, high = sizing.size(2.5e6, DEVICE), sizing.size(5e6, DEVICE)
    assert high["G"] == pytest.approx(2 * low["G"], rel=1e-12)
    assert high["drawn"] == low["drawn"] and high["Cc"] == low["Cc"]


def test_butterworth_response():
    sizes = sizing.size(5e6, DEVICE)
    w0 = sizes["G"] / math.sqrt(sizes["C1"] * sizes["C2"])
    assert w0 / (2 * math.pi) == pytest.approx(5e6, rel=1e-12)
    assert math.sqrt(sizes["C1"] / sizes["C2"]) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


def test_cc_from_the_null_condition():
    # 150 fF / (2 x 0.25) - 120 fF
    assert sizing.size(5e6, DEVICE)["Cc"] == pytest.approx(180e-15, rel=1e-12)
    halved = dict(DEVICE, eta=0.125)
    assert sizing.size(5e6, halved)["Cc"] == pytest.approx(480e-15, rel=1e-12)


def test_drawn_capacitors():
    sizes = sizing.size(5e6, DEVICE)
    # node 1: 2 x (180 + 120 + 12) + 3 x 30 + 3 x 20 + 20 = 794 fF
    assert sizes["drawn"]["C1"] == pytest.approx(6.35e-12 - 794e-15, rel=1e-12)
    # node 2: 312 + 30 + 20 + 20 + 500 = 882 fF
    assert sizes["drawn"]["C2"] == pytest.approx(12.7e-12 - 882e-15, rel=1e-12)


def test_drawn_cc_and_gate_body_load():
    # node 1: 2 x (300 + 120 + 40 + 12) + 3 x 30 + 3 x 20 + 20 = 1114 fF
    sizes = sizing.size(5e6, dict(DEVICE, cc_drawn_ff=300.0, cgb_ff=40.0))
    assert sizes["Cc"] == pytest.approx(180e-15, rel=1e-12)
    assert sizes["drawn"]["C1"] == pytest.approx(6.35e-12 - 1114e-15, rel=1e-12)


def test_committed_device_data_reads():
    assert set(sizing.load_device_data()) == set(DEVICE)


@pytest.mark.parametrize("fc", [0, -5e6, "abc", "", "nan", "inf", None])
def test_bad_frequency_fails(fc):
    with pytest.raises(sizing.SizingError):
        sizing.size(fc, DEVICE)


@pytest.mark.parametrize("fc", ["0", "-1", "five"])
def test_command_exits_nonzero_on_bad_frequency(fc, capsys):
    assert sizing.main(["--fc", fc]) != 0
    assert capsys.readouterr().out == ""


def test_command_prints_the_sizes(capsys, tmp_path):
    path = tmp_path / "device_data.toml"
    path.write_text("".join(f"{key} = {value}\n" for key, value in DEVICE.items()))
    assert sizing.main(["--fc", "4.77e6", "--device-data", str(path)]) == 0
    out = capsys.readouterr().out
    assert "G   269.15 uS" in out and "Cc  180.0 fF" in out
    assert "C1 drawn 5.5560 pF" in out and "C2 drawn 11.8180 pF" in out


@pytest.mark.parametrize("text", [
    "eta = 0.25\n",
    "eta = 0.25\ncgs_ff = 120.0\ncgb_ff = 0\ncgd_ff = 12.0\ncs_ff = 150.0\ncc_drawn_ff = 0\n"
    "output_junction_ff = 30.0\ncmfb_sense_ff = 20.0\nwire_ff = 'twenty'\n",
    "eta = 0.0\ncgs_ff = 120.0\ncgb_ff = 0\ncgd_ff = 12.0\ncs_ff = 150.0\ncc_drawn_ff = 0\n"
    "output_junction_ff = 30.0\ncmfb_sense_ff = 20.0\nwire_ff = 20.0\n",
    "eta = [\n",
])
def test_bad_device_data_fails(text, tmp_path):
    path = tmp_path / "device_data.toml"
    path.write_text(text)
    with pytest.raises(sizing.SizingError):
        sizing.load_device_data(path)


def test_cgs_beyond_the_null_fails():
    with pytest.raises(sizing.SizingError):
        sizing.size(5e6, dict(DEVICE, cgs_ff=400.0))
