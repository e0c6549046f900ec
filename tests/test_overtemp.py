import pytest

from itaki.overtemp import CODES, OvertempError, markdown, once_trimmed, point_of, read_run

CASES = ("p", "n", "plus", "minus")


def log(kept, rejection, drop=None, extra=""):
    """A model bench log with a rejection curve for every case and its kept code."""
    lines = []
    for case in CASES:
        for code in range(CODES):
            if (case, code) != drop:
                lines.append(f"rej_transistor_{case}_code{code} = {rejection(case, code):.3f}")
            lines.append(f"rej_model_{case}_code{code} = 1.000")
        lines.append(f"null_code_transistor_{case} = {kept[case]}")
        lines.append(f"null_code_model_{case} = 3")
    return "\n".join(lines) + "\n" + extra


def peak(centre, height):
    return lambda case, code: height - abs(code - centre[case])


def test_reads_curves_and_kept_codes():
    centre = {"p": 12, "n": 11, "plus": 13, "minus": 2}
    run = read_run(log(centre, peak(centre, 100.0)), "a")
    assert run["kept"] == centre
    assert run["rejection"]["minus"][2] == pytest.approx(100.0)
    assert run["rejection"]["p"][0] == pytest.approx(88.0)


@pytest.mark.parametrize("text", [
    log(dict.fromkeys(CASES, 5), peak(dict.fromkeys(CASES, 5), 90.0), drop=("plus", 7)),
    log(dict.fromkeys(CASES, 5), peak(dict.fromkeys(CASES, 5), 90.0)).replace("null_code_transistor_n = 5\n", ""),
    log(dict.fromkeys(CASES, 5), peak(dict.fromkeys(CASES, 5), 90.0)).replace("rej_transistor_p_code3 = 88.000", "rej_transistor_p_code3 = nan"),
    log(dict.fromkeys(CASES, 5), peak(dict.fromkeys(CASES, 5), 90.0)).replace("rej_transistor_p_code3 = 88.000", "rej_transistor_p_code3 = 8x"),
    log(dict.fromkeys(CASES, 5), peak(dict.fromkeys(CASES, 5), 90.0), extra="rej_transistor_p_code3 = 1.0\n"),
    log(dict.fromkeys(CASES, 5), peak(dict.fromkeys(CASES, 5), 90.0)).replace("null_code_transistor_p = 5", "null_code_transistor_p = 16"),
    "",
])
def test_missing_or_garbled_logs_fail(text):
    with pytest.raises(OvertempError):
        read_run(text, "a")


def test_trimmed_once_reads_the_trim_points_code_and_the_worse_case():
    trim = {"p": 12, "n": 12, "plus": 13, "minus": 13}
    hot = {"p": 15, "n": 14, "plus": 9, "minus": 10}
    runs = {(27.0, 1.8): read_run(log(trim, peak(trim, 100.0)), "a"),
            (125.0, 1.62): read_run(log(hot, lambda case, code: 90.0 - abs(code - hot[case]) - (case == "n")), "b")}
    rows = once_trimmed(runs, (27.0, 1.8))
    assert [(row["temp"], row["vdd"]) for row in rows] == [(27.0, 1.8), (125.0, 1.62)]
    hot_row = rows[1]
    # side n is 1 dB lower everywhere, so it decides the width figures
    assert hot_row["width"]["once"] == pytest.approx(90.0 - 2 - 1)
    assert hot_row["width"]["search"] == pytest.approx(89.0)
    assert hot_row["offset"]["once"] == pytest.approx(90.0 - 4)
    assert hot_row["offset"]["search"] == pytest.approx(90.0)
    assert hot_row["width"]["codes"] == (15, 14)
    assert rows[0]["width"]["once"] == rows[0]["width"]["search"] == pytest.approx(100.0)
    assert "| 125 C, 1.62 V | 87.0 dB | 89.0 dB (15, 14) | 86.0 dB | 90.0 dB (9, 10) |" in markdown(rows, (27.0, 1.8), "tt")


def test_the_trim_point_must_be_there():
    kept = dict.fromkeys(CASES, 8)
    with pytest.raises(OvertempError):
        once_trimmed({(125.0, 1.8): read_run(log(kept, peak(kept, 90.0)), "a")}, (27.0, 1.8))


def test_point_from_the_folder_name():
    assert point_of("build/x/tt_1v80_27_temp_-40.0_vdd_1.62") == (-40.0, 1.62)
    with pytest.raises(OvertempError):
        point_of("build/x/tt_1v80_27")
