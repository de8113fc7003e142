import pytest

from kauri_gate.spec import SpecError, load_limits, load_spec, parse_quantity

from conftest import CASES, ROOT


def test_default_spec_reads():
    spec = load_spec(ROOT / "specs" / "sg13g2_0v7.toml", root=ROOT)
    assert spec["supply.target"] == pytest.approx(0.7)
    assert spec["slopes.fall"] == pytest.approx(0.6e6)
    assert [corner.name for corner in spec.limits.corners] == ["tt", "ss_cold", "ff_hot", "sf", "fs"]


@pytest.mark.parametrize("case, words", [
    ("spec_missing_key.toml", "rf.inductor_q"),
    ("spec_unknown_key.toml", "bias.reference"),
    ("spec_wrong_unit.toml", "supply.target"),
    ("spec_nokit.toml", "nokit"),
    ("spec_garbled.toml", "cannot be read"),
    ("spec_bare_number.toml", "slopes.fall"),
])
def test_bad_spec_is_refused_by_name(case, words):
    with pytest.raises(SpecError, match=words):
        load_spec(CASES / case, root=ROOT)


def test_missing_spec_file():
    with pytest.raises(SpecError, match="does not exist"):
        load_spec(CASES / "no_such_spec.toml", root=ROOT)


@pytest.mark.parametrize("case, words", [
    ("limits_garbled.toml", "cannot be read"),
    ("limits_no_bound.toml", "no bound"),
    ("no_such_limits.toml", "does not exist"),
])
def test_bad_limits_file(case, words):
    with pytest.raises(SpecError, match=words):
        load_limits(CASES / case)


def test_quantities():
    assert parse_quantity("2.45 GHz", "Hz", "rf.frequency") == pytest.approx(2.45e9)
    assert parse_quantity("3.5 mV/ns", "V/s", "slopes.rise") == pytest.approx(3.5e6)
    with pytest.raises(SpecError, match="unknown unit"):
        parse_quantity("3 furlong", "m", "devices.lengths")
    with pytest.raises(SpecError, match="cannot read"):
        parse_quantity("fast", "V/s", "slopes.rise")
