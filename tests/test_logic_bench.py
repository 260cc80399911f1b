# ==============================================================================
# test_logic_bench.py : logs read by the logic bench
# ==============================================================================

import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("logic_bench", os.path.join(ROOT, "benches", "logic.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)


def test_reset_errors_are_read():
    text = ("release on an edge: bias_en rose on edge 5 after the release\n"
            "reset_errors = 2\nunknown_outputs = 0\n")
    assert bench.reset_errors(text) == 2
    assert bench.reset_errors("reset_errors = 0\n") == 0


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = 0\n",
    "reset_errors = 1\nreset_errors = 0\n",
    "reset_errors = one\n",
    "  reset_errors = 3\n",
])
def test_missing_or_garbled_reset_errors_fail(text):
    with pytest.raises(ValueError):
        bench.reset_errors(text)
