import math

import pytest

from itaki import ota_bench
from itaki.filter_bench import BenchError


@pytest.mark.parametrize("codes, worst", [
    ((7, 13), 13), ((13, 7), 13),
    ((1, 9), 1), ((9, 1), 1),
    ((2, 12), 2), ((12, 2), 2), ((2, 13), 13), ((13, 2), 13),
    ((7, 8), 8), ((8, 7), 8),
    ((0, 15), 15), ((15, 0), 15),
])
def test_worst_code_is_nearest_an_end(codes, worst):
    assert ota_bench.worst_code(codes) == worst


@pytest.mark.parametrize("codes", [(), (16,), (-1,), (3.0,), ("7",), (True,)])
def test_bad_codes_fail(codes):
    with pytest.raises(BenchError):
        ota_bench.worst_code(codes)


OUTPUT = """ota_cm_ftone = 1.000000e-08
ota_cm_fhigh = 4.000000e-08
ota_dm_ftone = 2.560000e-04
ota_dm_fhigh = 2.000000e-04
"""


def test_rejections_from_the_printed_gains():
    values = ota_bench.rejections(OUTPUT)
    assert values["ftone"] == pytest.approx(20 * math.log10(2.56e-4 / 1e-8), abs=1e-9)
    assert values["fhigh"] == pytest.approx(20 * math.log10(2e-4 / 4e-8), abs=1e-9)
    # DM over CM, never the inverse
    assert values["ftone"] > 80


@pytest.mark.parametrize("output", [
    OUTPUT.replace("ota_cm_fhigh = 4.000000e-08\n", ""),
    OUTPUT.replace("1.000000e-08", "nan"),
    OUTPUT.replace("2.560000e-04", "-2.56e-04"),
    OUTPUT + "ota_dm_ftone = 2.0e-04\n",
    "",
])
def test_missing_or_garbled_gains_fail(output):
    with pytest.raises(BenchError):
        ota_bench.rejections(output)


def test_testbench_holds_outputs_and_feeds_the_real_blocks():
    deck = ota_bench.testbench(".include models.spice", ["cells.spice"], vdd=1.8, vcm=0.55,
                               rsrc=50, temp=27)
    assert "vop outp 0 0.55" in deck and "von outn 0 0.55" in deck
    assert "xdut vdd vss inp inn outp outn vb vcm ib1 outp outn ota" in deck
    for block in ("trim_decoder", "bias", "vbgen"):
        assert f" {block}\n" in deck
    assert deck.rstrip().endswith(".end")


@pytest.mark.parametrize("args", [dict(vdd=0), dict(rsrc=-50), dict(temp=math.nan)])
def test_bad_testbench_values_fail(args):
    values = dict(vdd=1.8, vcm=0.55, rsrc=50, temp=27)
    values.update(args)
    with pytest.raises(BenchError):
        ota_bench.testbench("", [], **values)
