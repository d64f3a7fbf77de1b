import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/bsamp.toml"


@pytest.fixture
def sizing_copy(tmp_path):
    """A copy of the sizing record that a test may change."""
    copy = tmp_path / "bsamp.toml"
    shutil.copy(SIZING, copy)
    return copy


@pytest.fixture(autouse=True)
def from_root(monkeypatch):
    monkeypatch.chdir(ROOT)
