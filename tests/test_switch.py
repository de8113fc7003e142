import dataclasses

import pytest

from kauri_gate import bench, gmid, switch
from kauri_gate.spec import SpecError, load_spec

from conftest import CASES, ROOT

CORNERS = ["tt", "ss_cold", "ff_hot", "sf", "fs"]


class StandInTable:
    """Per-finger conductance and leakage that do not depend on length or finger width."""

    def __init__(self, conductance, leakage):
        self.conductance = conductance
        self.leakage = leakage

    def lookup(self, quantity, vgs, vds, vsb=0.0, l=None, finger_w=None, fingers=1):
        if vgs == 0.0:
            assert quantity == "id"
            return self.leakage * fingers
        values = {"id": 0.75 * self.conductance * vds, "gds": 0.5 * self.conductance}
        return values[quantity] * fingers


def stand_in_spec(ron_kohm=2.0, reverse_na=5.0):
    spec = load_spec(ROOT / "specs" / "sg13g2_0v7.toml", root=ROOT)
    rows = dict(spec.limits.rows)
    rows["switch_on_resistance"] = dataclasses.replace(rows["switch_on_resistance"], max=ron_kohm)
    rows["switch_reverse_current"] = dataclasses.replace(rows["switch_reverse_current"], max=reverse_na)
    limits = dataclasses.replace(spec.limits, rows=rows)
    values = dict(spec.values, **{"devices.lengths": [0.3e-6], "devices.finger_widths": [1e-6]})
    return dataclasses.replace(spec, limits=limits, values=values)


def tables(weak, leaky):
    # 4.9 fingers needed at the weak corner and 5.1 allowed at the leaky one, at 2 kOhm and 5 nA
    result = {name: StandInTable(conductance=1.0 / (4.0 * 2000.0), leakage=0.5e-9) for name in CORNERS}
    result[weak] = StandInTable(conductance=1.0 / (4.9 * 2000.0), leakage=0.5e-9)
    result[leaky] = StandInTable(conductance=1.0 / (4.0 * 2000.0), leakage=5e-9 / 5.1)
    return result


@pytest.mark.parametrize("weak, leaky", [("ss_cold", "ff_hot"), ("ff_hot", "ss_cold")])
def test_binding_corners_in_both_orders(weak, leaky):
    size = switch.size_switch(stand_in_spec(), tables(weak, leaky))
    assert size.fingers == 5
    assert size.ron_corner == weak
    assert size.leakage_corner == leaky
    assert size.w_min_um == pytest.approx(4.9)
    assert size.w_max_um == pytest.approx(5.1)


@pytest.mark.parametrize("ron_kohm, reverse_na", [(1.94, 5.0), (2.0, 4.85)])
def test_limit_just_past_the_window_edge_is_refused(ron_kohm, reverse_na):
    with pytest.raises(switch.SizingError, match="no width meets both"):
        switch.size_switch(stand_in_spec(ron_kohm, reverse_na), tables("ss_cold", "ff_hot"))


def test_missing_corner_table_is_refused():
    partial = tables("ss_cold", "ff_hot")
    del partial["sf"]
    with pytest.raises(switch.SizingError, match="sf"):
        switch.size_switch(stand_in_spec(), partial)


def test_limit_without_unit_is_refused():
    spec = stand_in_spec()
    rows = dict(spec.limits.rows)
    rows["switch_on_resistance"] = dataclasses.replace(rows["switch_on_resistance"], unit="furlong")
    spec = dataclasses.replace(spec, limits=dataclasses.replace(spec.limits, rows=rows))
    with pytest.raises(SpecError, match="unknown unit"):
        switch.size_switch(spec, tables("ss_cold", "ff_hot"))


def test_bench_on_stand_in_switch(tmp_path):
    spec = load_spec(ROOT / "specs" / "sg13g2_0v7.toml", root=ROOT)
    figures = bench.run(ROOT / "benches" / "switch.sp", [CASES / "switch_standin.spice"],
                        spec.limits.corner("tt"), tmp_path, ["ron_kohm", "reverse_na"])
    assert figures["ron_kohm"] == pytest.approx(1.5, rel=1e-3)
    assert figures["reverse_na"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("corner_name", ["ss_cold", "ff_hot"])
def test_table_figures_against_simulation(tmp_path, corner_name):
    # four fingers of 4 um at L 0.3 um, on-resistance from the table at VSD 50 mV
    spec = load_spec(ROOT / "specs" / "sg13g2_0v7.toml", root=ROOT)
    corner = spec.limits.corner(corner_name)
    table = gmid.load("sg13_lv_pmos", corner_name, directory=ROOT / "build" / "gmid")
    fingers = 4
    hand = 1.0 / (fingers * switch.finger_conductance(table, corner.vdd, 0.3e-6, 4e-6)) / 1e3
    leakage = fingers * switch.finger_leakage(table, corner.vdd, 0.3e-6, 4e-6) * 1e9
    netlist = tmp_path / "switch.spice"
    netlist.write_text(".subckt switch vrec vload gate\n"
                       f"XM1 vrec gate vload vload sg13_lv_pmos w={fingers * 4}u l=0.3u ng={fingers}\n"
                       ".ends switch\n")
    figures = bench.run(ROOT / "benches" / "switch.sp", [netlist], corner, tmp_path / "run",
                        ["ron_kohm", "reverse_na"])
    assert hand == pytest.approx(figures["ron_kohm"], rel=0.05)
    assert leakage == pytest.approx(figures["reverse_na"], rel=0.05)
