import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import logic  # noqa: E402


def test_count_read():
    assert logic.failure_count("conversions = 466\nfailures = 12\n") == 12
    assert logic.failure_count("fail: code 3 for 0.3 V\nfailures = 0\n") == 0


@pytest.mark.parametrize("output", [
    "conversions = 466\n",
    "failures = 1\nfailures = 0\n",
    "failures = many\n",
    "failures = -1\n",
    "",
])
def test_missing_or_garbled_count_fails(output):
    with pytest.raises(logic.BenchError):
        logic.failure_count(output)
