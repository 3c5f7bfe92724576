import pytest

from measure.area import footprint, peaking_inductance, spiral_inductance, spiral_outer
from measure.spice import MeasureError


def test_footprints():
    assert footprint("xm1 d g s b sg13_lv_nmos w=8u l=0.4u ng=4") == pytest.approx((2 + 0.6) * 4 * (0.4 + 0.6))
    assert footprint("xr a b vss rppd w=2u l=5u b=0") == pytest.approx(2.8 * 6.0)
    assert footprint("xc a b cap_cmim w=10u l=20u") == pytest.approx(11.2 * 21.2)
    assert footprint("* xm1 comment sg13_lv_nmos") is None
    assert footprint(".ends") is None


def test_a_device_without_its_width_fails():
    with pytest.raises(MeasureError):
        footprint("xm1 d g s b sg13_lv_nmos l=0.13u")


def test_spiral_grows_with_turns_and_meets_its_value():
    assert spiral_inductance(4, 6, 2.1, 200) > 1.4 * spiral_inductance(3, 6, 2.1, 200)
    outer = spiral_outer(4.4e-9)
    assert spiral_inductance(4, 6, 2.1, outer) >= 4.4e-9 > spiral_inductance(4, 6, 2.1, outer - 1)


def test_peaking_inductors_must_match(tmp_path):
    deck = tmp_path / "tia.spice"
    deck.write_text("lpkp lp lpkpr 4.4n\nlpkn ln lpknr 4.4n\n")
    assert peaking_inductance(deck) == pytest.approx(4.4e-9)
    deck.write_text("lpkp lp lpkpr 4.4n\nlpkn ln lpknr 4.8n\n")
    with pytest.raises(MeasureError):
        peaking_inductance(deck)
