import pytest

PINS = {"VDD": 1.8, "VRET": 0.6, "VNB": -0.4}


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder with the supply and bias pins that sign-off passes to a post."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name, value in PINS.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    return tmp_path
