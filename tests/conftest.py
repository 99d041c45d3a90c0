# ---------------------------------------------------------------------------
# conftest.py: fixtures shared by the test files
# ---------------------------------------------------------------------------
import subprocess

import pytest


@pytest.fixture
def batch_runs(monkeypatch):
    """Working folders of the ngspice batch runs started during a test."""
    calls = []
    original = subprocess.Popen

    def counting(command, *args, **kwargs):
        if command[:2] == ["ngspice", "-b"]:
            calls.append(kwargs.get("cwd"))
        return original(command, *args, **kwargs)
    monkeypatch.setattr(subprocess, "Popen", counting)
    return calls
