import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from kitdraw import SHEET_OHMS, strap_resistance  # noqa: E402

METAL5 = SHEET_OHMS["Metal5"]


def test_two_taps_fed_from_one_end():
    # 1 um of Metal5 at 1 um width is one square; the first segment carries all of the current, the second half
    to_farthest, drop, effective = strap_resistance({"Metal5": 1.0}, [1.0, 2.0], 0.0)

    assert to_farthest == pytest.approx(2 * METAL5)
    assert drop == pytest.approx(1.5 * METAL5)
    assert effective == pytest.approx(1.25 * METAL5)


def test_old_base_strap_of_the_review():
    to_farthest, _, _ = strap_resistance({"Metal5": 0.4}, [0.0, 81.0, 162.0], 0.0)

    assert to_farthest == pytest.approx(35.64)


@pytest.mark.parametrize("taps", [[0.5, 1.5], [1.5, 0.5]])
def test_tap_order_does_not_matter(taps):
    assert strap_resistance({"Metal5": 1.0}, taps, 0.0) == pytest.approx((1.5 * METAL5, 1.0 * METAL5, 0.75 * METAL5))


def test_uniform_take_off_from_one_end():
    # many taps along length L: the drop at the far end is I R / 2 and the effective resistance R / 3
    taps = [(k + 0.5) / 1000 * 100.0 for k in range(1000)]
    whole = 100.0 * METAL5

    to_farthest, drop, effective = strap_resistance({"Metal5": 1.0}, taps, 0.0)

    assert to_farthest == pytest.approx(whole, rel=1e-3)
    assert drop == pytest.approx(whole / 2, rel=1e-3)
    assert effective == pytest.approx(whole / 3, rel=1e-3)


def test_uniform_take_off_fed_at_the_centre():
    # each half of resistance R_half carries half of the current I: drop I R_half / 4, effective R_half / 6
    taps = [(k + 0.5) / 1000 * 100.0 for k in range(1000)]
    half = 50.0 * METAL5

    to_farthest, drop, effective = strap_resistance({"Metal5": 1.0}, taps, 50.0)

    assert to_farthest == pytest.approx(half, rel=1e-3)
    assert drop == pytest.approx(half / 4, rel=1e-3)
    assert effective == pytest.approx(half / 6, rel=1e-3)


def test_off_centre_feed_reports_the_worse_side():
    short = strap_resistance({"Metal5": 1.0}, [-1.0, 3.0], 0.0)
    mirrored = strap_resistance({"Metal5": 1.0}, [1.0, -3.0], 0.0)

    assert short == pytest.approx(mirrored)
    assert short[0] == pytest.approx(3 * METAL5)
    assert short[1] == pytest.approx(1.5 * METAL5)


def test_stacked_metals_add_as_conductances():
    single = strap_resistance({"TopMetal1": 2.0}, [10.0], 0.0)
    stacked = strap_resistance({"Metal5": 2.0, "TopMetal1": 2.0}, [10.0], 0.0)

    expected = 10.0 / (2.0 / METAL5 + 2.0 / SHEET_OHMS["TopMetal1"])
    assert stacked[0] == pytest.approx(expected)
    assert single[0] == pytest.approx(10.0 * SHEET_OHMS["TopMetal1"] / 2.0)


def test_sheet_resistances_of_the_kit():
    assert SHEET_OHMS["Metal4"] == pytest.approx(0.088)
    assert SHEET_OHMS["TopMetal1"] == pytest.approx(0.018)


def test_no_taps_fails():
    with pytest.raises(ValueError):
        strap_resistance({"Metal5": 1.0}, [], 0.0)


def test_unknown_metal_fails():
    with pytest.raises(KeyError):
        strap_resistance({"Metal9": 1.0}, [1.0], 0.0)
