import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import logic  # noqa: E402

FINISH = "benches/logic/sequencer_tb.sv:478: $finish called at 2350500000 (1ps)"


def test_good_log_gives_its_count():
    print("reading a finished log")
    log = f"case isolated triggers\n  4 runs, 0 mismatched cycles, 0 failures\nfailures = 3\n{FINISH}\n"
    assert logic.parse_count(log, "failures") == 3


@pytest.mark.parametrize("log", [
    f"case isolated triggers\n{FINISH}\n",
    f"failures = 0\nfailures = 0\n{FINISH}\n",
    f"failures = 0x\n{FINISH}\n",
    f"failures = -1\n{FINISH}\n",
    f"failures: 0\n{FINISH}\n",
    "failures = 0\n",
    f"{FINISH}\nfailures = 0\n",
])
def test_bad_log_fails(log):
    print(f"reading a log that must fail: {log!r}")
    with pytest.raises(logic.BenchError):
        logic.parse_count(log, "failures")


def test_other_names_are_not_taken():
    print("reading a log with a longer name only")
    with pytest.raises(logic.BenchError):
        logic.parse_count(f"failures_listed = 0\n{FINISH}\n", "failures")
