import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]


@pytest.fixture(scope="module")
def studies():
    spec = importlib.util.spec_from_file_location("studies_run", ROOT / "benches/studies/run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_the_corner_shift_follows_the_instance_width(studies, tmp_path):
    # tt carries no corner shift, so the merged device and its finger agree; ff and ss shift them apart
    # by equal and opposite amounts, the merged device less than its finger
    deck = ROOT / "benches/studies/merged_threshold.sp"
    figures = {corner: studies.run(tmp_path, deck, corner, corner, {}) for corner in ("tt", "ff_hot", "ss_cold")}
    differences = {corner: found["merged_mv"] - found["finger_mv"] for corner, found in figures.items()}
    assert differences["tt"] == pytest.approx(0, abs=1e-3)
    assert 1 < differences["ff_hot"] < 5
    assert differences["ss_cold"] == pytest.approx(-differences["ff_hot"], rel=0.05)
