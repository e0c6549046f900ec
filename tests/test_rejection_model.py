import json
import math

import pytest

from model.rejection import (CODES, ModelError, Pair, Side, cm_to_dm, dm_transconductance, null_code,
                             read_parameters, rejection_db)

FTONE = 30e6


def side(scale=1.0, gm=100e-6, eta=0.2, c_gs=0.0, c_c=0.0, gds=0.0, c_dg=0.0):
    """A side with reciprocal gate-source charge, so C_i = c_gs + c_c, and a drain held at AC ground."""
    return Side(gm=gm * scale, gmb=eta * gm * scale, gds=gds * scale,
                c_gg=c_gs * scale, c_gs=-c_gs * scale, c_gd=0.0,
                c_sg=-c_gs * scale, c_ss=c_gs * scale, c_sd=0.0,
                c_dg=c_dg * scale, c_ds=-c_dg * scale, c_dd=0.0, c_js=0.0, c_jd=0.0,
                r_c=1e-3, c_c=c_c, g_f=1e6, c_f=0.0)


def pair(wide, narrow, g_ss=0.0, c_tail=0.0, r_source=1e-3, wiring=()):
    return Pair(wide, narrow, g_ss=g_ss, c_tail=c_tail, r_source=r_source, wiring=tuple(wiring))


def test_no_imbalance_gives_no_cm_to_dm():
    same = side(c_gs=200e-15, c_c=300e-15, gds=2e-6, c_dg=-30e-15)
    balanced = pair(same, same, g_ss=3e-6, c_tail=100e-15, r_source=50,
                    wiring=[("source", "ground", 30e-15), ("gate_p", "drain_p", 1.6e-15),
                            ("gate_n", "drain_n", 1.6e-15)])
    assert abs(cm_to_dm(balanced, FTONE)) < 1e-20
    assert abs(dm_transconductance(balanced, FTONE)) > 1e-4


@pytest.mark.parametrize("g_ss", [0.1e-6, 0.2e-6])
def test_floor_without_capacitors(g_ss):
    imbalance, eta = 1e-3, 0.25
    floor = cm_to_dm(pair(side(1 + imbalance, eta=eta), side(eta=eta), g_ss=g_ss), 1e3)
    assert abs(floor) == pytest.approx(imbalance * g_ss / (2 * (1 + eta)), rel=2e-3)
    assert abs(floor.imag) < 1e-6 * abs(floor)


@pytest.mark.parametrize("wide", ["p", "n"])
def test_quadrature_vanishes_where_c_s_is_eta_c_i(wide):
    imbalance, eta, c_gs, c_c = 0.01, 0.2, 200e-15, 300e-15
    sides = [side(1 + imbalance, eta=eta, c_gs=c_gs, c_c=c_c), side(eta=eta, c_gs=c_gs, c_c=c_c)]
    if wide == "n":
        sides.reverse()
    c_i = (2 + imbalance) * c_gs + 2 * c_c

    def quadrature(c_s):
        return cm_to_dm(pair(*sides, c_tail=c_s), FTONE).imag

    below, at, above = quadrature(0.5 * eta * c_i), quadrature(eta * c_i), quadrature(1.5 * eta * c_i)
    assert below * above < 0
    assert abs(at) < 1e-6 * abs(below)
    # the wider side decides the sign
    assert (below > 0) == (wide == "p")


def test_dm_transconductance_is_the_pair_gm():
    value = dm_transconductance(pair(side(gm=150e-6), side(gm=150e-6), g_ss=3e-6, r_source=50), 1e3)
    assert abs(value) == pytest.approx(150e-6, rel=1e-3)


def test_rejection_db_of_a_known_ratio():
    imbalance, eta, g_ss = 1e-3, 0.25, 0.1e-6
    known = pair(side(1 + imbalance, eta=eta), side(eta=eta), g_ss=g_ss)
    expected = 20 * math.log10(abs(dm_transconductance(known, 1e3)) / (imbalance * g_ss / (2 * (1 + eta))))
    assert rejection_db(known, 1e3) == pytest.approx(expected, abs=0.05)


def test_null_code_picks_the_least_and_breaks_ties_toward_8():
    values = [float(16 - code) for code in range(CODES)]
    assert null_code(values) == 15
    assert null_code(values[::-1]) == 0
    tie = [1.0] * CODES
    assert null_code(tie) == 8
    tie = [2.0] * CODES
    tie[6] = tie[10] = 1.0
    assert null_code(tie) == 10
    with pytest.raises(ModelError):
        null_code(values[:-1])
    with pytest.raises(ModelError):
        null_code([math.nan] + values[1:])


def entries(scale=1.0):
    values = side(scale, c_gs=200e-15, c_c=300e-15).__dict__
    return {key: value for key, value in values.items()}


def parameter_file(tmp_path, change=None):
    code_entry = {"p": entries(1.01), "n": entries(), "g_ss": 3e-6, "c_tail": 100e-15, "r_source": 50,
                  "wiring": [["source", "ground", 3e-14]]}
    data = {"corner": "tt_1v80_27", "ftone": 30e6, "fhigh": 100e6,
            "imbalance": {"p": [json.loads(json.dumps(code_entry)) for _ in range(CODES)],
                          "n": [json.loads(json.dumps(code_entry)) for _ in range(CODES)]}}
    if change:
        change(data)
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(data))
    return path


def test_parameter_file_reads(tmp_path):
    data = read_parameters(parameter_file(tmp_path))
    assert data["ftone"] == 30e6
    assert len(data["imbalance"]["p"]) == CODES
    assert data["imbalance"]["p"][3].p.gm == pytest.approx(101e-6)


@pytest.mark.parametrize("change", [
    lambda data: data["imbalance"]["p"][5]["p"].pop("c_dg"),
    lambda data: data["imbalance"]["n"][0].pop("g_ss"),
    lambda data: data["imbalance"]["p"][2]["n"].update(gm=float("nan")),
    lambda data: data["imbalance"]["p"][2]["n"].update(c_ss=float("inf")),
    lambda data: data["imbalance"]["p"][2]["n"].update(gds="2e-6"),
    lambda data: data["imbalance"]["p"][2]["n"].update(gds=True),
    lambda data: data["imbalance"]["p"][2]["n"].update(extra=1.0),
    lambda data: data["imbalance"]["p"][2].update(wiring=[["source", "nowhere", 1e-15]]),
    lambda data: data["imbalance"]["p"][2].update(wiring=[["source", "ground"]]),
    lambda data: data["imbalance"]["p"].pop(),
    lambda data: data["imbalance"].pop("n"),
    lambda data: data.pop("ftone"),
    lambda data: data.update(fhigh=-1.0),
])
def test_parameter_file_with_a_bad_entry_is_an_error(tmp_path, change):
    with pytest.raises(ModelError):
        read_parameters(parameter_file(tmp_path, change))


def test_garbled_or_missing_parameter_file_is_an_error(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"corner": "tt_1v80_27", "ftone": 3')
    with pytest.raises(ModelError):
        read_parameters(garbled)
    with pytest.raises(ModelError):
        read_parameters(tmp_path / "absent.json")


def with_offset(data):
    data["offset"] = {"plus": json.loads(json.dumps(data["imbalance"]["p"])),
                      "minus": json.loads(json.dumps(data["imbalance"]["n"]))}


def test_parameter_file_reads_the_offset_cases(tmp_path):
    data = read_parameters(parameter_file(tmp_path, with_offset))
    assert set(data["offset"]) == {"plus", "minus"}
    assert data["offset"]["plus"][7].p.gm == pytest.approx(101e-6)
    assert "offset" not in read_parameters(parameter_file(tmp_path))


@pytest.mark.parametrize("change", [
    lambda data: data["offset"].pop("minus"),
    lambda data: data["offset"].update(up=data["offset"]["plus"]),
    lambda data: data["offset"]["plus"].pop(),
    lambda data: data["offset"]["minus"][4]["p"].update(gmb=float("nan")),
    lambda data: data.update(offset=[]),
])
def test_offset_cases_with_a_bad_entry_are_an_error(tmp_path, change):
    with pytest.raises(ModelError):
        read_parameters(parameter_file(tmp_path, lambda data: (with_offset(data), change(data))))
