from pathlib import Path

import pytest

from measure.cosim import check_cosim_log, cosim_failures

# ngspice logs of tests/cases/cosim_engine.sp with SIMARG set to trim_engine.vvp
# in the run folder (loaded) and to $ROOT/build/trim/trim_engine.vvp (unloaded,
# stopped by hand after the last line shown, where the transient hung)
CASES = Path(__file__).parent / "cases"
LOADED = (CASES / "cosim_loaded.log").read_text()
UNLOADED = (CASES / "cosim_unloaded.log").read_text()


def test_loaded_engine_passes():
    assert cosim_failures(LOADED) == []
    check_cosim_log(LOADED)


def test_unloaded_engine_fails():
    assert len(cosim_failures(UNLOADED)) == 3
    with pytest.raises(RuntimeError, match="did not load"):
        check_cosim_log(UNLOADED, "loop")


@pytest.mark.parametrize("line", [
    "Instance: aengine   Message: Warning: mismatched XSPICE/co-simulator output counts: 21/0.",
    "Instance: aengine   Message: Warning: mismatched XSPICE/co-simulator input counts: 10/0.",
    "/tmp/run/trim_engine.vvp: Unable to open input file.",
])
def test_each_warning_alone_fails(line):
    with pytest.raises(RuntimeError, match="did not load"):
        check_cosim_log(LOADED + line + "\n")


@pytest.mark.parametrize("text", ["", "no value\n", LOADED.replace("Circuit:", "Circ")])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(RuntimeError, match="not an ngspice log"):
        check_cosim_log(text)
