"""Supply bench: the transistors' current in a running loop plus the routed trim engine's conversion-time current."""
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from benches import loop_run, model_run  # noqa: E402
from measure.power import parse_annotation, parse_power_report  # noqa: E402
from measure.trim import parse_figures  # noqa: E402
from model import params  # noqa: E402

PERIOD = 39.0625e-9
FULL_SCALE = 0.5             # V differential
FRACTION = 0.5
CODE = 16                    # the register's reset value

# TRANSISTOR LOOP
FIRST = 4                    # clocks until the engine has loaded the code
SETTLE = 32
AVERAGED = 64

# ENGINE RECORD
ENGINE_FIRST = 68
ENGINE_CLOCKS = 1024
VARIANT = "ihp-sg13g2/trim_engine/base"
LIBERTY = "platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
LIBERTY_VDD = 1.2
CELL_MODELS = ("sg13g2_stdcell.v", "sg13g2_udp.v")


def log(message):
    print(message, file=sys.stderr, flush=True)


def fill(template, values):
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = [line for line in text.splitlines() if "@" in line]
    if leftover:
        raise RuntimeError(f"{template}: unfilled placeholder in {leftover[0]!r}")
    return text


def run(command, folder, name, env=None):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, env=env)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"{command[0]} failed with exit code {result.returncode}, see {folder.name}/{name}.log")
    return result.stdout + result.stderr


# ANALOG
def analog_current(work, vdd, common_mode):
    folder = work / "loop"
    folder.mkdir(exist_ok=True)
    start = (FIRST + SETTLE) * PERIOD
    stop = start + AVERAGED * PERIOD
    deck = loop_run.local_fixture(fill("supply_loop.sp", {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": ROOT,
        "VIN_DC": FRACTION * FULL_SCALE,
        "VIN_CM": common_mode,
        "FROM": f"{start:.6e}",
        "TO": f"{stop:.6e}",
        "STOP": f"{stop + 0.6 * PERIOD:.6e}",
    }), root_mark=ROOT)
    output = loop_run.run_deck(folder, "supply_loop.sp", deck)
    errors = [line for line in output.splitlines()
              if re.match(r"\s*error", line, re.I) or re.search(r"aborted|timestep too small", line, re.I)]
    if errors:
        raise RuntimeError(f"transistor loop: {errors[0].strip()}")
    figures = parse_figures(output, ["analog_ua", "ovf_peak_v"])
    if figures["ovf_peak_v"] > vdd / 2:
        raise RuntimeError("the overload reset fired while the supply current was averaged")
    log(f"transistor loop: {figures['analog_ua']:.1f} uA over {AVERAGED} clocks")
    return figures["analog_ua"]


# ENGINE
def route(work):
    folder = work / "flow"
    folder.mkdir(exist_ok=True)
    run(["sh", str(ROOT / "flow" / "trim_flow.sh")], folder, "trim_flow", dict(os.environ, SIGNOFF_DIR=str(folder)))
    results = folder / "orfs" / "results" / VARIANT
    for name in ("6_final.odb", "6_final.v", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise RuntimeError(f"the flow left no {name}")
    return results


def engine_record(folder, results, common_mode, seed):
    """VCD of the routed netlist through a conversion, driven by the modulator model's bitstream."""
    params.write_params(params.nominal(), str(folder / "model_params.txt"),
                        "nominal design values, written by benches/supply.py")
    model_run.prepare(str(folder))
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [ROOT / source for source in model_run.SOURCES if source != "rtl/trim_engine.sv"]
    sources += [results / "6_final.v"] + [kit / name for name in CELL_MODELS] + [ROOT / "benches" / "engine_dump.sv"]
    start_ns = ENGINE_FIRST * PERIOD * 1e9
    command = ["iverilog", "-g2012", "-o", "engine_tb.vvp", "-I", str(folder), "-s", model_run.TOP, "-s", "engine_dump",
               "-P", f"engine_dump.START={start_ns!r}", "-P", f"{model_run.TOP}.AT_TRIM=0",
               "-P", f"{model_run.TOP}.NOISE_ON=0", "-P", f"{model_run.TOP}.SEED={seed}"]
    # Icarus says 'sorry' to some of the kit's edge-sensitive timing paths and
    # drops them, which a run without delays does not need.
    run(command + [str(source) for source in sources], folder, "iverilog")
    output = model_run.simulate(str(folder / "engine_tb.vvp"), str(folder), [
        "mode=convert", f"cm={common_mode}", f"code={CODE}", f"first={ENGINE_FIRST}", f"count={ENGINE_CLOCKS}",
        f"bits={folder / 'engine_bits.txt'}", "source=dc", f"vin={FRACTION * FULL_SCALE!r}"])
    (folder / "engine_tb.log").write_text(output)
    if model_run.printed(output, "bits") != ENGINE_CLOCKS:
        raise RuntimeError("the engine's testbench wrote the wrong number of bits")
    bits = model_run.read_bits(str(folder / "engine_bits.txt"), ENGINE_CLOCKS)
    return sum(bits) / len(bits), model_run.printed(output, "overload")


def engine_current(work, common_mode, seed):
    folder = work / "engine"
    folder.mkdir(exist_ok=True)
    results = route(work)
    log("engine flow done")
    mean, overloads = engine_record(folder, results, common_mode, seed)
    for name in ("annotation.rpt", "power.rpt"):
        (folder / name).unlink(missing_ok=True)
    env = dict(os.environ, ENGINE_RESULTS=str(results), ENGINE_VCD=str(folder / "engine.vcd"),
               ENGINE_LIBERTY=str(Path(os.environ["FLOW_HOME"]) / LIBERTY))
    run(["openroad", "-no_init", "-exit", str(ROOT / "benches" / "supply_power.tcl")], folder, "openroad", env)
    annotated, unannotated = parse_annotation((folder / "annotation.rpt").read_text())
    if unannotated or not annotated:
        raise RuntimeError(f"the power report left {unannotated} of {annotated + unannotated} pins unannotated")
    power = parse_power_report((folder / "power.rpt").read_text())["Total"]["total"]
    cells = len(re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", (results / "6_final.v").read_text(), re.M))
    note = (f"engine activity: VCD of the routed netlist ({cells} cells) in Icarus with the kit's cell models, "
            f"{ENGINE_CLOCKS} clocks of a conversion at {FRACTION} FS DC from the modulator model's bitstream "
            f"(mean {mean:+.3f}, {overloads} overload resets); {annotated} of {annotated + unannotated} pins annotated")
    return power / LIBERTY_VDD * 1e6, annotated, note


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    if abs(vdd - LIBERTY_VDD) > 1e-6:
        raise RuntimeError(f"the engine's power comes from the typical Liberty at {LIBERTY_VDD} V, not {vdd} V")
    common_mode, _ = model_run.loop_bench_settings()

    with ThreadPoolExecutor(max_workers=2) as pool:
        analog = pool.submit(analog_current, work, vdd, common_mode)
        engine = pool.submit(engine_current, work, common_mode, seed)
        engine_ua, annotated, note = engine.result()
        analog_ua = analog.result()

    print(note)
    print(f"analog_ua = {analog_ua:.2f}")
    print(f"engine_ua = {engine_ua:.2f}")
    print(f"engine_annotated_pins = {annotated}")
    print(f"total_ua = {analog_ua + engine_ua:.2f}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        log(f"supply bench failed: {failure}")
        sys.exit(1)
