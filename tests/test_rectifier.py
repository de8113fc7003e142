import math
import re

import pytest

from kauri_gate import bench, kit, netlist, rectifier
from kauri_gate.spec import load_limits

from conftest import CASES, ROOT

FREQUENCY = 2.45e9
OMEGA = 2 * math.pi * FREQUENCY


def tt_corner():
    return load_limits(ROOT / "signoff" / "harvester.limits.toml").corner("tt")


def test_available_power_of_the_source_amplitude():
    # -12 dBm from 50 Ohm: V = sqrt(8 R P) = 0.1589 V peak differential
    assert rectifier.available_amplitude(rectifier.dbm_to_w(-12)) == pytest.approx(0.15887, rel=1e-4)
    assert rectifier.dbm_to_w(-12) == pytest.approx(63.096e-6, rel=1e-4)


def test_match_without_loss_equals_the_closed_form_l_match():
    resistance, capacitance = 10e3, 60e-15
    series_h, shunt_b = rectifier.lossless_l_match(resistance, capacitance, FREQUENCY)
    # hand calculation: Q = sqrt(10000 / 50 - 1) = 14.107, X = 705.3 Ohm, B = 1.4107 mS - 0.9236 mS
    assert series_h * OMEGA == pytest.approx(705.34, rel=1e-4)
    assert shunt_b == pytest.approx(1.4107e-3 - OMEGA * 60e-15, rel=1e-4)

    match = rectifier.design_match(1 / resistance, OMEGA * capacitance, FREQUENCY, q=1e9)
    assert match.series_h == pytest.approx(series_h, rel=1e-6)
    assert match.shunt_kind == "C"
    assert match.shunt_value * OMEGA == pytest.approx(shunt_b, rel=1e-6)
    assert match.efficiency == pytest.approx(1.0, rel=1e-6)


def test_lossy_match_needs_a_shunt_inductor_for_a_large_capacitance():
    match = rectifier.design_match(1 / 10e3, OMEGA * 200e-15, FREQUENCY, q=35)
    assert match.shunt_kind == "L"
    assert 0.3 < match.efficiency < 0.95
    assert rectifier.load_amplitude(match, 1 / 10e3, OMEGA * 200e-15, 1.0) == pytest.approx(
        match.load_amplitude_per_volt, rel=1e-9)


@pytest.mark.parametrize("conductance", [0.0, 1 / 40.0, float("nan")])
def test_a_load_that_cannot_be_matched_is_refused(conductance):
    with pytest.raises(rectifier.RectifierError):
        rectifier.design_match(conductance, OMEGA * 50e-15, FREQUENCY)


def test_unit_floor():
    assert rectifier.check_units(8, 8) == 8
    with pytest.raises(rectifier.RectifierError, match="N = 7 is below the floor of 8"):
        rectifier.check_units(7, 8)


def test_replica_bound_just_past_the_floor():
    smallest = rectifier.mim_capacitance(rectifier.MIM_MIN_SIDE_UM, rectifier.MIM_MIN_SIDE_UM)
    per_unit = 20e-15 + rectifier.WIRING_F + smallest
    assert rectifier.replica_units(8 * per_unit, 20e-15) == 8
    assert rectifier.replica_units(8 * per_unit * 0.999, 20e-15) == 7


def test_unit_count_takes_the_smaller_bound_in_both_orders():
    # finger bound width / 0.3 um against the capacitance bound, each the smaller in turn
    assert rectifier.unit_count(6.0, 30) == 20
    assert rectifier.unit_count(30.0, 20) == 20


@pytest.mark.parametrize("value", [float("nan"), -1e-15])
def test_garbled_replica_inputs_fail(value):
    with pytest.raises(rectifier.RectifierError):
        rectifier.replica_units(850e-15, value)


def test_unit_under_the_finger_floor_is_refused():
    with pytest.raises(rectifier.RectifierError, match="under the 0.3 um finger"):
        rectifier.unit_of(2.0, 8)


def test_mim_side_round_trip():
    side = rectifier.mim_side(850e-15)
    assert rectifier.mim_capacitance(side, side) == pytest.approx(850e-15, rel=2e-3)
    with pytest.raises(rectifier.RectifierError, match="below the smallest"):
        rectifier.mim_side(1e-15)


def test_widest_width_reaching_the_target():
    candidates = [(4.0, 0.95), (8.0, 0.86), (16.0, 0.78), (32.0, 0.70), (48.0, 0.66)]
    width = rectifier.widest(candidates, 0.74)
    assert 16.0 < width < 32.0
    assert rectifier.widest(list(reversed(candidates)), 0.74) == pytest.approx(width)
    assert rectifier.widest(candidates, 0.96) is None


def test_open_circuit_point_on_a_small_rectifier(tmp_path):
    # hand check: a single-stage rectifier cannot exceed its peak drive, and the input is capacitive
    nmos = rectifier.Device(rectifier.NMOS, 0.13, 1.0, 8)
    pmos = rectifier.Device(rectifier.PMOS, 0.13, 1.0, 16)
    point = rectifier.open_circuit(nmos, pmos, tt_corner(), FREQUENCY, 0.8, tmp_path)
    assert 0.4 < point.voc < 0.8
    assert point.conductance > 0
    assert 5e-15 < point.capacitance(FREQUENCY) < 200e-15


def test_sensitivity_bench_on_a_stand_in(tmp_path):
    # 8 kOhm || 100 fF matched from 50 Ohm, output held at 0.55 V
    conductance, susceptance = 1 / 8e3, OMEGA * 100e-15
    match = rectifier.design_match(conductance, susceptance, FREQUENCY, q=35)
    views = tmp_path / "views"
    netlist.write("matching", views, spec="tests", **match.record())
    figures = bench.run(ROOT / "benches" / "sensitivity.sp", [CASES / "sensitivity_standin.spice"],
                        tt_corner(), tmp_path / "run",
                        ["pav_dbm", "voc_v", "drift_mv", "rin_kohm", "cin_ff", "amplitude_v"], views=views)
    assert figures["pav_dbm"] == pytest.approx(-12.0, abs=1e-3)
    assert figures["voc_v"] == pytest.approx(0.55, abs=1e-6)
    assert figures["rin_kohm"] == pytest.approx(8.0, rel=0.01)
    assert figures["cin_ff"] == pytest.approx(100.0, rel=0.01)
    expected = match.load_amplitude_per_volt * rectifier.available_amplitude(rectifier.dbm_to_w(-12))
    assert figures["amplitude_v"] == pytest.approx(expected, rel=0.01)


def test_unsettled_output_gives_no_figure(tmp_path):
    match = rectifier.design_match(1 / 8e3, OMEGA * 100e-15, FREQUENCY, q=35)
    views = tmp_path / "views"
    netlist.write("matching", views, spec="tests", **match.record())
    moving = (CASES / "sensitivity_standin.spice").read_text().replace(
        "vout vrec vss 0.55", "vout vrec vss pwl(0 0 2u 1)")
    standin = tmp_path / "moving.spice"
    standin.write_text(moving)
    with pytest.raises(kit.SimulationError, match="voc_v"):
        bench.run(ROOT / "benches" / "sensitivity.sp", [standin], tt_corner(), tmp_path / "run",
                  ["voc_v"], views=views)
