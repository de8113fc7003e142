import json
import subprocess

import pytest

from kauri_gate import extracted, rectifier

from conftest import CASES, ROOT


def test_known_capacitance_on_vrep():
    mim, wiring = extracted.net_capacitance(CASES / "extracted_small.spice", "vrep")
    # 6 um2 x 1.5 fF plus 10 um x 40 aF, and 2 + 0.5 fF to other nets; 7 fF inside vrep does not count
    assert mim == pytest.approx(9.4e-15, rel=1e-9)
    assert wiring == pytest.approx(2.5e-15, rel=1e-9)


def test_garbled_and_missing_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("Cw0 vrep vss lots\n")
    with pytest.raises(extracted.ExtractionError, match="cannot read"):
        extracted.net_capacitance(garbled, "vrep")
    with pytest.raises(extracted.ExtractionError, match="does not exist"):
        extracted.net_capacitance(tmp_path / "none.spice", "vrep")
    with pytest.raises(extracted.ExtractionError, match="no capacitance"):
        extracted.net_capacitance(CASES / "extracted_small.spice", "vload")


def test_extracted_replica_holds_its_share_of_c_om():
    # C_OR and its wiring, plus the predicted vrep load, against C_OM / N
    subprocess.run(["signoff", "extract", "signoff/harvester.toml", "replica"], check=True,
                   capture_output=True, text=True, timeout=300)
    record = json.loads((ROOT / "build" / "sizing.json").read_text())
    mim, wiring = extracted.net_capacitance(ROOT / "build" / "extracted" / "replica.spice", "vrep")
    share = record["rectifier"]["c_om_ff"] * 1e-15 / record["rectifier"]["units"]
    load = record["replica"]["vrep_load_ff"] * 1e-15
    assert wiring < rectifier.WIRING_F
    assert mim + wiring + load == pytest.approx(share, rel=0.15)
