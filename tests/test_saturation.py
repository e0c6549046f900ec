from pathlib import Path

import pytest

from itaki import saturation

CASES = Path(__file__).resolve().parent / "cases" / "saturation"
CASE = (CASES / "show.txt").read_text()


def write_tables(folder, code8=CASE, code0=CASE, code15=CASE, cells=(CASES / "cells_schematic.spice").read_text()):
    for name, text in (("devices.txt", code8), ("devices_code0.txt", code0), ("devices_code15.txt", code15),
                       ("cells.spice", cells)):
        if text is not None:
            (folder / name).write_text(text)


def figures(folder, capsys):
    assert saturation.main({"SIGNOFF_DIR": str(folder)}) == 0
    out = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines())}


def with_tail(text, first, second):
    """The case with G1's tail Vds set to first and G2's to second."""
    text = text.replace("-0.300000             -0.250000", f"-0.300000             {first}")
    return text.replace("-0.280000             -0.200000", f"-0.280000             {second}")


# names and groups

def test_names_come_from_the_model_column():
    names = [name for name, _ in saturation.read_show(CASE)]
    # both CMFB tails print as m.xf.xcore.xg1.xcm.xt in the device column
    assert "xf.xcore.xg1.xcm.xta" in names and "xf.xcore.xg1.xcm.xtb" in names
    # no colon in the model column, so the device column stands
    assert "m.xf.xcore.xvbgen.xin" in names


def test_groups_and_margins():
    groups = {group: dict((name, margin) for margin, name in margins)
              for group, margins in saturation.group_margins(saturation.read_show(CASE)).items()}
    # PMOS: magnitudes, so a Vds of -0.3 V is 0.18 V of margin and not -0.42 V
    assert groups["pair"] == pytest.approx({"xf.xcore.xg1.xpa0": 0.18, "xf.xcore.xg2.xpb3": 0.16})
    assert groups["tail"] == pytest.approx({"xf.xcore.xg1.xtl0": 0.15, "xf.xcore.xg2.xtl5": 0.09})
    assert groups["cmfb_tail"] == pytest.approx({"xf.xcore.xg1.xcm.xta": 0.18, "xf.xcore.xg1.xcm.xtb": 0.13})
    assert groups["folding"] == pytest.approx({"xf.xcore.xg1.xsfp0": 0.165, "xf.xcore.xg2.xncn1": 0.05})


def test_devices_outside_the_groups_are_left_out():
    # the decoder, the CMFB sense pair and vbgen's tail would all read unsaturated
    names = {name for margins in saturation.group_margins(saturation.read_show(CASE)).values()
             for _, name in margins}
    assert not any("xdec" in name or "xcm.xa" in name or "xvbgen" in name for name in names)


def test_ngspice_table_of_one_ota():
    # G4 of the filter at tt_1v80_27, as filter_ac wrote it
    groups = saturation.group_margins(saturation.read_show((CASES / "filter_tt.txt").read_text()))
    assert {group: len(margins) for group, margins in groups.items()} == {
        "pair": 12, "tail": 6, "cmfb_tail": 2, "folding": 24}
    assert min(groups["tail"])[0] == pytest.approx(0.340153 - 0.025119)
    assert min(groups["cmfb_tail"])[0] == pytest.approx(0.649412 - 0.225751)
    assert min(groups["folding"]) == (pytest.approx(0.233004 - 0.170329), "xf.xcore.xg4.xsfn0")


# figures

def test_main_prints_each_group(tmp_path, capsys):
    write_tables(tmp_path)
    values = figures(tmp_path, capsys)
    assert values == {
        "pair_margin_mv": 160.0, "pair_unsaturated": 0,
        "tail_margin_mv": 90.0, "tail_unsaturated": 0,
        "cmfb_tail_margin_mv": 130.0, "cmfb_tail_unsaturated": 0,
        "folding_margin_mv": 50.0, "folding_unsaturated": 0,
        "unsaturated": 0,
    }


@pytest.mark.parametrize("code0, code15, worst_mv", [
    (("-0.250000", "-0.150000"), ("-0.250000", "-0.170000"), 40.0),
    (("-0.250000", "-0.170000"), ("-0.250000", "-0.150000"), 40.0),
    (("-0.130000", "-0.200000"), ("-0.250000", "-0.150000"), 30.0),
    (("-0.250000", "-0.150000"), ("-0.130000", "-0.200000"), 30.0),
])
def test_least_tail_margin_over_codes_in_both_orders(tmp_path, capsys, code0, code15, worst_mv):
    write_tables(tmp_path, code0=with_tail(CASE, *code0), code15=with_tail(CASE, *code15))
    assert figures(tmp_path, capsys)["tail_margin_mv"] == pytest.approx(worst_mv)


@pytest.mark.parametrize("code0, code15, unsaturated, worst_mv", [
    (("-0.050000", "-0.200000"), ("-0.250000", "-0.200000"), 1, -50.0),
    (("-0.050000", "-0.200000"), ("-0.250000", "-0.050000"), 1, -60.0),
    (("-0.250000", "-0.200000"), ("-0.050000", "-0.050000"), 2, -60.0),
])
def test_unsaturated_tails_counted_at_the_worst_code(tmp_path, capsys, code0, code15, unsaturated, worst_mv):
    write_tables(tmp_path, code0=with_tail(CASE, *code0), code15=with_tail(CASE, *code15))
    values = figures(tmp_path, capsys)
    assert values["tail_unsaturated"] == unsaturated
    assert values["unsaturated"] == unsaturated
    assert values["tail_margin_mv"] == pytest.approx(worst_mv)


def test_unsaturated_summed_over_groups(tmp_path, capsys):
    text = with_tail(CASE, "-0.050000", "-0.200000").replace("0.190000", "0.100000")
    write_tables(tmp_path, code15=text)
    values = figures(tmp_path, capsys)
    assert values["tail_unsaturated"] == 1 and values["folding_unsaturated"] == 1
    assert values["folding_margin_mv"] == pytest.approx(-40.0)
    assert values["unsaturated"] == 2


# inputs that must fail

@pytest.mark.parametrize("text", [
    "",
    CASE.replace("0.380000", "nan"),
    CASE.replace("0.380000", "abc"),
    CASE.replace("      vdsat              0.120000              0.110000              0.140000\n", ""),
    CASE.replace("-0.280000             -0.200000", "-0.280000"),
    CASE.replace("        vds             -0.280000", "        vgs             -0.280000"),
    CASE + "Error: no such device\n",
    # no CMFB tail
    CASE.replace("xf.xcore.xg1.xcm.xta:", "xf.xcore.xg1.xcm.xa2:").replace("xf.xcore.xg1.xcm.xtb:", "xf.xcore.xg1.xcm.xb2:"),
])
def test_garbled_tables_fail(tmp_path, text):
    write_tables(tmp_path, code0=text)
    assert saturation.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_device_count_that_changes_with_the_code_fails(tmp_path):
    write_tables(tmp_path, code15=CASE + (CASES / "filter_tt.txt").read_text())
    with pytest.raises(saturation.SaturationError, match="counts differ"):
        saturation.summarise({code: saturation.read_show((tmp_path / name).read_text())
                              for code, name in saturation.TABLES.items()})
    assert saturation.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


@pytest.mark.parametrize("missing", ["code8", "code0", "code15", "cells"])
def test_missing_table_fails(tmp_path, missing):
    write_tables(tmp_path, **{missing: None})
    assert saturation.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_missing_folder_fails():
    assert saturation.main({}) == 1


# extracted core

EXTRACTED = (CASES / "cells_extracted.spice").read_text()


def test_extracted_devices_go_to_their_groups_by_nets():
    groups = saturation.extracted_groups(EXTRACTED)
    assert groups == {"x1": "pair", "x2": "pair", "x3": "tail", "x4": "cmfb_tail",
                      "x5": "folding", "x6": "folding", "x10": "folding"}


def test_schematic_cells_give_no_numbered_groups():
    assert saturation.extracted_groups((CASES / "cells_schematic.spice").read_text()) == {}


@pytest.mark.parametrize("text", ["", EXTRACTED + EXTRACTED, EXTRACTED.replace(".subckt ota ", ".subckt opamp ")])
def test_extracted_cells_without_one_ota_fail(text):
    with pytest.raises(saturation.SaturationError):
        saturation.extracted_groups(text)


def extracted_table(tail_vds_first, tail_vds_second):
    """A show table of two OTAs whose devices are numbered as in the extracted case."""
    names = ["xf.xcore.xg1.x1", "xf.xcore.xg1.x3", "xf.xcore.xg1.x4", "xf.xcore.xg1.x5",
             "xf.xcore.xg2.x3", "xf.xcore.xg2.x7"]
    vds = ["-0.400000", tail_vds_first, "-0.500000", "0.300000", tail_vds_second, "0.000000"]
    vdsat = ["0.100000", "0.150000", "0.200000", "0.100000", "0.150000", "0.300000"]
    width = 22
    lines = []
    for start in range(0, len(names), 3):
        chunk = slice(start, start + 3)
        lines.append("     device" + "".join(f" {('m.' + n)[:21]:>{width - 1}}" for n in names[chunk]))
        lines.append("      model" + "".join(f" {n + ':':>{width - 1}}" for n in names[chunk]))
        lines.append("        vds" + "".join(f" {v:>{width - 1}}" for v in vds[chunk]))
        lines.append("      vdsat" + "".join(f" {v:>{width - 1}}" for v in vdsat[chunk]))
        lines.append("")
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("first, second, worst_mv", [
    ("-0.250000", "-0.300000", 100.0),
    ("-0.300000", "-0.250000", 100.0),
    ("-0.120000", "-0.300000", -30.0),
])
def test_extracted_tail_margin_in_both_orders(tmp_path, capsys, first, second, worst_mv):
    table = extracted_table(first, second)
    write_tables(tmp_path, code8=table, code0=table, code15=table, cells=EXTRACTED)
    values = figures(tmp_path, capsys)
    assert values["tail_margin_mv"] == pytest.approx(worst_mv)
    assert values["pair_margin_mv"] == pytest.approx(300.0)
    assert values["unsaturated"] == (1 if worst_mv < 0 else 0)
