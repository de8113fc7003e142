import re

import pytest

from kauri_gate import bench, kit
from kauri_gate.spec import load_limits

from conftest import CASES, ROOT

STANDIN = CASES / "control_standin.spice"


def tt_corner():
    return load_limits(ROOT / "signoff" / "harvester.limits.toml").corner("tt")


def stand_in(tmp_path, **values):
    text = STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert count == 1
    path = tmp_path / "control.spice"
    path.write_text(text)
    return path


def run(name, figures, tmp_path, standin=STANDIN, views=None):
    return bench.run(ROOT / "benches" / f"{name}.sp", [standin, ROOT / "views" / "switch.spice"],
                     tt_corner(), tmp_path / "run", figures, views=views)


def legs_file(tmp_path, early_on_mv, early_off_mv):
    views = tmp_path / "views"
    views.mkdir()
    (views / "legs.spice").write_text(f".param early_on_mv = {early_on_mv}\n.param early_off_mv = {early_off_mv}\n")
    return views


@pytest.mark.parametrize("roff, ron, off_nw, on_nw", [("3.5meg", "7meg", 140, 70), ("7meg", "3.5meg", 70, 140)])
def test_quiescent_takes_the_larger_state_in_both_orders(tmp_path, roff, ron, off_nw, on_nw):
    figures = run("quiescent", ["off_nw", "on_nw", "power_nw"], tmp_path, stand_in(tmp_path, roff=roff, ron=ron))
    assert figures["off_nw"] == pytest.approx(off_nw, rel=1e-3)
    assert figures["on_nw"] == pytest.approx(on_nw, rel=1e-3)
    assert figures["power_nw"] == pytest.approx(140, rel=1e-3)


def test_quiescent_gives_no_figure_when_the_switch_never_closes(tmp_path):
    standin = stand_in(tmp_path, offset="2", early_on="2", early_off="2")
    with pytest.raises(kit.SimulationError, match="power_nw"):
        run("quiescent", ["off_nw", "on_nw", "power_nw"], tmp_path, standin)


@pytest.mark.parametrize("offset", [5, -5])
def test_offset_keeps_its_sign(tmp_path, offset):
    figures = run("offset", ["offset_mv"], tmp_path, stand_in(tmp_path, offset=f"{offset}m"))
    assert figures["offset_mv"] == pytest.approx(offset, abs=0.1)


@pytest.mark.parametrize("delay_on, delay_off", [(30, 80), (80, 30)])
def test_delay_tells_the_edges_apart(tmp_path, delay_on, delay_off):
    # the +5 mV offset decides 5/3.5 ns after the upward crossing and 5/0.6 ns before the downward one
    standin = stand_in(tmp_path, delay_on=f"{delay_on}n", delay_off=f"{delay_off}n")
    figures = run("delay", ["rise_ns", "fall_ns"], tmp_path, standin)
    assert figures["rise_ns"] == pytest.approx(delay_on + 5 / 3.5, abs=0.5)
    assert figures["fall_ns"] == pytest.approx(delay_off - 5 / 0.6, abs=0.5)


TRIP = ["base_rise_ns", "base_fall_ns", "on_error_mv", "off_error_mv", "rise_ns", "fall_ns", "rise_error_ns",
        "fall_error_ns"]


def test_trip_errors_and_compensated_delays(tmp_path):
    figures = run("trip", TRIP, tmp_path, views=legs_file(tmp_path, 20, 10))
    assert figures["base_rise_ns"] == pytest.approx(30 + 5 / 3.5, abs=0.5)
    assert figures["base_fall_ns"] == pytest.approx(80 - 5 / 0.6, abs=0.5)
    assert figures["on_error_mv"] == pytest.approx(-20 + 3.5 * 30, abs=1)
    assert figures["off_error_mv"] == pytest.approx(10 - 0.6 * 80, abs=1)
    assert figures["rise_ns"] == pytest.approx(30 - 20 / 3.5, abs=0.5)
    assert figures["fall_ns"] == pytest.approx(80 - 10 / 0.6, abs=0.5)
    assert figures["rise_error_ns"] == pytest.approx(-5 / 3.5, abs=0.5)
    assert figures["fall_error_ns"] == pytest.approx(5 / 0.6, abs=0.5)


def test_trip_error_of_a_reversed_leg_just_past_the_rise_tolerance(tmp_path):
    # the stand-in's early-on leg at +21 mV against a designed -20 mV: the rise is 30 + 21/3.5 = 36 ns
    # against 31.43 - 20/3.5 = 25.71 ns, 10.29 ns over its prediction
    standin = stand_in(tmp_path, early_on="21m")
    figures = run("trip", TRIP, tmp_path, standin, views=legs_file(tmp_path, 20, 10))
    assert figures["rise_error_ns"] == pytest.approx(10.29, abs=0.3)
    assert figures["rise_error_ns"] > 10


def test_trip_needs_the_designed_offsets(tmp_path):
    views = tmp_path / "views"
    views.mkdir()
    with pytest.raises(kit.SimulationError):
        run("trip", TRIP, tmp_path, views=views)


@pytest.mark.parametrize("early_on, early_off", [("-20m", "10m"), ("10m", "-20m")])
def test_legs_tell_the_legs_apart_with_their_signs(tmp_path, early_on, early_off):
    standin = stand_in(tmp_path, early_on=early_on, early_off=early_off)
    figures = run("legs", ["on_trip_mv", "off_trip_mv", "idle_trip_mv"], tmp_path, standin)
    assert figures["on_trip_mv"] == pytest.approx(float(early_on[:-1]), abs=0.3)
    assert figures["off_trip_mv"] == pytest.approx(float(early_off[:-1]), abs=0.3)
    assert figures["idle_trip_mv"] == pytest.approx(5, abs=0.3)


def test_legs_without_a_crossing_give_no_figure(tmp_path):
    with pytest.raises(kit.SimulationError, match="on_trip"):
        run("legs", ["on_trip_mv", "off_trip_mv", "idle_trip_mv"], tmp_path, stand_in(tmp_path, early_on="-0.3"))


def test_gating_on_a_deciding_stand_in(tmp_path):
    figures = run("gating", ["decision_ok", "settled_ok", "gate_high_min_v", "gate_low_max_v"], tmp_path)
    assert figures["decision_ok"] == 1
    assert figures["settled_ok"] == 1
    assert figures["gate_high_min_v"] == pytest.approx(0.7 * (1 - 2 ** (-383.33 / 80)), abs=2e-3)
    # the 20 ns hold step loses about 7 % of a decay that has run for five time constants
    assert figures["gate_low_max_v"] == pytest.approx(0.7 * 2 ** (-234.29 / 30), rel=0.2)


def test_gating_on_a_stand_in_that_never_closes(tmp_path):
    standin = stand_in(tmp_path, offset="2", early_on="2", early_off="2")
    figures = run("gating", ["decision_ok", "settled_ok", "gate_high_min_v", "gate_low_max_v"], tmp_path, standin)
    assert figures["decision_ok"] == 0
    assert figures["settled_ok"] == 0
    assert figures["gate_low_max_v"] == pytest.approx(0.7, abs=1e-3)


@pytest.mark.parametrize("name, figure", [("offset", "offset_mv"), ("delay", "rise_ns")])
def test_gate_that_never_crosses_gives_no_figure(tmp_path, name, figure):
    with pytest.raises(kit.SimulationError, match=figure):
        run(name, [figure], tmp_path, stand_in(tmp_path, offset="2"))


HOLD_STANDIN = CASES / "hold_standin.spice"
HOLD = ["lower_toggles", "upper_toggles", "open_ok", "lower_nw", "upper_nw", "found_nw", "rail_ok"]


def source_file(tmp_path, rectifier_rout="1.994k", replica_rout="45.86k"):
    views = tmp_path / "views"
    views.mkdir(exist_ok=True)
    (views / "source.spice").write_text(
        f".param rectifier_rout = {rectifier_rout}\n.param replica_rout = {replica_rout}\n"
        ".param rectifier_cap = 848.8f\n.param replica_cap = 12.37f\n")
    return views


def hold_stand_in(tmp_path, **values):
    text = HOLD_STANDIN.read_text()
    for name, value in values.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text)
        assert count == 1
    path = tmp_path / "hold_standin.spice"
    path.write_text(text)
    return path


def test_hold_counts_each_crossing_of_an_oscillating_stand_in(tmp_path):
    # one crossing every 520 ns, 8 in each 4 us window (stand-in's answers)
    figures = run("hold", HOLD, tmp_path, HOLD_STANDIN, views=source_file(tmp_path))
    assert figures["lower_toggles"] == 8
    assert figures["upper_toggles"] == 8


def test_hold_on_a_stand_in_that_settles(tmp_path):
    # hysteresis: open until +15 mV, closed until +5 mV, so the lower rest stays open and the upper closed
    standin = hold_stand_in(tmp_path, open_trip="15m", closed_trip="5m")
    figures = run("hold", HOLD, tmp_path, standin, views=source_file(tmp_path))
    assert figures["lower_toggles"] == 0
    assert figures["upper_toggles"] == 0
    assert figures["open_ok"] == 1
    assert figures["lower_nw"] == pytest.approx(140, rel=0.01)
    assert figures["upper_nw"] == pytest.approx(70, rel=0.01)
    assert figures["rail_ok"] == 1


def test_hold_sees_a_switch_closed_below_vload(tmp_path):
    # trips at -40 and -30 mV: the rising approach closes the switch and the lower rest keeps it closed
    standin = hold_stand_in(tmp_path, open_trip="-40m", closed_trip="-30m")
    figures = run("hold", HOLD, tmp_path, standin, views=source_file(tmp_path))
    assert figures["lower_toggles"] == 0
    assert figures["open_ok"] == 0


def test_hold_needs_the_source_resistance(tmp_path):
    views = tmp_path / "views"
    views.mkdir()
    with pytest.raises(kit.SimulationError):
        run("hold", HOLD, tmp_path, HOLD_STANDIN, views=views)


SUPPLY = ["release_v", "engage_v", "hysteresis_mv", "held_ok"]


@pytest.mark.parametrize("release, engage", [(0.5, 0.45), (0.55, 0.42)])
def test_supply_tells_release_from_engage(tmp_path, release, engage):
    # the gate crosses 80 ns after the release and 30 ns after the take-back on a 35 mV/us ramp
    figures = run("supply", SUPPLY, tmp_path, stand_in(tmp_path, release=release, engage=engage))
    assert figures["release_v"] == pytest.approx(release + 2.8e-3, abs=0.5e-3)
    assert figures["engage_v"] == pytest.approx(engage - 1.05e-3, abs=0.5e-3)
    assert figures["hysteresis_mv"] == pytest.approx((release - engage) * 1e3 + 3.85, abs=1)
    assert figures["held_ok"] == 1


def test_supply_without_a_detector_gives_no_figure(tmp_path):
    # both levels at 0 V: the stand-in hands the gate to the comparator from the start
    with pytest.raises(kit.SimulationError):
        run("supply", SUPPLY, tmp_path, stand_in(tmp_path, release="-1", engage="-1"))


def test_coldstart_end_voltage_against_an_rc_charge(tmp_path):
    # 0.8 V behind 60 kOhm and the 1.5 kOhm stand-in switch into 100 pF, the 7 MOhm closed-state supply
    # of the stand-in in parallel: 0.8 x 7M / 7.0615M = 0.7930 V with 100 pF x 60.96 kOhm = 6.096 us,
    # 0.7930 x (1 - exp(-20 / 6.096)) = 0.7632 V at 20 us
    views = source_file(tmp_path, rectifier_rout="60k")
    figures = bench.run(ROOT / "benches" / "coldstart.sp", [STANDIN, CASES / "switch_standin.spice"],
                        tt_corner(), tmp_path / "run", ["vload_v", "toggles"], views=views)
    assert figures["vload_v"] == pytest.approx(0.7632, rel=0.02)
    assert figures["toggles"] == 0


def test_coldstart_needs_the_source_resistance(tmp_path):
    views = tmp_path / "views"
    views.mkdir()
    with pytest.raises(kit.SimulationError):
        run("coldstart", ["vload_v", "toggles"], tmp_path, views=views)


def test_gating_settled_decisions_leave_out_a_slow_start(tmp_path):
    # a detector that releases at 0.69 V, 70 ns before the ramp ends: the gate is still low when the
    # first hold begins, and the later decisions hold
    standin = stand_in(tmp_path, release="0.69", engage="0.6")
    figures = run("gating", ["decision_ok", "settled_ok", "gate_high_min_v", "gate_low_max_v"], tmp_path, standin)
    assert figures["decision_ok"] == 0
    assert figures["settled_ok"] == 1
