"""Every test keeps ngspice runs out of the project's store of finished runs (python/stabaud/spicememo.py):
a test's fake or short run must never stand in for a real one, nor a stored real run answer a test."""

import pytest


@pytest.fixture(autouse=True)
def _private_spice_memo(tmp_path_factory, monkeypatch):
    monkeypatch.setenv("STABAUD_SPICE_MEMO", str(tmp_path_factory.mktemp("spice_memo")))
