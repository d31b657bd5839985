"""The model binary of a test session: built once into the session's own temporary folder (no build is taken
from an earlier session, a bench or the project's build/), and given to the tests that run the model."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "python"))

from stabaud import model_run  # noqa: E402


@pytest.fixture(scope="session")
def binary(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model_build"))
