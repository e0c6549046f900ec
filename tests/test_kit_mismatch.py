import math
import os
import re
from pathlib import Path

import pytest

from itaki import kit_mismatch

KIT = Path(__file__).resolve().parent / "cases" / "mismatch" / "kit"
CONTINUOUS = KIT / "libs.tech" / "combined" / "continuous"
FILES = ["parameters_fet.spice", "parameters_cap.spice", "models_global.spice", "models_fet.spice",
         "models_capacitors.spice"]
PFET = "sky130_fd_pr__pfet_01v8_lvt"
NFET = "sky130_fd_pr__nfet_01v8"


def header(switch=0, factor=1, files=FILES, folder=CONTINUOUS):
    lines = ["* stand-in corner", f".param MC_MM_SWITCH={switch}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", f".param mismatch_factor={factor}"]
    lines += [f".include {folder / name}" for name in files]
    return "\n".join(lines) + "\n"


# threshold, continuous models

def test_threshold_sigma_scales_as_the_kit_says():
    sigma, path = kit_mismatch.threshold_sigma(header(), PFET, 4, 1)
    assert sigma == pytest.approx(1e-2 / 2, rel=1e-12)
    assert path == CONTINUOUS / "models_fet.spice"
    assert kit_mismatch.threshold_sigma(header(), PFET, 16, 1)[0] == pytest.approx(1e-2 / 4, rel=1e-12)
    assert kit_mismatch.threshold_sigma(header(), PFET, 4, 1, count=4)[0] == pytest.approx(1e-2 / 4, rel=1e-12)
    assert kit_mismatch.threshold_sigma(header(factor=2), PFET, 4, 1)[0] == pytest.approx(1e-2, rel=1e-12)


def test_threshold_sigma_keeps_the_kit_s_geometry_factor():
    # the device line scales swx_vth by (0.008*8/l+0.992), and the corner shift drops out
    sigma, _ = kit_mismatch.threshold_sigma(header(), NFET, 8, 3)
    assert sigma == pytest.approx(4e-3 / math.sqrt(24) * (0.008 * 8 / 3 + 0.992), rel=1e-12)


def test_threshold_sigma_ignores_the_header_switch():
    # the header runs without mismatch; the size is the sigma it would draw
    assert kit_mismatch.threshold_sigma(header(switch=1), PFET, 4, 1) == kit_mismatch.threshold_sigma(header(), PFET, 4, 1)


def test_capacitor_sigma_adds_dw():
    share, dw, path = kit_mismatch.capacitor_sigma(header(), 17.7, 17.7)
    assert dw == pytest.approx(0.25, rel=1e-9)
    assert share == pytest.approx(5e-3 / 17.95, rel=1e-9)
    assert path == CONTINUOUS / "models_capacitors.spice"
    assert kit_mismatch.capacitor_sigma(header(), 17.7, 17.7, count=4)[0] == pytest.approx(5e-3 / 17.95 / 2, rel=1e-9)


def test_real_kit_at_ss():
    root = Path(os.environ["PDK_ROOT"]) / "sky130A"
    continuous = root / kit_mismatch.CONTINUOUS
    text = header(files=["parameters_fet_ss.spice", "parameters_cap_high.spice", "models_global.spice",
                         "models_fet.spice", "models_capacitors.spice"], folder=continuous)
    assert kit_mismatch.threshold_sigma(text, PFET, 4, 1)[0] == pytest.approx(1.089e-2 / 2, rel=1e-9)
    geometry = (0.008 * 8 / 3 + 0.992) * (0.035 * 7 / 8 + 0.965) * (0.001 * 56 / 24 + 0.999)
    assert kit_mismatch.threshold_sigma(text, NFET, 8, 3)[0] == pytest.approx(3.356e-3 / math.sqrt(24) * geometry, rel=1e-9)
    share, dw, _ = kit_mismatch.capacitor_sigma(text, 27, 27)
    assert dw == pytest.approx(0.245, rel=1e-9)
    assert share == pytest.approx(4.7e-3 / 27.245, rel=1e-9)
    sigma, slope, _ = kit_mismatch.discrete_sigma(root, PFET, "ss", "toxe", 4, 1)
    assert (sigma, slope) == (pytest.approx(1.689e-2 / 2, rel=1e-9), f"{PFET}__toxe_slope2")


@pytest.mark.parametrize("edit, message", [
    (lambda t: t.replace(".param mismatch_factor=1\n", ""), "sets no mismatch_factor"),
    (lambda t: t.replace(".param MC_MM_SWITCH=0\n", ""), "sets no mc_mm_switch"),
    (lambda t: re.sub(r"\.include .*\n", "", t), "includes nothing from"),
    (lambda t: t.replace("models_fet.spice", "missing_fet.spice"), "missing"),
    (lambda t: t.replace(f".include {CONTINUOUS / 'models_fet.spice'}\n", ""), "models_fet.spice once"),
])
def test_threshold_sigma_bad_header_fails(edit, message):
    with pytest.raises(kit_mismatch.KitError, match=message):
        kit_mismatch.threshold_sigma(edit(header()), PFET, 4, 1)


def copy_kit(tmp_path, name, edit):
    folder = tmp_path / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    for path in CONTINUOUS.iterdir():
        text = path.read_text()
        (folder / path.name).write_text(edit(text) if path.name == name else text)
    return header(folder=folder)


@pytest.mark.parametrize("name, edit, model, message", [
    ("models_global.spice", lambda t: t.replace("+ sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt = 1.000e-02 ;  Pmos LowVt VT\n", ""),
     PFET, "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt is defined nowhere"),
    ("models_fet.spice", lambda t: t.replace("mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}\n.ends", "0}\n.ends"),
     PFET, "does not move"),
    ("models_fet.spice", lambda t: t.replace("+ delvto = {(sw", "+ delvto = {[sw"), PFET, "cannot read"),
    ("models_fet.spice", lambda t: t.replace("*(0.008*8/l+0.992)", "*foo(l)"), NFET, "cannot evaluate"),
    ("models_fet.spice", lambda t: t.replace(".ends sky130_fd_pr__pfet_01v8_lvt", ""), PFET, "no .ends"),
    ("models_fet.spice", lambda t: t.replace("+ delvto = {swx_vth", "+ deltox = {swx_vth"), NFET, "gives its device no delvto"),
    ("models_global.spice", lambda t: t + ".param sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc = {sw_vth0_sky130_fd_pr__pfet_01v8_lvt_mc}\n",
     PFET, "depends on itself"),
])
def test_threshold_sigma_bad_kit_fails(tmp_path, name, edit, model, message):
    text = copy_kit(tmp_path, name, edit)
    with pytest.raises(kit_mismatch.KitError, match=message):
        kit_mismatch.threshold_sigma(text, model, 4, 1)


def test_unknown_device_fails():
    with pytest.raises(kit_mismatch.KitError, match="no subckt sky130_fd_pr__pfet_01v8$"):
        kit_mismatch.threshold_sigma(header(), "sky130_fd_pr__pfet_01v8", 4, 1)


# binned models

@pytest.mark.parametrize("width, length, slope", [(4, 1, "toxe_slope2"), (4, 0.6, "toxe_slope2"),
                                                  (4, 1.2, "toxe_slope"), (4, 1.5, "toxe_slope"),
                                                  (5, 1.2, "toxe_slope")])
def test_discrete_sigma_takes_the_bin_ngspice_takes(width, length, slope):
    sigma, name, paths = kit_mismatch.discrete_sigma(KIT, PFET, "ss", "toxe", width, length)
    value = {"toxe_slope": 4e-3, "toxe_slope2": 1.6e-2}[slope]
    assert name == f"{PFET}__{slope}"
    assert sigma == pytest.approx(value / math.sqrt(width * length), rel=1e-9)
    assert [path.name for path in paths] == [f"{PFET}__ss.pm3.spice", f"{PFET}__mismatch.corner.spice"]


def test_discrete_vth0_is_in_volts():
    sigma, name, _ = kit_mismatch.discrete_sigma(KIT, PFET, "ss", "vth0", 4, 1)
    assert (sigma, name) == (pytest.approx(1.2e-2 / 2, rel=1e-9), f"{PFET}__vth0_slope")


@pytest.mark.parametrize("arguments, message", [
    ((PFET, "ss", "toxe", 8, 1.2), "0 bins hold W = 8 um"),
    ((PFET, "ss", "toxe", 6, 1.2), "names 2 slope parameters"),
    ((PFET, "ss", "vth0", 6, 1.2), "sets no vth0"),
    ((PFET, "ff", "toxe", 4, 1), "missing"),
    (("sky130_fd_pr__pfet_01v8", "ss", "toxe", 4, 1), "missing"),
])
def test_discrete_sigma_bad_input_fails(arguments, message):
    with pytest.raises(kit_mismatch.KitError, match=message):
        kit_mismatch.discrete_sigma(KIT, *arguments)


def test_overlapping_bins_fail():
    text = (KIT / kit_mismatch.DISCRETE / f"{PFET}__ss.pm3.spice").read_text()
    with pytest.raises(kit_mismatch.KitError, match="2 bins"):
        kit_mismatch.discrete_bin(text.replace("wmin = 5e-06 wmax = 7e-06", "wmin = 3e-06 wmax = 7e-06"), 4, 1.2)


# expressions

@pytest.mark.parametrize("text, draw, value", [
    ("{1+2*3}", 0, 7.0), ("'2^3'", 0, 8.0), ("-x/4", 0, -0.5), ("sqrt(x*8)", 0, 4.0),
    ("AGAUSS(1,0.5,2)", 1, 1.25), ("AGAUSS(1,0.5,2)", -1, 0.75), ("GAUSS(2,0.1,1)", 1, 2.2),
    ("exp(0)+abs(-x)+max(1,x)-min(1,x)", 0, 4.0), ("X*1e-6", 0, 2e-6),
])
def test_scope_evaluates(text, draw, value):
    assert kit_mismatch.Scope({}, {"x": 2}, draw).evaluate(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1u", "x if x else 1", "x.y", "os.system('x')", "[1]", "f(1)", "'a'"])
def test_scope_refuses_what_it_cannot_evaluate(text):
    with pytest.raises(kit_mismatch.KitError):
        kit_mismatch.Scope({}, {"x": 2}, 0).evaluate(text)


def test_statements_join_continuations_and_drop_comments():
    text = ".param a = 1 ; note\n* comment\n+ b = {a+1}\n\n.param c = 3 $ more\n"
    assert kit_mismatch.statements(text) == [".param a = 1 b = {a+1}", ".param c = 3"]
    assert kit_mismatch.top_parameters(text) == {"a": "1", "b": "{a+1}", "c": "3"}
