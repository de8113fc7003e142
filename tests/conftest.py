import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    if not os.environ.get("PDK_ROOT"):
        raise RuntimeError("PDK_ROOT must be set for the tests")
