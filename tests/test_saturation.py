import pytest

from itaki import saturation

CASE = "tests/cases/saturation/show.txt"


def margins():
    return saturation.folding_margins(saturation.read_show(open(CASE).read()))


def test_margins_of_the_folding_devices_only():
    values = margins()
    # the pair device xpa0 is no folding device and is left out, though it would fail
    assert len(values) == 4
    assert values["m.xf.xcore.xg1.xsfp0.msky130_"] == pytest.approx(0.165)
    assert values["m.xf.xcore.xg1.xncn1.msky130_"] == pytest.approx(0.050)
    # PMOS: magnitudes, so a negative Vds is no margin of -0.6 V
    assert values["m.xf.xcore.xg2.xtpp1.msky130_"] == pytest.approx(0.161)


def test_main_prints_worst_and_count(tmp_path, capsys):
    (tmp_path / "devices.txt").write_text(open(CASE).read())
    assert saturation.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    out = capsys.readouterr().out
    assert "folding_devices = 4" in out
    assert "folding_unsaturated = 0" in out
    assert "folding_margin_mv = 50.0" in out


@pytest.mark.parametrize("sink, cascode, unsaturated, worst_mv", [
    ("0.100000", "0.190000", 1, -115.0),
    ("0.300000", "0.100000", 1, -40.0),
    ("0.100000", "0.100000", 2, -115.0),
])
def test_unsaturated_devices_counted_in_both_orders(tmp_path, capsys, sink, cascode,
                                                     unsaturated, worst_mv):
    text = open(CASE).read().replace(
        "vds              0.380000              0.190000",
        f"vds              {sink}              {cascode}")
    (tmp_path / "devices.txt").write_text(text)
    assert saturation.main({"SIGNOFF_DIR": str(tmp_path)}) == 0
    out = capsys.readouterr().out
    assert f"folding_unsaturated = {unsaturated}" in out
    assert f"folding_margin_mv = {worst_mv:.1f}" in out


@pytest.mark.parametrize("text", [
    "",
    open(CASE).read().replace("0.380000", "nan"),
    open(CASE).read().replace("0.380000", "abc"),
    open(CASE).read().replace("      vdsat              0.234000              0.220000\n", ""),
    open(CASE).read().replace("0.380000              0.190000", "0.380000"),
])
def test_garbled_tables_fail(tmp_path, text):
    (tmp_path / "devices.txt").write_text(text)
    assert saturation.main({"SIGNOFF_DIR": str(tmp_path)}) == 1


def test_missing_file_fails(tmp_path):
    assert saturation.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert saturation.main({}) == 1
