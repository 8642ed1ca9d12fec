import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches.spiceinit import write_spiceinit  # noqa: E402
from measure.cosim import check_cosim_log  # noqa: E402
from measure.trim import (code_from_decisions, code_from_levels, decision_from_level,  # noqa: E402
                          engine_parameters, error_pct, mean_code, nominal_rc, offset_terms,
                          parse_figures, rc_from_step, read_coefficients)

PERIOD = 39.0625e-9
START_EDGE = 4               # rising edge that sees start
FIRST_EDGE = 5e-9
UNTRIMMED_CODE = 16
TRIALS = 10                  # two passes of five, the second with the ramp reversed
TRIAL_FIGURES = ("v", "mean", "second", "q")

# input step of the R1 C1 measurement
RELEASE = 60e-9
STEP_ON = 90e-9
STEP_CLOCKS = 4
SETTLE = 20e-9


def log(message):
    print(message, file=sys.stderr, flush=True)


def edge(index):
    return FIRST_EDGE + index * PERIOD


def fill(template, values):
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = [line for line in text.splitlines() if "@" in line]
    if leftover:
        raise RuntimeError(f"{template}: unfilled placeholder in {leftover[0]!r}")
    return text


def run_deck(work, name, text):
    (work / "trim_common.sp").write_text(fill("trim_common.sp", {"ROOT": ROOT}))
    deck = work / f"{name}.sp"
    deck.write_text(text.replace(f"{ROOT}/benches/trim_common.sp", "trim_common.sp"))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} with exit code {result.returncode}, see {name}.log")
    return result.stdout, result.stdout + result.stderr


def setup(work):
    write_spiceinit(work)
    subprocess.run(["iverilog", "-g2012", "-o", str(work / "trim_engine.vvp"), str(ROOT / "rtl" / "trim_engine.sv")],
                   check=True)


def common_values():
    return {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": ROOT,
    }


# SEARCH
def search(work, vdd, engine, design):
    trial_clocks = (engine["RESET_CLOCKS"] + 1 + engine["RAMP_CLOCKS"] + 1
                    + engine["COMPARE_CLOCKS"] + 1)
    trials = []
    for trial in range(TRIALS):
        # The decision edge enters Decide, after reset, release, ramp, settle
        # and compare. Integrator 2 integrates integrator 1 over the compare window.
        decision = edge(START_EDGE + trial * trial_clocks + trial_clocks - 1)
        compare = decision - engine["COMPARE_CLOCKS"] * PERIOD
        trials.append(f"meas tran trial{trial}_v find held at={decision - 1e-9:.6e}")
        trials.append(f"meas tran trial{trial}_mean avg held from={compare:.6e} to={decision:.6e}")
        trials.append(f"meas tran trial{trial}_second find second at={decision - 1e-9:.6e}")
        trials.append(f"meas tran trial{trial}_q find v(dout) at={decision + PERIOD / 2:.6e}")
        for key in TRIAL_FIGURES:
            trials.append(f'echo "trial{trial}_{key} = $&trial{trial}_{key}"')
    finish = edge(START_EDGE + TRIALS * trial_clocks + engine["RESET_CLOCKS"])
    values = common_values()
    values.update({
        "VDD": vdd,
        "VHALF": vdd / 2,
        "START_EDGE": START_EDGE,
        "STOP": f"{finish + 1 * PERIOD:.6e}",
        "READ": f"{finish + 0.5 * PERIOD:.6e}",
        "TRIALS": "\n".join(trials),
        "WAVES": "search_waves.txt",
    })
    output, log_text = run_deck(work, "search", fill("trim_search.sp", values))
    check_cosim_log(log_text, "search deck")
    names = [f"b{index}_v" for index in range(5)] + ["done_v"]
    figures = parse_figures(output, names)
    if figures["done_v"] < 0.75 * vdd:
        raise RuntimeError("the engine did not finish the search")

    found = []
    for trial in range(TRIALS):
        values = parse_figures(output, [f"trial{trial}_{key}" for key in TRIAL_FIGURES])
        found.append({key: values[f"trial{trial}_{key}"] for key in TRIAL_FIGURES})
        log(f"trial {trial}: integrator 1 {found[-1]['v']:.4f} V at the decision edge, "
            f"{found[-1]['mean']:.4f} V over the compare window, integrator 2 {found[-1]['second'] * 1e3:.2f} mV, "
            f"decision {found[-1]['q']:.2f} V")
    decisions = [decision_from_level(trial["q"], vdd) for trial in found]
    half = TRIALS // 2
    code_first = code_from_decisions(decisions[:half], reversed_ramp=False)
    code_second = code_from_decisions(decisions[half:], reversed_ramp=True)
    code = code_from_levels([figures[f"b{index}_v"] for index in range(5)], vdd)
    if code != mean_code(code_first, code_second):
        raise RuntimeError(f"the engine loaded code {code}, but its decisions give passes of "
                           f"{code_first} and {code_second}")

    # trial 0 of each pass runs at code 16
    offsets = offset_terms((found[0]["mean"], found[half]["mean"]), (found[0]["second"], found[half]["second"]),
                           design, engine["RAMP_CLOCKS"], engine["COMPARE_CLOCKS"], PERIOD)
    return code, code_first, code_second, offsets


# R1 C1 AT A HELD CODE
def ramp(work, name, code, temp):
    step_off = STEP_ON + STEP_CLOCKS * PERIOD
    values = common_values()
    values.update({f"B{index}": "hi" if code >> index & 1 else "lo" for index in range(5)})
    values.update({
        "TEMP": temp,
        "RELEASE": f"{RELEASE:.6e}",
        "ON": f"{STEP_ON:.6e}",
        "OFF": f"{step_off:.6e}",
        "BEFORE": f"{STEP_ON - 2e-9:.6e}",
        "AFTER": f"{step_off + SETTLE:.6e}",
        "STOP": f"{step_off + SETTLE + 5e-9:.6e}",
    })
    output, _ = run_deck(work, name, fill("trim_ramp.sp", values))
    figures = parse_figures(output, ["before_v", "after_v", "drive_vs"])
    held = figures["after_v"] - figures["before_v"]
    rc = rc_from_step(figures["drive_vs"], held)
    log(f"{name}: code {code}, {temp} C, output step {held:.4f} V, R1 C1 {rc * 1e9:.2f} ns")
    return rc


def main():
    parser = argparse.ArgumentParser(description="Trim search on transistors, then R1 C1 at the found code.")
    parser.add_argument("--spread", action="store_true",
                        help="the search and the trimmed R1 C1 only, for mismatch spreads")
    args = parser.parse_args()

    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    design = read_coefficients((ROOT / "model" / "coefficients.txt").read_text())
    rc_nominal = nominal_rc(design)
    engine = engine_parameters((ROOT / "rtl" / "trim_engine.sv").read_text(),
                               ["RESET_CLOCKS", "RAMP_CLOCKS", "COMPARE_CLOCKS"])
    setup(work)

    code, code_first, code_second, offsets = search(work, vdd, engine, design)
    log(f"code found: {code}, passes {code_first} and {code_second}")

    runs = {"trimmed": (code, temp)}
    if not args.spread:
        runs.update({
            "untrimmed": (UNTRIMMED_CODE, temp),
            "cold": (code, -40),
            "hot": (code, 125),
        })
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(ramp, work, f"ramp_{name}", *args) for name, args in runs.items()}
        rc = {name: future.result() for name, future in futures.items()}

    print(f"code = {code}")
    print(f"code_first = {code_first}")
    print(f"code_second = {code_second}")
    for name, value in offsets.items():
        print(f"{name} = {value:.4f}")
    print(f"rc_ns = {rc['trimmed'] * 1e9:.4f}")
    print(f"rc_error_pct = {error_pct(rc['trimmed'], rc_nominal):.4f}")
    if not args.spread:
        print(f"untrimmed_error_pct = {error_pct(rc['untrimmed'], rc_nominal):.4f}")
        print(f"drift_cold_pct = {error_pct(rc['cold'], rc['trimmed']):.4f}")
        print(f"drift_hot_pct = {error_pct(rc['hot'], rc['trimmed']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        log(f"trim bench failed: {failure}")
        sys.exit(1)
