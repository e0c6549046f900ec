import pytest

from layout.coupling import (CouplingError, between, main, mirror_differences, read_capacitors, report,
                             spice_number, total)

CASES = "tests/cases/layout"


def load(name):
    with open(f"{CASES}/{name}") as handle:
        return read_capacitors(handle.read())


@pytest.mark.parametrize("text, value", [
    ("1.6f", 1.6e-15), ("0.10766p", 1.0766e-13), ("1.8247e-16", 1.8247e-16), ("10a", 1e-17),
    ("1.5pF", 1.5e-12), ("2meg", 2e6), ("3", 3.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1.6x", "", "f", "nan"])
def test_garbled_numbers_fail(text):
    with pytest.raises(CouplingError):
        spice_number(text)


def test_mirrored_halves_sum_in_both_orders():
    pairs = load("mirrored.spice")
    assert between(pairs, "fn", "inp") == pytest.approx(1.6e-15)
    assert between(pairs, "cs", "fn") == pytest.approx(2.6e-15)
    assert between(pairs, "fp", "cs") == pytest.approx(2.6e-15)
    assert total(pairs, "cs") == pytest.approx(31.2e-15)
    assert total(pairs, "fn") == pytest.approx(4.23e-15)
    assert total(pairs, "cca") == pytest.approx(10.12e-15)
    assert between(pairs, "cca", "fn") == pytest.approx(between(pairs, "fp", "ccb"))
    assert all(value == pytest.approx(0.0, abs=1e-24) for value in mirror_differences(pairs).values())


def test_worst_difference_in_both_orders():
    first = load("gate_drain_skew.spice")
    second = load("source_skew.spice")
    assert mirror_differences(first)["inp-fn vs inn-fp"] == pytest.approx(0.05e-15)
    assert mirror_differences(first)["cs-fn vs cs-fp"] == pytest.approx(-0.03e-15)
    assert mirror_differences(second)["cs-fn vs cs-fp"] == pytest.approx(-0.05e-15)
    for pairs in (first, second):
        assert "mirror_difference_ff = 0.05000" in report(pairs)


def test_plate_skew_is_caught_with_its_sign():
    pairs = load("plate_skew.spice")
    differences = mirror_differences(pairs)
    assert differences["cca-fn vs ccb-fp"] == pytest.approx(-0.04e-15)
    assert differences["cca-fp vs ccb-fn"] == pytest.approx(0.0, abs=1e-24)
    assert differences["inp-fn vs inn-fp"] == pytest.approx(0.0, abs=1e-24)
    lines = report(pairs)
    assert "mirror_difference_ff = 0.04000" in lines
    assert "c_ccb_fp_ff = 0.05000" in lines


def test_limit_sets_the_exit_status(monkeypatch):
    monkeypatch.setattr("sys.argv", ["coupling", f"{CASES}/gate_drain_skew.spice", "--limit", "0.02"])
    assert main() == 1
    monkeypatch.setattr("sys.argv", ["coupling", f"{CASES}/gate_drain_skew.spice", "--limit", "0.06"])
    assert main() == 0


@pytest.mark.parametrize("text", [
    "C0 inp fn\n",
    "C0 inp fn 1.6q\n",
    "C0 inp fn -1f\n",
    "C0 inp fn 1f\n+ 2f\n",
    "* no capacitors\nX0 a b c d model\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(CouplingError):
        read_capacitors(text)


@pytest.mark.parametrize("text", [
    "C0 inp fn 1f\nC1 inn fp 1f\n",
    "C0 inp fn 1f\nC1 inn fp 1f\nC2 cs fn 1f\nC3 cs fp 1f\n",
])
def test_missing_net_fails(text):
    with pytest.raises(CouplingError):
        mirror_differences(read_capacitors(text))


def test_missing_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr("sys.argv", ["coupling", str(tmp_path / "none.spice")])
    with pytest.raises(SystemExit):
        main()
