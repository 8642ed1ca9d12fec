import re

# ngspice only warns when d_cosim could not start its simulator, then runs on
# with the engine's bridges undriven, so these lines void a run.
_UNLOADED = (
    re.compile(r"Unable to open input file", re.IGNORECASE),
    re.compile(r"mismatched XSPICE/co-simulator (input|output) counts", re.IGNORECASE),
    re.compile(r"d_cosim.*(cannot|can't|could not|failed)", re.IGNORECASE),
)
_CIRCUIT = re.compile(r"^\s*Circuit:", re.MULTILINE)


def cosim_failures(text):
    """Lines of an ngspice log that show a co-simulation that did not load."""
    return [line.strip() for line in text.splitlines() if any(pattern.search(line) for pattern in _UNLOADED)]


def check_cosim_log(text, what="ngspice log"):
    """Raises RuntimeError unless the text is an ngspice log whose co-simulation loaded."""
    if not text or not _CIRCUIT.search(text):
        raise RuntimeError(f"{what}: not an ngspice log (no 'Circuit:' line)")
    failures = cosim_failures(text)
    if failures:
        raise RuntimeError(f"{what}: the co-simulation did not load ({failures[0]})")


def check_run_log(run_dir, name="run.log"):
    """Reads the ngspice log of a sign-off deck run and checks its co-simulation."""
    path = f"{run_dir}/{name}"
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as failure:
        raise RuntimeError(f"{path}: {failure.strerror}") from None
    check_cosim_log(text, path)
