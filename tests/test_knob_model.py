import json
import math
from dataclasses import replace

import pytest

from model.rejection import (CODES, Knob, ModelError, Pair, Side, cm_to_dm, half_step_depth, knob_at,
                             read_knob, sign_change, two_step, with_cc_scale, with_rc)

FREQUENCIES = [1e6, 30e6]
IMBALANCE, ETA, G_SS = 1e-3, 0.25, 0.2e-6


def side(scale=1.0, gm=100e-6, c_gs=0.0, c_c=0.0, r_c=1e-3):
    return Side(gm=gm * scale, gmb=ETA * gm * scale, gds=0.0,
                c_gg=c_gs * scale, c_gs=-c_gs * scale, c_gd=0.0,
                c_sg=-c_gs * scale, c_ss=c_gs * scale, c_sd=0.0,
                c_dg=0.0, c_ds=0.0, c_dd=0.0, c_js=0.0, c_jd=0.0,
                r_c=r_c, c_c=c_c, g_f=1e6, c_f=0.0)


def floor(g):
    """In-phase CM-to-DM of a width imbalance with no capacitors, for a conductance g at the source."""
    return IMBALANCE * g / (2 * (1 + ETA))


def plain_pair(g_ss=G_SS, c_tail=0.0, knob=Knob()):
    return Pair(side(1 + IMBALANCE), side(), g_ss=g_ss, c_tail=c_tail, r_source=1e-3, knob=knob)


@pytest.mark.parametrize("g_knob", [-0.1e-6, 0.1e-6])
def test_knob_conductance_adds_to_the_tail(g_knob):
    value = cm_to_dm(plain_pair(knob=Knob(g_knob, 0.0)), 1e3)
    assert abs(value) == pytest.approx(abs(floor(G_SS + g_knob)), rel=2e-3)


def test_knob_cancelling_the_tail_leaves_no_in_phase_part():
    value = cm_to_dm(plain_pair(knob=Knob(-G_SS, 0.0)), 1e3)
    assert abs(value) < 1e-6 * floor(G_SS)


def test_knob_capacitance_counts_with_the_tail():
    c_gs, c_c = 200e-15, 300e-15
    c_i = (2 + IMBALANCE) * c_gs + 2 * c_c

    def quadrature(c_tail, c_knob):
        sides = side(1 + IMBALANCE, c_gs=c_gs, c_c=c_c), side(c_gs=c_gs, c_c=c_c)
        return cm_to_dm(Pair(*sides, g_ss=0.0, c_tail=c_tail, r_source=1e-3, knob=Knob(0.0, c_knob)), 30e6).imag

    at = quadrature(0.4 * ETA * c_i, 0.6 * ETA * c_i)
    assert abs(at) < 1e-6 * abs(quadrature(0.4 * ETA * c_i, 0.0))


def test_rc_zero_puts_cc_on_the_gate():
    sides = side(1 + IMBALANCE, c_gs=200e-15, c_c=300e-15), side(c_gs=200e-15, c_c=300e-15)
    near = Pair(*sides, g_ss=3e-6, c_tail=100e-15, r_source=50)
    (none,) = with_rc([near], 0.0)
    assert none.p.r_c == 0 and none.n.r_c == 0
    assert cm_to_dm(none, 30e6) == pytest.approx(cm_to_dm(near, 30e6), rel=1e-6)
    (large,) = with_rc([near], 20e3)
    assert abs(cm_to_dm(large, 30e6) - cm_to_dm(near, 30e6)) > 0.01 * abs(cm_to_dm(near, 30e6))
    with pytest.raises(ModelError):
        with_rc([near], -1.0)


def test_cc_scale_moves_the_quadrature_null_to_its_own_ratio():
    c_gs, c_c = 200e-15, 300e-15

    def pair(c_tail):
        sides = side(1 + IMBALANCE, c_gs=c_gs, c_c=c_c), side(c_gs=c_gs, c_c=c_c)
        return Pair(*sides, g_ss=0.0, c_tail=c_tail, r_source=1e-3)

    scaled_ci = (2 + IMBALANCE) * c_gs + 2 * 1.5 * c_c
    (scaled,) = with_cc_scale([pair(ETA * scaled_ci)], 1.5)
    assert scaled.p.c_c == pytest.approx(450e-15) and scaled.n.c_c == pytest.approx(450e-15)
    assert abs(cm_to_dm(scaled, 30e6).imag) < 1e-6 * abs(cm_to_dm(pair(ETA * scaled_ci), 30e6).imag)
    (halved,) = with_cc_scale([pair(ETA * scaled_ci)], 0.5)
    assert halved.p.c_c == pytest.approx(150e-15)
    for bad in (0.0, -1.0, math.nan):
        with pytest.raises(ModelError):
            with_cc_scale([pair(0.0)], bad)


def test_sign_change_is_interpolated():
    assert sign_change([3.0, 1.0, -1.0, -3.0] + [-5.0] * 12) == pytest.approx(1.5)
    assert sign_change([-3.0, -1.0, 3.0] + [5.0] * 13) == pytest.approx(1.25)
    assert sign_change([1.0] * CODES) is None
    with pytest.raises(ModelError):
        sign_change([1.0, math.nan] + [1.0] * 14)


def knob_grid(g_of_code, c_of_code=lambda code: 0.0):
    return {"frequencies": FREQUENCIES,
            "g": [[[g_of_code(code)] * len(FREQUENCIES) for _ in range(CODES)] for code in range(CODES)],
            "c": [[[c_of_code(code)] * len(FREQUENCIES) for _ in range(CODES)] for code in range(CODES)]}


def vb_pairs(null_vb):
    """Pairs whose quadrature null at 30 MHz lies at V_B code null_vb."""
    c_gs, c_c = 200e-15, 300e-15
    c_i = (2 + IMBALANCE) * c_gs + 2 * c_c
    sides = side(1 + IMBALANCE, c_gs=c_gs, c_c=c_c, r_c=0.0), side(c_gs=c_gs, c_c=c_c, r_c=0.0)
    return [Pair(*sides, g_ss=G_SS, c_tail=ETA * c_i * (1 + 0.05 * (code - null_vb)), r_source=1e-3)
            for code in range(CODES)]


@pytest.mark.parametrize("inphase_null, vb_null", [(10, 5), (5, 10)])
def test_two_step_finds_a_known_pair(inphase_null, vb_null):
    knob = knob_grid(lambda code: -(G_SS / inphase_null) * code)
    assert two_step(vb_pairs(vb_null), knob) == (inphase_null, vb_null)


def test_knob_at_between_codes_is_the_mean():
    knob = knob_grid(lambda code: -1e-6 * code, lambda code: 1e-15 * code)
    mean = knob_at(knob, 4, 0, 30e6, between=5)
    assert (mean.g_source, mean.c_source) == (pytest.approx(-4.5e-6), pytest.approx(4.5e-15))
    with pytest.raises(ModelError):
        knob_at(knob, 4, 0, 10e6)


def test_half_step_depth_of_a_known_step():
    # the null falls exactly on code 10, so half a step of G_SS / 10 leaves floor(G_SS / 20)
    knob = knob_grid(lambda code: -G_SS / 10 * code)
    pairs = [plain_pair()] * CODES
    assert half_step_depth(pairs, knob, 10, 8, frequency=1e6) == pytest.approx(
        20 * math.log10(20), abs=0.05)


def knob_file(tmp_path, change=None):
    data = knob_grid(lambda code: -1e-6 * code, lambda code: 1e-15 * code)
    if change:
        change(data)
    path = tmp_path / "knob.json"
    path.write_text(json.dumps(data))
    return path


def test_knob_file_reads(tmp_path):
    knob = read_knob(knob_file(tmp_path))
    assert knob["g"][3][7][1] == pytest.approx(-3e-6)
    value = knob_at(knob, 3, 7, 1e6)
    assert (value.g_source, value.c_source) == (pytest.approx(-3e-6), pytest.approx(3e-15))


@pytest.mark.parametrize("change", [
    lambda data: data.pop("frequencies"),
    lambda data: data.pop("c"),
    lambda data: data["g"].pop(),
    lambda data: data["g"][2].pop(),
    lambda data: data["c"][2][3].pop(),
    lambda data: data["c"][2][3].__setitem__(0, float("nan")),
    lambda data: data["g"][2][3].__setitem__(1, "1e-6"),
    lambda data: data.update(frequencies=[1e6, 1e6]),
    lambda data: data.update(frequencies=[-1e6, 30e6]),
])
def test_knob_file_with_a_bad_entry_is_an_error(tmp_path, change):
    with pytest.raises(ModelError):
        read_knob(knob_file(tmp_path, change))


def test_garbled_or_missing_knob_file_is_an_error(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"frequencies": [1e6')
    with pytest.raises(ModelError):
        read_knob(garbled)
    with pytest.raises(ModelError):
        read_knob(tmp_path / "absent.json")
