import json
import math
import re

import pytest

from kauri_gate import bench, control, gmid
from kauri_gate.device import Device, DeviceError
from kauri_gate.spec import load_limits, load_spec

from conftest import ROOT

LIMITS = ROOT / "signoff" / "harvester.limits.toml"


def corners():
    return {corner.name: corner for corner in load_limits(LIMITS).corners}


# headroom

def point(vds, temp=27.0):
    return control.Headroom(0.4, 0.2, 0.2 + vds, vds, control.HEADROOM_UT * control.thermal_voltage(temp))


def test_headroom_just_past_bound_is_refused():
    bound = point(0.0).bound
    assert bound == pytest.approx(0.1034, abs=1e-3)
    with pytest.raises(control.ControlError, match="under 4 UT"):
        control.check_headroom({"tt": point(bound - 1e-4)})
    assert control.check_headroom({"tt": point(bound + 1e-4)}) == "tt"


def test_headroom_worst_corner_in_both_orders():
    points = {"tt": point(0.20), "fs": point(0.15)}
    assert control.check_headroom(points) == "fs"
    assert control.check_headroom(dict(reversed(list(points.items())))) == "fs"


def test_headroom_needs_a_corner():
    with pytest.raises(control.ControlError, match="no corner"):
        control.check_headroom({})


def test_headroom_from_tables_at_every_corner():
    follower = Device("sg13_lv_nmos", 5.0, 0.3, 2)
    pair = Device("sg13_lv_nmos", 2.0, 1.0, 2)
    load = Device("sg13_lv_pmos", 1.0, 1.0, 8)
    points = {}
    for name, corner in corners().items():
        nmos = gmid.load("sg13_lv_nmos", name)
        pmos = gmid.load("sg13_lv_pmos", name)
        points[name] = control.headroom(nmos, pmos, corner, follower, pair, load, 47e-9, 50e-9)
        assert 0.0 < points[name].tail_v < points[name].follower_v < corner.vdd
    control.check_headroom(points)


# power

def test_power_corner_just_past_bound_is_refused():
    supply = {"tt": 0.7, "ff_hot": 0.7}
    leakage = {"tt": 0.0, "ff_hot": 0.0}
    limit_current = control.POWER_SIZING_MAX / 0.7
    branches = {"tail": {"tt": 100e-9, "ff_hot": limit_current * 1.001}}
    with pytest.raises(control.ControlError, match="ff_hot"):
        control.power_sum(branches, leakage, supply)
    branches["tail"]["ff_hot"] = limit_current * 0.999
    totals, worst = control.power_sum(branches, leakage, supply)
    assert worst == "ff_hot"
    assert totals["ff_hot"] == pytest.approx(control.POWER_SIZING_MAX * 0.999)


def test_power_worst_corner_in_both_orders():
    branches = {"tail": {"tt": 50e-9, "ss_cold": 40e-9}, "followers": {"tt": 90e-9, "ss_cold": 70e-9}}
    leakage = {"tt": 1e-9, "ss_cold": 40e-9}
    supply = {"tt": 0.7, "ss_cold": 0.7}
    _, worst = control.power_sum(branches, leakage, supply)
    _, reverse = control.power_sum(branches, dict(reversed(list(leakage.items()))),
                                   dict(reversed(list(supply.items()))))
    assert worst == reverse == "ss_cold"


def test_power_missing_or_negative_branch_fails():
    supply = {"tt": 0.7}
    with pytest.raises(control.ControlError, match="no current at tt"):
        control.power_sum({"tail": {}}, {"tt": 0.0}, supply)
    with pytest.raises(control.ControlError, match="no leakage"):
        control.power_sum({"tail": {"tt": 1e-9}}, {}, supply)
    with pytest.raises(control.ControlError, match="negative"):
        control.power_sum({"tail": {"tt": -1e-9}}, {"tt": 0.0}, supply)


# second stage, buffer and first-stage clamps

def test_geometric_buffer_by_hand():
    stage = Device("sg13_lv_pmos", 0.2, 0.3, 4)
    switch = Device("sg13_lv_pmos", 0.5, 4.0, 3)
    # sqrt(1.2 um x 12 um) = 3.79 um, one finger, pmos at 0.3 um for its leakage
    buffers = control.geometric_buffer(stage, switch)
    assert buffers["buffer_nmos"].w_um == pytest.approx(3.79)
    assert buffers["buffer_pmos"].w_um == pytest.approx(3.79)
    assert buffers["buffer_pmos"].l_um == pytest.approx(0.3)
    assert buffers["buffer_nmos"].l_um == pytest.approx(0.13)
    # four times the switch, twice the buffer, in two fingers
    wide = control.geometric_buffer(stage, switch.times(4))
    assert wide["buffer_nmos"].w_um == pytest.approx(7.59, abs=0.01)
    assert wide["buffer_nmos"].fingers == 2


def test_geometric_buffer_refuses_a_zero_width():
    stage = Device("sg13_lv_pmos", 0.2, 0.3, 4)

    class Empty:
        w_um = 0.0
    with pytest.raises(control.ControlError, match="positive"):
        control.geometric_buffer(stage, Empty)


LIMITS_S = {"rise": 80e-9, "fall": 200e-9}


def test_buffer_pick_just_past_the_limits():
    assert control.pick_buffer({"geometric_mean": 1.0, "small": 0.5}) == "geometric_mean"
    assert control.pick_buffer({"geometric_mean": 1.001, "small": 0.5}) == "small"
    assert control.pick_buffer({"geometric_mean": None, "small": 1.3}) == "small"
    with pytest.raises(control.ControlError, match="neither"):
        control.pick_buffer({"geometric_mean": 2.0, "small": None})
    with pytest.raises(control.ControlError, match="lack"):
        control.pick_buffer({"small": 0.5})


def test_worst_share_in_both_orders_and_without_a_figure():
    corners_ = {"ss_cold": {"rise": 60e-9, "fall": 190e-9}, "fs": {"rise": 78e-9, "fall": 100e-9}}
    # 78 / 80 against 190 / 200
    assert control.worst_share(corners_, LIMITS_S) == pytest.approx(0.975)
    assert control.worst_share(dict(reversed(list(corners_.items()))), LIMITS_S) == pytest.approx(0.975)
    assert control.worst_share({"ss_cold": None, "fs": corners_["fs"]}, LIMITS_S) is None
    assert control.worst_share({}, LIMITS_S) is None


def test_stage_candidates_keep_the_replica_density():
    assert control.stage_candidates([3, 1, 2]) == [(1, 2), (2, 4), (3, 6)]
    with pytest.raises(control.ControlError):
        control.stage_candidates([0, 2])
    with pytest.raises(control.ControlError):
        control.stage_candidates([])


def levels(open_v, closed_v, gate_v=0.2):
    return {"trip_v": 0.45, "gate_v": gate_v, "rest_v": 0.45 + open_v, "closed_v": 0.45 - closed_v,
            "spacing_open_v": open_v, "spacing_closed_v": closed_v}


def test_clamp_spacing_just_past_each_bound_is_refused():
    low, high = control.SPACING
    for open_v, closed_v in ((high + 1e-3, 0.1), (0.1, high + 1e-3), (low - 1e-3, 0.1), (0.1, low - 1e-3)):
        with pytest.raises(control.ControlError, match="from its trip"):
            control.check_clamps({"tt": levels(open_v, closed_v)})
    assert control.check_clamps({"tt": levels(high - 1e-3, low + 1e-3)}) == "tt"
    with pytest.raises(control.ControlError, match="below ground"):
        control.check_clamps({"tt": levels(0.1, 0.1, gate_v=-1e-3)})


def test_clamp_closest_corner_in_both_orders():
    points = {"tt": levels(0.12, 0.10), "ss_cold": levels(0.09, 0.11)}
    assert control.check_clamps(points) == "ss_cold"
    assert control.check_clamps(dict(reversed(list(points.items())))) == "ss_cold"
    with pytest.raises(control.ControlError, match="no corner"):
        control.check_clamps({})


def test_garbled_clamp_inputs_fail():
    table = corners()["tt"]
    nmos, pmos = gmid.load("sg13_lv_nmos", "tt"), gmid.load("sg13_lv_pmos", "tt")
    finger = Device("sg13_lv_pmos", 0.2, 0.3, 1)
    with pytest.raises(control.ControlError, match="positive"):
        control.clamp_levels(nmos, pmos, table, finger, -5e-9, 10e-9, 5e-9, 70e-9)
    with pytest.raises(control.ControlError, match="positive"):
        control.clamp_levels(nmos, pmos, table, finger, 5e-9, 10e-9, 5e-9, 0.0)
    with pytest.raises(control.ControlError, match="follower sink"):
        control.input_stage([table], {"tt": nmos}, {"tt": pmos}, control.pelgrom(), 0, 70e-9)


def test_closed_clamp_current_by_hand():
    # share of the vload side 1/4 at n UT ln 3, so the clamp carries half the tail less the trim
    n, temp = 1.3, 27.0
    differential = n * control.thermal_voltage(temp) * math.log(3.0)
    current = control.closed_clamp_current(70e-9, 2e-9, differential, n, temp)
    assert current == pytest.approx(33e-9, rel=1e-6)


def test_closed_clamp_current_just_past_zero_fails():
    # at n UT ln 3 the clamp carries half the tail, so a trim of just over half leaves it none
    n, temp = 1.3, 27.0
    differential = n * control.thermal_voltage(temp) * math.log(3.0)
    assert control.closed_clamp_current(70e-9, 34.9e-9, differential, n, temp) > 0
    with pytest.raises(control.ControlError, match="no current"):
        control.closed_clamp_current(70e-9, 35.1e-9, differential, n, temp)
    with pytest.raises(control.ControlError, match="no current"):
        control.closed_clamp_current(70e-9, 0.0, 0.0, n, temp)


def test_garbled_closed_clamp_inputs_fail():
    for tail, trim, n in ((0.0, 1e-9, 1.3), (70e-9, -1e-9, 1.3), (70e-9, 1e-9, 0.0)):
        with pytest.raises(control.ControlError, match="closed-state clamp current needs"):
            control.closed_clamp_current(tail, trim, 0.05, n, 27.0)
    table = corners()["tt"]
    nmos, pmos = gmid.load("sg13_lv_nmos", "tt"), gmid.load("sg13_lv_pmos", "tt")
    finger = Device("sg13_lv_pmos", 0.2, 0.3, 2)
    with pytest.raises(control.ControlError, match="positive"):
        control.clamp_levels(nmos, pmos, table, finger, 5e-9, 10e-9, 1e-9, 70e-9, closed_current=0.0)


def test_closed_current_raises_the_closed_level():
    # less current through the closed-state clamp lifts the level by n UT ln 2, about 22 mV, for half
    table = corners()["tt"]
    nmos, pmos = gmid.load("sg13_lv_nmos", "tt"), gmid.load("sg13_lv_pmos", "tt")
    finger = Device("sg13_lv_pmos", 0.2, 0.3, 2)
    full = control.clamp_levels(nmos, pmos, table, finger, 9e-9, 10e-9, 1e-9, 70e-9, closed_current=70e-9)
    half = control.clamp_levels(nmos, pmos, table, finger, 9e-9, 10e-9, 1e-9, 70e-9, closed_current=35e-9)
    assert 0.012 < half["closed_v"] - full["closed_v"] < 0.04
    assert half["rest_v"] == full["rest_v"]


def test_replica_current_moves_the_trip_level():
    # twice the replica current lowers the trip level by n UT ln 2, about 25 mV, which the level
    # test against the netlist below resolves
    table = corners()["tt"]
    nmos, pmos = gmid.load("sg13_lv_nmos", "tt"), gmid.load("sg13_lv_pmos", "tt")
    finger = Device("sg13_lv_pmos", 0.2, 0.3, 1)
    one = control.clamp_levels(nmos, pmos, table, finger, 5e-9, 10e-9, 5e-9, 70e-9)
    two = control.clamp_levels(nmos, pmos, table, finger, 10e-9, 10e-9, 5e-9, 70e-9)
    assert 0.015 < one["trip_v"] - two["trip_v"] < 0.04


def test_stage_vsg_sees_its_forward_body_bias():
    pmos = gmid.load("sg13_lv_pmos", "tt")
    finger = Device("sg13_lv_pmos", 0.2, 0.3, 1)
    forward = control.stage_vsg(pmos, 5e-9, finger)
    plain = control.stage_vsg(pmos, 5e-9, finger, body_on_gate=False)
    assert forward < plain - 0.02


# follower clip

def test_clip_levels_sit_above_the_follower_output():
    table = corners()
    follower = Device("sg13_lv_nmos", 5.0, 1.0, 1)
    for name in ("tt", "ss_cold", "ff_hot"):
        nmos = gmid.load("sg13_lv_nmos", name)
        clip_v, output_v = control.clip_levels(nmos, table[name], follower, control.CLIPS[1], 30e-9)
        assert output_v < clip_v < table[name].vdd


def test_clip_fewest_fingers_just_past_the_gap():
    table = corners()
    chosen = [table["tt"], table["ss_cold"]]
    nmos = {name: gmid.load("sg13_lv_nmos", name) for name in ("tt", "ss_cold")}
    follower = Device("sg13_lv_nmos", 5.0, 1.0, 1)
    currents = {"tt": 30e-9, "ss_cold": 22e-9}
    clip, gaps = control.size_clip(nmos, chosen, follower, currents, control.CLIPS)
    gap_ut = {name: gaps[name][0] / control.thermal_voltage(table[name].temp) for name in gaps}
    least = min(gap_ut.values())
    assert least >= control.CLIP_GAP_UT
    # a gap just past what the chosen clip gives is refused by it and met by a wider one or by none
    index = control.CLIPS.index(clip)
    with pytest.raises(control.ControlError, match="no clip device"):
        control.size_clip(nmos, chosen, follower, currents, control.CLIPS[:index + 1], gap_ut=least + 0.01)
    # the corners in both orders give the same choice
    again, _ = control.size_clip(nmos, list(reversed(chosen)), follower, currents, control.CLIPS)
    assert again == clip


def test_clip_needs_options_and_currents():
    nmos = {"tt": gmid.load("sg13_lv_nmos", "tt")}
    follower = Device("sg13_lv_nmos", 5.0, 1.0, 1)
    with pytest.raises(control.ControlError, match="no clip device"):
        control.size_clip(nmos, [corners()["tt"]], follower, {"tt": 30e-9}, ())
    with pytest.raises(KeyError):
        control.size_clip(nmos, [corners()["tt"]], follower, {}, control.CLIPS)


# proteresis

def test_paper_pairs_exactly():
    for delay, slope, offset in control.PAPER_PAIRS:
        assert control.compensating_offset(delay, slope) == pytest.approx(offset, rel=1e-12)


def test_leg_sides_for_both_output_polarities():
    assert control.leg_sides(output_high_above=True, inversions=1) == {
        "early_on": "diode", "early_off": "output"}
    assert control.leg_sides(output_high_above=False, inversions=0) == {
        "early_on": "output", "early_off": "diode"}
    with pytest.raises(control.ControlError, match="opens the switch"):
        control.leg_sides(output_high_above=True, inversions=0)


def offsets_of(per_finger):
    """Stand-in offsets that grow by a fixed step per finger at each corner."""
    return lambda count: {name: count * step for name, step in per_finger.items()}


def test_leg_fingers_just_past_the_room():
    wanted = {"tt": 0.2, "ff_hot": 0.2}
    # 9 fingers give 44.1 mV at ff_hot, 10 give 49 mV, against a 45 mV room
    count, offsets = control.leg_fingers(offsets_of({"tt": 3.5e-3, "ff_hot": 4.9e-3}), wanted, 45e-3)
    assert count == 9 and offsets["ff_hot"] == pytest.approx(44.1e-3)
    count, _ = control.leg_fingers(offsets_of({"tt": 3.5e-3, "ff_hot": 4.9e-3}), wanted, 49.0001e-3)
    assert count == 10


@pytest.mark.parametrize("steps", [{"tt": 3.5e-3, "ff_hot": 4.9e-3}, {"ff_hot": 4.9e-3, "tt": 3.5e-3}])
def test_leg_fingers_take_the_worst_corner_in_both_orders(steps):
    count, offsets = control.leg_fingers(offsets_of(steps), {"tt": 0.2, "ff_hot": 0.2}, 45e-3)
    assert count == 9


def test_leg_fingers_never_pass_the_wanted_offset():
    # the room allows 12 fingers, tt wants no more than 31 mV, so 8 fingers (28 mV)
    count, offsets = control.leg_fingers(offsets_of({"tt": 3.5e-3, "ff_hot": 3.5e-3}),
                                         {"tt": 31e-3, "ff_hot": 0.2}, 45e-3)
    assert count == 8


def test_leg_fingers_refuse_a_first_finger_over_the_room_and_garbled_corners():
    with pytest.raises(control.ControlError, match="one leg finger already gives 46.0 mV at ff_hot"):
        control.leg_fingers(offsets_of({"tt": 3e-3, "ff_hot": 46e-3}), {"tt": 0.2, "ff_hot": 0.2}, 45e-3)
    with pytest.raises(control.ControlError, match="do not match the corners"):
        control.leg_fingers(offsets_of({"tt": 3e-3}), {"tt": 0.2, "ff_hot": 0.2}, 45e-3)
    with pytest.raises(control.ControlError, match="no room"):
        control.leg_fingers(offsets_of({"tt": 3e-3}), {"tt": 0.2}, 0.0)


def test_pair_ratio_follows_the_pair_current_ratio():
    table = gmid.load("sg13_lv_nmos", "tt")
    pair = Device("sg13_lv_nmos", 2.0, 1.0, 2)
    ratio = control.pair_ratio(table, 0.85 * 20e-3, vgs=0.2, vds=0.2, vsb=0.2, mos=pair)
    # weak inversion: exp(dV / (n UT)) - 1 with n between 1.1 and 1.6
    low = math.exp(0.85 * 20e-3 / (1.6 * control.thermal_voltage(27))) - 1
    high = math.exp(0.85 * 20e-3 / (1.1 * control.thermal_voltage(27))) - 1
    assert low < ratio < high


@pytest.mark.parametrize("direction", [1, -1])
def test_leg_offset_inverts_the_pair_ratio_with_its_sign(direction):
    table = gmid.load("sg13_lv_nmos", "tt")
    pair = Device("sg13_lv_nmos", 2.0, 1.0, 2)
    point = dict(vgs=0.2, vds=0.2, vsb=0.2, mos=pair)
    extension = control.pair_ratio(table, 24e-3, **point)
    # a follower of gain 0.8 whose output sits 1.6 mV high: 24 mV at the pair is vrep 28 mV above
    # vload, or 32 mV below
    offset = control.leg_offset(table, extension, lambda x: 0.8 * x + 1.6e-3, direction, **point)
    assert offset == pytest.approx(28e-3 if direction > 0 else -32e-3, abs=1e-5)


def test_garbled_proteresis_inputs_fail():
    table = gmid.load("sg13_lv_nmos", "tt")
    point = dict(vgs=0.2, vds=0.2, vsb=0.2, mos=Device("sg13_lv_nmos", 2.0, 1.0, 2))
    with pytest.raises(control.ControlError):
        control.compensating_offset(-1e-9, 3.5e6)
    with pytest.raises(control.ControlError):
        control.compensating_offset(13e-9, 0.0)
    with pytest.raises(control.ControlError):
        control.leg_sides(inversions=1.5)
    with pytest.raises(control.ControlError, match="must be positive"):
        control.leg_offset(table, 0.0, lambda x: x, 1, **point)
    with pytest.raises(control.ControlError, match="direction"):
        control.leg_offset(table, 1.0, lambda x: x, 2, **point)
    with pytest.raises(control.ControlError, match="needs more than 200 mV"):
        control.leg_offset(table, 1e6, lambda x: x, 1, **point)


def trips(on, off):
    return {"on_trip_mv": on, "off_trip_mv": off, "idle_trip_mv": 0.0}


def test_legs_over_cap_just_past_it():
    assert control.legs_over_cap({"tt": trips(-44.9, 44.9)}, 15e-3) == []
    assert control.legs_over_cap({"tt": trips(-45.1, 44.9)}, 15e-3) == ["early_on"]
    assert control.legs_over_cap({"tt": trips(-44.9, 45.1)}, 15e-3) == ["early_off"]


@pytest.mark.parametrize("order", [("tt", "ff_hot"), ("ff_hot", "tt")])
def test_legs_over_cap_takes_the_worst_corner_in_both_orders(order):
    figures = {"tt": trips(-30.0, 30.0), "ff_hot": trips(-46.0, 40.0)}
    assert control.legs_over_cap({name: figures[name] for name in order}, 15e-3) == ["early_on"]


def test_legs_over_cap_needs_figures():
    with pytest.raises(control.ControlError, match="no legs bench figures"):
        control.legs_over_cap({}, 15e-3)
    with pytest.raises(KeyError):
        control.legs_over_cap({"tt": {"on_trip_mv": -20.0}}, 15e-3)


def test_worst_compensation_just_past_the_tolerance():
    name, error = control.worst_compensation({"tt": 9.9, "ss_cold": -10.1}, 10.0)
    assert name == "ss_cold" and abs(error) > 10.0
    name, error = control.worst_compensation({"tt": 9.9, "ss_cold": -9.95}, 10.0)
    assert name == "ss_cold" and abs(error) <= 10.0


@pytest.mark.parametrize("order", [("tt", "ff_hot", "fs"), ("fs", "ff_hot", "tt")])
def test_worst_compensation_in_both_orders(order):
    values = {"tt": -2.0, "ff_hot": -36.2, "fs": 15.7}
    assert control.worst_compensation({name: values[name] for name in order}, 60.0) == ("ff_hot", -36.2)


def test_worst_compensation_without_a_figure_or_tolerance_fails():
    assert control.worst_compensation({"tt": 1.0, "ss_cold": math.nan}, 10.0) == ("ss_cold", math.inf)
    with pytest.raises(control.ControlError, match="no compensated"):
        control.worst_compensation({}, 10.0)
    with pytest.raises(control.ControlError, match="positive"):
        control.worst_compensation({"tt": 1.0}, 0.0)


def test_tolerances_match_the_project_rows():
    import tomllib
    config = tomllib.loads((ROOT / "signoff" / "harvester.toml").read_text())
    rows = {row["name"]: row for row in config["spec"]}
    for edge, tolerance in control.COMPENSATION_TOLERANCE_NS.items():
        row = rows[f"compensated_{edge}"]
        assert (row["min"], row["max"]) == (-tolerance, tolerance)


# rc filter

def test_rc_filter_bounds():
    tau, capacitance, resistance, low, high = control.rc_filter(20e-3, 0.6e6, 0.65e-6)
    assert low == pytest.approx(50e-9)
    assert high == pytest.approx(0.65e-6 / 3)
    assert low <= tau <= high
    assert resistance * capacitance == pytest.approx(tau)
    with pytest.raises(control.ControlError, match="third of the burst"):
        control.rc_filter(100e-3, 0.6e6, 0.65e-6)


# mismatch

def test_offset_sigma_against_pelgrom():
    avt = control.pelgrom()
    assert avt["sg13_lv_nmos"] == pytest.approx(3.9e-9)
    assert avt["sg13_lv_pmos"] == pytest.approx(2.2e-9)
    pair = Device("sg13_lv_nmos", 2.0, 1.0, 2)
    # hand: sqrt(2) 3.9 mV um / sqrt(4 um2) = 2.758 mV
    assert control.pair_sigma(avt["sg13_lv_nmos"], pair) == pytest.approx(2.758e-3, rel=1e-3)
    follower = Device("sg13_lv_nmos", 5.0, 0.3, 2)
    load = Device("sg13_lv_pmos", 1.0, 1.0, 2)
    sigma = control.offset_sigma(avt, pair, follower, load, load_gain=0.5, follower_gain=0.8)
    hand = math.sqrt((1.414214 * 3.9 / math.sqrt(3.0)) ** 2
                     + ((1.414214 * 3.9 / 2.0) ** 2 + (1.414214 * 2.2 / math.sqrt(2.0) * 0.5) ** 2) / 0.64)
    assert sigma == pytest.approx(hand * 1e-3, rel=1e-3)


def test_garbled_mismatch_inputs_fail(tmp_path, monkeypatch):
    pair = Device("sg13_lv_nmos", 2.0, 1.0, 2)
    with pytest.raises(control.ControlError, match="follower gain"):
        control.offset_sigma(control.pelgrom(), pair, pair, pair, 0.5, 1.5)
    with pytest.raises(DeviceError, match="finger width"):
        Device("sg13_lv_nmos", 2.0, 0.2, 2)
    with pytest.raises(DeviceError, match="10 nm"):
        Device("sg13_lv_nmos", 2.0, 0.3525, 2)
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(control.ControlError, match="missing"):
        control.pelgrom()
    (models / "sg13g2_moslv_mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(control.ControlError, match="sg13_lv_pmos"):
        control.pelgrom()


# reference resistor

def test_resistor_with_the_smallest_spread_in_both_orders():
    flat = {"tt": 1.0, "ss_cold": 0.95, "ff_hot": 1.05}
    steep = {"tt": 1.0, "ss_cold": 0.6, "ff_hot": 1.8}
    assert control.choose_resistor({0.0: flat, 1.0: steep}) == 0.0
    assert control.choose_resistor({1.0: steep, 0.0: flat}) == 0.0
    with pytest.raises(control.ControlError):
        control.choose_resistor({})


def test_resistor_values_from_the_kit(tmp_path):
    table = corners()
    values = control.resistor_values([table["tt"], table["ss_cold"]], tmp_path)
    # 100 um over the effective widths 0.506 um (rppd) and 0.46 um (rhigh) at 260 and 1360 Ohm per
    # square, heads left out
    assert values["rppd"]["tt"] == pytest.approx(100 / 0.506 * 260, rel=0.12)
    assert values["rhigh"]["tt"] == pytest.approx(100 / 0.46 * 1360, rel=0.12)
    assert values["rhigh"]["ss_cold"] > values["rhigh"]["tt"]


def test_reference_current_formula():
    # n 1.3, UT 25.865 mV at 300.15 K, ln 4, 4.5 MOhm: 10.36 nA by hand
    assert control.reference_current(1.3, 27.0, 4.0, 4.5e6) == pytest.approx(10.36e-9, rel=1e-3)
    with pytest.raises(control.ControlError):
        control.reference_current(1.3, 27.0, 1.0, 4.5e6)


def test_reference_current_against_simulation(tmp_path):
    """The beta multiplier alone, rendered from the template, against n UT ln K / R at tt."""
    from kauri_gate import bench, netlist
    table = corners()
    nmos = {name: gmid.load("sg13_lv_nmos", name) for name in table}
    reference = control.size_reference(list(table.values()), nmos, control.UNIT, control.REFERENCE_RATIO,
                                       control.CORE_CURRENT, tmp_path / "resistors")
    # 20 nA by construction: n UT ln 4 over the chosen resistor
    predicted = control.reference_current(reference.slope["tt"], 27.0, reference.ratio, reference.resistance)
    assert predicted == pytest.approx(10e-9, rel=1e-6)
    assert reference.share == 0.0
    assert 1.2 < reference.slope["tt"] < 1.4
    spec = load_spec(ROOT / "specs" / "sg13g2_0v7.toml")
    pmos = {name: gmid.load("sg13_lv_pmos", name) for name in table}
    switch = Device("sg13_lv_pmos", 0.5, 4.0, 3)
    # the reference alone is under test, so the power bound of the rule's second stage is lifted
    size = control.size_control(spec, nmos, pmos, tmp_path / "resistors", switch, power_limit=math.inf)
    assert size.reference.rppd_um == reference.rppd_um
    text = netlist.render("control", spec="tests", **size.netlist_context())
    path = tmp_path / "reference.spice"
    path.write_text(text[:text.index(".subckt comparator_pair")])
    simulated = control.simulate_reference(path, table["tt"], bench.corner_header(table["tt"]).splitlines(),
                                           tmp_path / "run")
    assert simulated == pytest.approx(predicted, rel=0.15)


def test_compensated_delays_by_hand():
    class Size:
        legs = {"early_on": {"offset_mv": {"tt": 35.0}}, "early_off": {"offset_mv": {"tt": 30.0}}}
    slopes = {"rise": 3.5e6, "fall": 0.6e6}
    # rise 30 ns less 35 mV at 3.5 mV/ns is 20 ns and 70 mV over vload; fall 100 ns less 50 ns
    trip = control.compensated(Size, {"rise": 30e-9, "fall": 100e-9}, slopes, 0.62)
    assert trip["rise_ns"] == pytest.approx(20.0)
    assert trip["on_error_mv"] == pytest.approx(70.0)
    assert trip["fall_ns"] == pytest.approx(50.0)
    assert trip["off_error_mv"] == pytest.approx(-30.0)
    # a baseline longer than the ramp to the clamp level reads the clamp overdrive
    late = control.compensated(Size, {"rise": 400e-9, "fall": 100e-9}, slopes, 0.62)
    assert late["on_error_mv"] == pytest.approx(620.0)


# clamp levels and follower offset against the built netlist

def built_control():
    path = ROOT / "build" / "views" / "control.spice"
    assert path.is_file(), "build/views/control.spice is missing, make builds it"
    return path


def bench_figures(name, netlist, corner, run_dir, figures):
    return bench.run(ROOT / "benches" / f"{name}.sp", [netlist, ROOT / "build" / "views" / "switch.spice"],
                     corner, run_dir, figures)


def test_clamp_levels_against_the_netlist(tmp_path):
    record = json.loads((ROOT / "build" / "sizing.json").read_text())["control"]
    predicted = record["second_stage"]["levels"]["ss_cold"]
    corner = corners()["ss_cold"]
    simulated = bench_figures("levels", built_control(), corner, tmp_path, ["rest_v", "closed_v", "trip_v"])
    # a replica at twice its current would move the trip level by about 25 mV
    assert simulated["trip_v"] == pytest.approx(predicted["trip_v"], abs=0.012)
    assert simulated["rest_v"] == pytest.approx(predicted["rest_v"], abs=0.012)
    assert simulated["closed_v"] == pytest.approx(predicted["closed_v"], abs=0.012)


def test_follower_offset_against_the_offset_bench(tmp_path):
    # the vload follower at twice its current, its fingers unchanged: the bench's offset moves by
    # the predicted difference of the two follower gate-source voltages, about -28 mV at tt
    record = json.loads((ROOT / "build" / "sizing.json").read_text())["control"]
    devices, units = record["devices"], record["units"]
    corner = corners()["tt"]
    nmos = gmid.load("sg13_lv_nmos", "tt")
    follower = Device(**{key: devices["follower"][key] for key in ("device", "l_um", "finger_w_um", "fingers")})
    load = Device(**{key: devices["follower_load"][key] for key in ("device", "l_um", "finger_w_um", "fingers")})
    unit = units["unit_na"]["tt"] * 1e-9
    rep_current = units["follower"] * unit
    load_current = units["follower_load"] * unit
    shift = (control.follower_offset(nmos, corner, follower, load, rep_current, 2 * load_current)
             - control.follower_offset(nmos, corner, follower, load, rep_current, load_current))
    assert shift < -0.01
    text = built_control().read_text()
    doubled, count = re.subn(r"^(XT3 shifted_load nbias vss vss sg13_lv_nmos) w=0\.600u (l=\S+) ng=2$",
                             r"\1 w=1.200u \2 ng=4", text, flags=re.M)
    assert count == 1
    path = tmp_path / "doubled.spice"
    path.write_text(doubled)
    base = bench_figures("offset", built_control(), corner, tmp_path / "base", ["offset_mv"])["offset_mv"]
    moved = bench_figures("offset", path, corner, tmp_path / "doubled", ["offset_mv"])["offset_mv"]
    # the doubled current also lowers the vload clip node, so the bench reads about 5 mV more; half or
    # twice the shift is still told apart
    assert (moved - base) * 1e-3 == pytest.approx(shift, abs=7e-3)


def test_garbled_follower_offset_inputs_fail():
    nmos = gmid.load("sg13_lv_nmos", "tt")
    finger = Device("sg13_lv_nmos", 10.0, 0.3, 1)
    with pytest.raises(control.ControlError, match="positive"):
        control.follower_offset(nmos, corners()["tt"], finger.times(3), finger, 30e-9, 0.0)


# leg trip points against the legs bench

def record_device(entry):
    return Device(**{key: entry[key] for key in ("device", "l_um", "finger_w_um", "fingers")})


def predicted_trips(share=None):
    """Trip points of both legs at tt from the tables, with the leg finger's own share or a given one."""
    record = json.loads((ROOT / "build" / "sizing.json").read_text())["control"]
    devices, units = record["devices"], record["units"]
    limits = load_limits(LIMITS)
    corner = limits.corner("tt")
    nmos = {"tt": gmid.load("sg13_lv_nmos", "tt")}
    pmos = {"tt": gmid.load("sg13_lv_pmos", "tt")}
    inputs = {name: record_device(devices[name]) for name in ("follower", "follower_load", "pair", "load")}
    mos = {name: record_device(devices[name]) for name in ("clip", "clip_rep")}
    leg_units = {"tail": units["tail"], "follower": units["follower"], "follower_load": units["follower_load"],
                 "clip_sink": units["clip_sink"]}
    point = control.leg_points(nmos, pmos, [corner], inputs, mos, leg_units,
                               {"tt": units["unit_na"]["tt"] * 1e-9})["tt"]
    if share is not None:
        point["share"] = share
    found = {}
    for leg, direction in (("early_on", -1), ("early_off", 1)):
        extension = record["legs"][leg]["fingers"] * point["share"] / inputs["load"].fingers
        found[leg] = control.leg_offset(nmos["tt"], extension, point["shift"], direction, mos=inputs["pair"],
                                        **point["point"]) * 1e3
    return found, point


@pytest.mark.parametrize("leg, key", [
    pytest.param("early_on", "on_trip_mv", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the early-on trip reads 2.2 mV over its prediction at tt, because "
                            "the prediction leaves out the comparator's own offset (+1.0 mV with the legs off)")),
    pytest.param("early_off", "off_trip_mv", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the early-off trip reads 4.3 mV (16 %) over its prediction at "
                            "tt, 3.2 mV measured from the trip with the legs off")),
])
def test_leg_trip_from_the_finger_share_against_the_legs_bench(tmp_path, leg, key):
    # the share of a 0.5/0.5 um finger at tt is about 0.78 of a 1/1 um one; the 1/1 share would move
    # the trip by 4 to 5 mV, so the prediction must land within 2 mV of the bench and the 1/1 one outside
    predicted, point = predicted_trips()
    assert 0.6 < point["share"] < 0.95
    wrong, _ = predicted_trips(share=1.0)
    views = ROOT / "build" / "views"
    simulated = bench.run(ROOT / "benches" / "legs.sp", [views / "control.spice"], corners()["tt"], tmp_path,
                          ["on_trip_mv", "off_trip_mv", "idle_trip_mv"], views=views)
    assert simulated[key] == pytest.approx(predicted[leg], abs=2.0)
    assert abs(simulated[key] - wrong[leg]) > 2.0


@pytest.mark.parametrize("leg, key", [
    ("early_on", "on_trip_mv"),
    pytest.param("early_off", "off_trip_mv", marks=pytest.mark.xfail(
        strict=True, reason="listed miss: the early-off leg moves the trip 3.2 mV further than its prediction "
                            "at tt")),
])
def test_leg_shift_from_the_idle_trip_against_the_legs_bench(tmp_path, leg, key):
    # the prediction holds the leg's own shift, so it is held to the trip less the trip with both legs
    # off; the 1/1 um share would move it by 4 to 5 mV
    predicted, _ = predicted_trips()
    wrong, _ = predicted_trips(share=1.0)
    views = ROOT / "build" / "views"
    simulated = bench.run(ROOT / "benches" / "legs.sp", [views / "control.spice"], corners()["tt"], tmp_path,
                          ["on_trip_mv", "off_trip_mv", "idle_trip_mv"], views=views)
    shift = simulated[key] - simulated["idle_trip_mv"]
    assert shift == pytest.approx(predicted[leg], abs=2.0)
    assert abs(shift - wrong[leg]) > 2.0
