import re
import subprocess
import sys
from pathlib import Path

import pytest

from itaki import netlist

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def read(name):
    return (CASES / name).read_text()


def pair_values(text, gate, key):
    """Values of one parameter on the pair devices whose gate is on one net, in um or um^2."""
    _, body = netlist.cell_body(netlist.split_statements(text.splitlines(keepends=True)))
    values = []
    for device in netlist.pair_devices(body, gate):
        if key in ("as", "ad"):
            value = netlist.parse_number(device.parameters[key])[0]
            values.append(value * 1e12 if value <= 1e-6 else value)
        else:
            values.append(netlist.micrometres(device.parameters[key]))
    return values


# imbalance

@pytest.mark.parametrize("case", ["ota_pair.spice", "ota_continuation.spice", "ota_extracted.spice"])
@pytest.mark.parametrize("side, scaled, kept", [("p", "inp", "inn"), ("n", "inn", "inp")])
def test_netlist_imbalance_scales_one_side(case, side, scaled, kept):
    text = read(case)
    result, width = netlist.imbalance(text, side, 0.01)
    assert width == pytest.approx(4.04)
    assert pair_values(result, scaled, "w") == pytest.approx([4.04] * 8)
    assert pair_values(result, kept, "w") == pytest.approx([4.0] * 8)
    assert pair_values(result, scaled, "as") == pytest.approx([1.16 * 1.01] * 8)
    assert pair_values(result, kept, "as") == pytest.approx([1.16] * 8)
    assert pair_values(result, scaled, "ps") == pytest.approx([8.58 + 0.08] * 8)
    assert len(result.splitlines()) == len(text.splitlines())


def test_netlist_imbalance_keeps_the_written_form():
    result, _ = netlist.imbalance(read("ota_continuation.spice"), "p", 0.01)
    assert "+ w=4.04u l=0.6u nf=1 $ w=9 in a comment is not a parameter" in result
    assert "+ ps=8.66u pd=8.66u ; so is ps=1 here" in result
    result, _ = netlist.imbalance(read("ota_extracted.spice"), "p", 0.01)
    assert "w=4040000u l=600000u" in result
    assert "ad=0p pd=0u" in result


def test_netlist_imbalance_two_fingers_per_device():
    text = read("ota_nf2.spice")
    result, width = netlist.imbalance(text, "n", 0.01)
    assert width == pytest.approx(4.04)
    assert pair_values(result, "inn", "w") == pytest.approx([8.08] * 4)
    assert pair_values(result, "inp", "w") == pytest.approx([8.0] * 4)
    assert pair_values(result, "inn", "pd") == pytest.approx([8.58 + 0.16] * 4)
    assert "W = 8.08e-06 L = 0.6e-6 NF = 2" in result


def test_netlist_imbalance_negative_fraction():
    result, width = netlist.imbalance(read("ota_pair.spice"), "p", -0.01)
    assert width == pytest.approx(3.96)
    assert pair_values(result, "inp", "w") == pytest.approx([3.96] * 8)


def test_netlist_imbalance_leaves_other_cells_and_devices_alone():
    text = read("ota_pair.spice")
    result, _ = netlist.imbalance(text, "p", 0.01)
    changed = [(a, b) for a, b in zip(text.splitlines(), result.splitlines()) if a != b]
    assert len(changed) == 8
    assert all(a.startswith("xmp") for a, _ in changed)
    assert "xmc1 ctl inp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 " in result


def test_netlist_new_width_near_a_bin_edge_fails():
    # 2.93 um is 2.3 % below the 3 um edge; 1 % more lands within 2 % of it
    text = read("ota_bin_edge.spice")
    with pytest.raises(netlist.NetlistError, match="bin edge"):
        netlist.imbalance(text, "p", 0.01)
    _, width = netlist.imbalance(text, "p", -0.01)
    assert width == pytest.approx(2.9007)


@pytest.mark.parametrize("width", ["2.96", "0.55", "1.01", "6.9"])
def test_netlist_old_width_near_a_bin_edge_fails(width):
    text = read("ota_pair.spice").replace("xmn3 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w=4", f"xmn3 fn inn cs vb sky130_fd_pr__pfet_01v8_lvt w={width}")
    with pytest.raises(netlist.NetlistError, match="bin edge"):
        netlist.imbalance(text, "p", 0.001)


def test_netlist_no_pair_fails():
    with pytest.raises(netlist.NetlistError, match="no sky130_fd_pr__pfet_01v8_lvt"):
        netlist.imbalance(read("ota_no_pair.spice"), "p", 0.01)


def test_netlist_unequal_sides_fail():
    text = read("ota_pair.spice")
    lines = [line for line in text.splitlines(keepends=True) if not line.startswith("xmn7 ")]
    with pytest.raises(netlist.NetlistError, match="8 .inp. and 7 .inn."):
        netlist.imbalance("".join(lines), "p", 0.01)
    with pytest.raises(netlist.NetlistError, match="8 .inp. and 7 .inn."):
        netlist.imbalance("".join(lines), "n", 0.01)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda t: t.replace(".subckt ota ", ".subckt ota2 "), "no subckt ota"),
        (lambda t: t.replace("vdd vss inp inn outp", "vdd vss inp in_n outp"), "no port inn"),
        (lambda t: t.replace("xmp2 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4", "xmp2 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w={4}"), "cannot read"),
        (lambda t: t.replace("xmp2 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt w=4 ", "xmp2 fp inp cs vb sky130_fd_pr__pfet_01v8_lvt "), "no W"),
        (lambda t: t.replace("xmp2 fp inp cs vb", "xmp2 fp inp cs"), "needs 4 nodes"),
        (lambda t: t.replace(".ends\n\n.subckt cmfb", "\n.subckt cmfb").replace(".ends\n", ""), "no .ends"),
        (lambda t: "+ w=4\n" + t, "continuation"),
    ],
)
def test_netlist_garbled_input_fails(edit, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.imbalance(edit(read("ota_pair.spice")), "p", 0.01)


@pytest.mark.parametrize("side, fraction", [("x", 0.01), ("inp", 0.01), ("p", -1.0), ("p", float("nan"))])
def test_netlist_bad_arguments_fail(side, fraction):
    with pytest.raises(netlist.NetlistError):
        netlist.imbalance(read("ota_pair.spice"), side, fraction)


# Cc removal

@pytest.mark.parametrize("case", ["ota_pair.spice", "ota_continuation.spice", "ota_nf2.spice", "ota_extracted.spice"])
def test_netlist_remove_cc(case):
    text = read(case)
    result, names = netlist.remove_cc(text)
    assert len(names) == 2
    _, body = netlist.cell_body(netlist.split_statements(result.splitlines(keepends=True)))
    caps = [s for s in body if s.model == netlist.CAP_MODEL]
    assert all(not {"inp", "inn"} & set(s.nodes) for s in caps)
    assert len(caps) == len([s for s in netlist.cell_body(netlist.split_statements(text.splitlines(keepends=True)))[1] if s.model == netlist.CAP_MODEL]) - 2
    assert not re.search(r"^\+ *(cs )?sky130_fd_pr__cap_mim_m3_1 w=5", result, re.M)
    assert pair_values(result, "inp", "w") == pair_values(text, "inp", "w")


def test_netlist_remove_cc_keeps_everything_else():
    text = read("ota_pair.spice")
    result, names = netlist.remove_cc(text)
    assert names == ["xcc1", "xcc2"]
    assert [line for line in text.splitlines() if not line.startswith("xcc")] == result.splitlines()
    assert "xcs cs vss sky130_fd_pr__cap_mim_m3_1" in result


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda t: t.replace("xcc2 cs inn", "xcc2 cs vss"), "found xcc1$"),
        (lambda t: t.replace("xcs cs vss", "xcs inn vss"), "found xcc1, xcc2, xcs"),
        (lambda t: t.replace("xcc2 cs inn", "xcc2 cs inp"), "not one Cc on each"),
        (lambda t: t.replace(".subckt ota ", ".subckt opamp "), "no subckt ota"),
    ],
)
def test_netlist_remove_cc_wrong_count_fails(edit, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.remove_cc(edit(read("ota_pair.spice")))


def test_netlist_remove_cc_without_cc_fails():
    with pytest.raises(netlist.NetlistError, match="found none"):
        netlist.remove_cc(read("ota_no_pair.spice"))


# command line

def run_cli(*arguments):
    return subprocess.run(
        [sys.executable, "-m", "itaki.netlist", *map(str, arguments)], cwd=ROOT, capture_output=True, text=True
    )


def test_netlist_cli_imbalance(tmp_path):
    target = tmp_path / "ota.spice"
    result = run_cli("imbalance", CASES / "ota_pair.spice", target, "--side", "n", "--fraction", "0.01")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "finger_width_um = 4.04"
    assert pair_values(target.read_text(), "inn", "w") == pytest.approx([4.04] * 8)


def test_netlist_cli_remove_cc(tmp_path):
    target = tmp_path / "ota.spice"
    result = run_cli("remove-cc", CASES / "ota_pair.spice", target)
    assert result.returncode == 0, result.stderr
    assert "xcc1" not in target.read_text()


@pytest.mark.parametrize(
    "arguments",
    [
        ("imbalance", CASES / "ota_bin_edge.spice", "OUT", "--side", "p", "--fraction", "0.01"),
        ("imbalance", CASES / "missing.spice", "OUT", "--side", "p", "--fraction", "0.01"),
        ("imbalance", CASES / "ota_pair.spice", "OUT", "--side", "p"),
        ("imbalance", CASES / "ota_pair.spice", "OUT", "--side", "q", "--fraction", "0.01"),
        ("remove-cc", CASES / "ota_no_pair.spice", "OUT"),
    ],
)
def test_netlist_cli_failures(tmp_path, arguments):
    target = tmp_path / "ota.spice"
    result = run_cli(*[target if a == "OUT" else a for a in arguments])
    assert result.returncode != 0
    assert not target.exists()
    assert "finger_width_um" not in result.stdout


def series_cc(text):
    return (text.replace("xcc1 inp cs", "xr1 inp ca vss sky130_fd_pr__res_high_po w=0.69 l=3\nxcc1 cs ca")
                .replace("xcc2 cs inn", "xr2 inn cb vss sky130_fd_pr__res_high_po w=0.69 l=3\nxcc2 cs cb"))


def test_netlist_remove_cc_through_series_resistor():
    text = series_cc(read("ota_pair.spice"))
    result, names = netlist.remove_cc(text)
    assert names == ["xcc1", "xcc2"]
    assert "xr1 inp ca vss" in result and "xr2 inn cb vss" in result
    assert "xcs cs vss sky130_fd_pr__cap_mim_m3_1" in result


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda t: t.replace("xr2 inn cb", "xr2 inp cb"), "not one Cc on each"),
        (lambda t: t.replace("xr2 inn cb", "xr2 fn cb"), "found xcc1$"),
    ],
)
def test_netlist_remove_cc_series_resistor_faults(edit, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.remove_cc(edit(series_cc(read("ota_pair.spice"))))


def test_netlist_remove_cc_finds_a_cc_whatever_its_top_plate():
    text = series_cc(read("ota_pair.spice")).replace("xcc2 cs cb", "xcc2 vss cb")
    _, names = netlist.remove_cc(text)
    assert names == ["xcc1", "xcc2"]


# gate offset

OFFSET_NETLISTS = [ROOT / "spice" / "ota.spice", CASES / "model" / "ota_extracted.spice"]


def body_of(text):
    return netlist.cell_body(netlist.split_statements(text.splitlines(keepends=True)))[1]


@pytest.mark.parametrize("path, fingers", list(zip(OFFSET_NETLISTS, [6, 2])))
@pytest.mark.parametrize("side, gate, other", [("p", "inp", "inn"), ("n", "inn", "inp")])
def test_netlist_offset_moves_only_that_side_s_pair(path, fingers, side, gate, other):
    text = path.read_text()
    result = netlist.offset(text, side, 0.002)
    before, after = body_of(text), body_of(result)
    moved = {d.name for d in netlist.pair_devices(before, gate)}
    assert len(moved) == fingers

    assert {d.name for d in netlist.pair_devices(after, f"{gate}_offset")} == moved
    assert netlist.pair_devices(after, gate) == []
    assert [d.tokens for d in netlist.pair_devices(after, other)] == [d.tokens for d in netlist.pair_devices(before, other)]

    # every statement but the gates and the new source is untouched, the Cc branch included
    old = {s.name: s for s in before}
    added = [s for s in after if s.name not in old]
    assert [s.name for s in added] == [f"voffset_{gate}"]
    for statement in after:
        if statement.name in moved:
            expected = list(old[statement.name].tokens)
            expected[2] = f"{gate}_offset"
            assert statement.tokens == expected
        elif statement not in added:
            assert statement.tokens == old[statement.name].tokens
    resistors = [s for s in after if "res_" in s.model and gate in s.nodes]
    assert len(resistors) == 1
    assert len(result.splitlines()) == len(text.splitlines()) + 1


@pytest.mark.parametrize("side, gate", [("p", "inp"), ("n", "inn")])
@pytest.mark.parametrize("volts, written", [(0.002, "0.002"), (-0.002, "-0.002"), (1.5e-4, "0.00015")])
def test_netlist_offset_source_value_and_sign(side, gate, volts, written):
    result = netlist.offset(read("model/ota_extracted.spice"), side, volts)
    sources = [s for s in body_of(result) if s.name.lower().startswith("v")]
    # the positive node comes first, so the gates sit volts above the pin
    assert [s.tokens for s in sources] == [[f"voffset_{gate}", f"{gate}_offset", gate, "dc", written]]
    assert result.splitlines()[2] == f"voffset_{gate} {gate}_offset {gate} dc {written}"


DUMMY_MODELS = """\
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rg g 0 1meg
.ends
.subckt sky130_fd_pr__pfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rg g 0 1meg
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rg g 0 1meg
.ends
.subckt sky130_fd_pr__res_high_po_0p69 a b sub l=1
r a b 2k
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 a b w=1 l=1
c a b 1p
.ends
"""


@pytest.mark.parametrize("side, gate", [("p", "inp"), ("n", "inn")])
@pytest.mark.parametrize("volts", [0.002, -0.002])
def test_netlist_offset_in_ngspice(tmp_path, side, gate, volts):
    # every gate is a 1 Meg load to ground, so the source carries the moved gates' current alone
    (tmp_path / "ota.spice").write_text(netlist.offset(read("model/ota_extracted.spice"), side, volts))
    lines = ["* gate offset at the operating point", DUMMY_MODELS, ".include ota.spice",
             "vinp inp 0 0.5", "vinn inn 0 0.6",
             "xdut vdd vss inp inn outp outn vb vcm ib senp senn ota",
             ".control", "set num_threads=1", "op",
             f"print v(xdut.{gate}_offset) v({gate}) i(v.xdut.voffset_{gate})", ".endc", ".end"]
    (tmp_path / "offset.sp").write_text("\n".join(lines) + "\n")
    run = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    values = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", run.stdout, re.M)}
    pin = {"inp": 0.5, "inn": 0.6}[gate]
    assert values[f"v({gate})"] == pytest.approx(pin)
    assert values[f"v(xdut.{gate}_offset)"] == pytest.approx(pin + volts, abs=1e-9)
    assert abs(values[f"i(v.xdut.voffset_{gate})"]) == pytest.approx(2 * (pin + volts) / 1e6, rel=1e-6)


def test_netlist_offset_gate_on_a_continuation_line():
    text = read("ota_continuation.spice").replace("xmp0 fp inp\n+ cs vb", "xmp0 fp\n+ inp cs vb")
    result = netlist.offset(text, "p", 0.002)
    assert "xmp0 fp\n+ inp_offset cs vb" in result
    assert "$ w=9 in a comment is not a parameter" in result
    assert {d.name for d in netlist.pair_devices(body_of(result), "inp_offset")} == {f"xmp{k}" for k in range(8)}


def test_netlist_offset_leaves_other_cells_alone():
    result = netlist.offset(read("ota_pair.spice"), "p", 0.002)
    assert "xmc1 ctl inp vdd vdd sky130_fd_pr__pfet_01v8_lvt" in result
    assert "xcc1 inp cs sky130_fd_pr__cap_mim_m3_1" in result
    assert result.count("inp_offset") == 9


@pytest.mark.parametrize("side", ["x", "inp", "P", "", None])
def test_netlist_offset_unknown_side_fails(side):
    with pytest.raises(netlist.NetlistError, match="side must be"):
        netlist.offset(read("ota_pair.spice"), side, 0.002)


@pytest.mark.parametrize("volts", [float("nan"), float("inf"), -float("inf"), "0.002", None, True])
def test_netlist_offset_bad_value_fails(volts):
    with pytest.raises(netlist.NetlistError, match="not a finite number"):
        netlist.offset(read("ota_pair.spice"), "p", volts)


@pytest.mark.parametrize("side, gate", [("p", "inp"), ("n", "inn")])
def test_netlist_offset_without_pair_fails(side, gate):
    with pytest.raises(netlist.NetlistError, match=f"no sky130_fd_pr__pfet_01v8_lvt with its gate on {gate}"):
        netlist.offset(read("ota_no_pair.spice"), side, 0.002)


@pytest.mark.parametrize(
    "edit, side, message",
    [
        (lambda t: t.replace("X50 fn vcn outn", "X50 fn vcn inp_offset"), "p", "inp_offset already exists"),
        (lambda t: t.replace("Cw99 fn vss", "Cw99 inn_offset vss"), "n", "inn_offset already exists"),
        (lambda t: t.replace("vdd vss inp inn outp outn vb", "vdd vss inp inn outp outn inp_offset"), "p", "inp_offset already exists"),
        (lambda t: t.replace("Cw92 fn fp", "voffset_inn fn fp"), "n", "voffset_inn already exists"),
        (lambda t: t.replace(".subckt ota ", ".subckt ota2 "), "p", "no subckt ota"),
        (lambda t: t.replace(".ends", ""), "p", "no .ends"),
        (lambda t: t.replace("X18 cs inp fn vb", "X18 cs inp fn"), "p", "needs 4 nodes"),
    ],
)
def test_netlist_offset_bad_netlist_fails(edit, side, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.offset(edit(read("model/ota_extracted.spice")), side, 0.002)


def test_netlist_offset_node_name_in_another_cell_is_fine():
    text = read("ota_pair.spice").replace("xmc1 ctl inp vdd", "xmc1 ctl inp_offset vdd")
    result = netlist.offset(text, "p", 0.002)
    assert result.count("voffset_inp inp_offset inp dc 0.002") == 1


def test_netlist_cli_offset(tmp_path):
    target = tmp_path / "ota.spice"
    result = run_cli("offset", CASES / "ota_pair.spice", target, "--side", "n", "--volts", "-0.002")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "added voffset_inn inn_offset inn dc -0.002"
    assert "voffset_inn inn_offset inn dc -0.002\n" in target.read_text()
    assert {d.name for d in netlist.pair_devices(body_of(target.read_text()), "inn_offset")} == {f"xmn{k}" for k in range(8)}


@pytest.mark.parametrize(
    "arguments",
    [
        ("offset", CASES / "ota_pair.spice", "OUT", "--side", "q", "--volts", "0.002"),
        ("offset", CASES / "ota_pair.spice", "OUT", "--side", "p"),
        ("offset", CASES / "ota_pair.spice", "OUT", "--side", "p", "--volts", "nan"),
        ("offset", CASES / "ota_pair.spice", "OUT", "--side", "p", "--volts", "2mV"),
        ("offset", CASES / "ota_no_pair.spice", "OUT", "--side", "p", "--volts", "0.002"),
        ("offset", CASES / "missing.spice", "OUT", "--side", "p", "--volts", "0.002"),
    ],
)
def test_netlist_cli_offset_failures(tmp_path, arguments):
    target = tmp_path / "ota.spice"
    result = run_cli(*[target if a == "OUT" else a for a in arguments])
    assert result.returncode != 0
    assert not target.exists()
    assert "added" not in result.stdout
