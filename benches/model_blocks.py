import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import spiceinit  # noqa: E402
from measure import model_blocks as blocks  # noqa: E402
from measure.stability import read_table  # noqa: E402
from measure.trim import parse_figures, read_coefficients  # noqa: E402

PERIOD = 39.0625e-9
INPUT_CM = 0.25              # input common mode of the datasheet
TRIM_TEMP = 27

UNITY_AT = 1e6               # inside the one-pole region of both OTAs
NOISE_BAND = (100, 100e3)
NOISE_LIMIT_DB = 1.0
RANGE_SPAN = 20e-3           # drive either side of the balance, V
RANGE_STEP = 25e-6
RANGE_GAIN_FRACTION = 0.1    # an OTA's output stops where its gain falls to this share
BANK_FREQUENCY = 1e6
R1_SWING = 0.25              # per side at full scale
R2_SWING = 0.3               # per side at the largest integrator 1 swing
RZ_SWING = 0.05
NOMINAL_LIMIT = 0.25         # a value this far from its design value is a broken run
COMPARATOR_STOP = 145e-9
DAC_STOP = 10e-9 + 17.6 * PERIOD
DAC_MAX_STEP = 1e-9
SETTLE_GUARD = 1e-9
RTH_REVERSED_TOLERANCE = 0.02   # the Rth pair at Q0 = 0 against Q0 = 1


def log(message):
    print(message, file=sys.stderr, flush=True)


def fill(template, values):
    text = (ROOT / "benches" / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = [line for line in text.splitlines() if re.search(r"@[A-Z0-9_]+@", line)]
    if leftover:
        raise RuntimeError(f"{template}: unfilled placeholder in {leftover[0]!r}")
    return text


def run_deck(work, name, text, temperature):
    """Run one deck in its own folder and return its log, checking errors and temperature."""
    folder = work / "blocks" / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    spiceinit.write_spiceinit(folder)
    (folder / f"{name}.sp").write_text(text)

    start = time.monotonic()
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    log(f"{name}: {time.monotonic() - start:.1f} s")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name} with exit code {result.returncode}, see {folder}/{name}.log")
    errors = [line for line in output.splitlines()
              if re.match(r"\s*error", line, re.I) or re.search(r"aborted|timestep too small", line, re.I)]
    if errors:
        raise RuntimeError(f"{name}: {errors[0].strip()}")

    # A .temp in the deck must win over the header's, in every analysis.
    found = [parse_figures(output, ["temp_c"])["temp_c"]]
    found += [float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", output)]
    if len(found) < 2 or any(abs(value - temperature) > 1e-6 for value in found):
        raise RuntimeError(f"{name} ran at {sorted(set(found))} C, not {temperature} C")
    return folder, output


def common_values():
    return {
        "HEADER": os.environ["SIGNOFF_HEADER"],
        "NETLIST": os.environ["SIGNOFF_NETLIST"],
        "ROOT": ROOT,
        "PERIOD": f"{PERIOD:.6e}",
        "INPUT_CM": INPUT_CM,
    }


def table(folder, name, scale, columns):
    return read_table(str(folder / name), [scale] + columns)


def wire_loads(names):
    """The modulator's estimated wire loads on the given nets, as instances of spice/ctdsm.sp."""
    top = (ROOT / "spice" / "ctdsm.sp").read_text()
    lines = []
    for name, net in names.items():
        lines.append(blocks.instance_line(top, name, name.lower(), {net: net, "vss": "0"}))
    return "\n".join(lines)


def range_values():
    return {"RANGE_SPAN": f"{RANGE_SPAN:.4e}", "RANGE_STEP": f"{RANGE_STEP:.4e}"}


def output_range(folder, name, column):
    data = table(folder, name, "v-sweep", [column])
    return blocks.output_range(data["v-sweep"], data[column], RANGE_GAIN_FRACTION)


def ota_and_noise(folder, ac_name, noise_name):
    """One-pole gain and unity, the 0 dB crossing, and the fitted noise densities of an integrator deck."""
    ac = table(folder, ac_name, "frequency", ["ota_re", "ota_im"])
    response = ac["ota_re"] + 1j * ac["ota_im"]
    gain, unity = blocks.single_pole(ac["frequency"], response, UNITY_AT)
    crossing = blocks.unity_crossing(ac["frequency"], response)
    noise = table(folder, noise_name, "frequency", ["density"])
    white, flicker, error_db = blocks.noise_fit(noise["frequency"], noise["density"], *NOISE_BAND)
    return gain, unity, crossing, white, flicker, error_db


# INTEGRATOR 2
def integrator2(work, temp):
    values = common_values()
    values["WIRES"] = wire_loads({"CwO1P": "o1p", "CwO1N": "o1n", "CwG2P": "vg2p", "CwG2N": "vg2n",
                                  "CwO2P": "o2p", "CwO2N": "o2n"})
    values.update(range_values())
    folder, output = run_deck(work, "integrator2", fill("blocks_integrator2.sp", values), temp)
    levels = parse_figures(output, ["balance_v", "vg2_cm_v", "o2_cm_v", "o2_diff_v", "o1_cm_v"])
    if abs(levels["o2_diff_v"]) > 0.05:
        raise RuntimeError(f"integrator 2 did not balance: {levels['o2_diff_v']} V at its output")
    gain, unity, crossing, white, flicker, error_db = ota_and_noise(folder, "ota2_ac.txt", "noise2.txt")
    limit = output_range(folder, "range2.txt", "out2")
    log(f"integrator 2: balanced at {levels['balance_v'] * 1e3:.2f} mV, VG2 {levels['vg2_cm_v']:.4f} V, "
        f"OTA2 {gain:.1f}, one-pole unity {unity / 1e6:.1f} MHz, 0 dB at "
        f"{crossing / 1e6 if crossing else float('nan'):.1f} MHz, range {limit:.3f} V")
    return levels, {"OTA2_GAIN": gain, "OTA2_UNITY": unity, "OTA2_RANGE": limit, "NOISE2_WHITE": white,
                    "NOISE2_FLICKER": flicker, "noise2_fit_worst_db": error_db}


# INTEGRATOR 1
def integrator1(work, temp, levels2):
    values = common_values()
    design = (ROOT / "spice" / "integrator1.sp").read_text()
    values.update({
        "VG2": f"{levels2['vg2_cm_v']:.6f}",
        "WIRES": wire_loads({"CwG1P": "vg1p", "CwG1N": "vg1n", "CwO1P": "o1p", "CwO1N": "o1n"}),
        "RCHECK_OPEN": blocks.instance_line(design, "XR1", "xrchk_open",
                                            {"inp": "rchk_a", "r1p": "rchk_b", "inn": "0", "r1n": "0", "vss": "0"}),
        "RCHECK_SHORT": blocks.instance_line(design, "XR1", "xrchk_short",
                                             {"inp": "rchk_a", "r1p": "rchk_c", "inn": "0", "r1n": "0", "vss": "0"}),
    })
    values.update(range_values())
    folder, output = run_deck(work, "integrator1", fill("blocks_integrator1.sp", values), temp)
    levels = parse_figures(output, ["balance_v", "vg1_cm_v", "o1_cm_v", "o1_diff_v", "rppd_noise_ratio"])
    if abs(levels["o1_diff_v"]) > 0.05:
        raise RuntimeError(f"integrator 1 did not balance: {levels['o1_diff_v']} V at its output")
    if not 0.9 <= levels["rppd_noise_ratio"] <= 1.1:
        raise RuntimeError(f"rppd noise is {levels['rppd_noise_ratio']:.3f} of 4kTR, .noise can't be trusted")
    gain, unity, crossing, white, flicker, error_db = ota_and_noise(folder, "ota1_ac.txt", "noise1.txt")
    limit = output_range(folder, "range1.txt", "out1")
    log(f"integrator 1: balanced at {levels['balance_v'] * 1e3:.3f} mV, VG1 {levels['vg1_cm_v']:.4f} V, OTA1 {gain:.1f}, one-pole unity {unity / 1e6:.1f} MHz, "
        f"0 dB at {crossing / 1e6 if crossing else float('nan'):.1f} MHz, range {limit:.3f} V, rppd noise ratio "
        f"{levels['rppd_noise_ratio']:.4f}")
    return levels, {"OTA1_GAIN": gain, "OTA1_UNITY": unity, "OTA1_RANGE": limit, "NOISE1_WHITE": white,
                    "NOISE1_FLICKER": flicker,
                    "noise1_fit_worst_db": error_db, "rppd_noise_ratio": levels["rppd_noise_ratio"]}


# COMPARATOR
def comparator(work, temp, vdd):
    values = common_values()
    values.update({"STOP": f"{COMPARATOR_STOP:.6e}", "VDD": vdd})
    _, output = run_deck(work, "comparator", fill("blocks_comparator.sp", values), temp)
    found = parse_figures(output, ["delay_pos_s", "delay_neg_s", "q_high_v", "q_low_v"])
    if not (found["q_high_v"] > 0.9 * vdd and found["q_low_v"] < 0.1 * vdd):
        raise RuntimeError(f"the latch holds the wrong sign: {found['q_high_v']} V and {found['q_low_v']} V")
    for name in ("delay_pos_s", "delay_neg_s"):
        if not 0 < found[name] < PERIOD / 2:
            raise RuntimeError(f"{name} is {found[name]} s")
    log(f"comparator: {found['delay_pos_s'] * 1e9:.3f} ns positive, {found['delay_neg_s'] * 1e9:.3f} ns negative")
    return {"COMPARATOR_DELAY": max(found["delay_pos_s"], found["delay_neg_s"])}


# FIR DAC, NRZ TAP AND RTH
def dac(work, temp, vdd, levels1, levels2):
    values = common_values()
    values.update({
        "VG1": f"{levels1['vg1_cm_v']:.6f}",
        "VG2": f"{levels2['vg2_cm_v']:.6f}",
        "STOP": f"{DAC_STOP:.6e}",
        "MAX_STEP": f"{DAC_MAX_STEP:.3e}",
    })
    folder, _ = run_deck(work, "dac", fill("blocks_dac.sp", values), temp)
    wave = table(folder, "dac.txt", "time", ["clock", "fir", "nrz", "threshold", "vref"])
    time_s = wave["time"]

    # The data's first one is taken at the second falling edge.
    edges = blocks.falling_edges(time_s, wave["clock"], vdd)
    if len(edges) < 17:
        raise RuntimeError(f"only {len(edges)} falling clock edges in the run")
    edges = edges[1:17]
    vref = blocks.window_mean(time_s, wave["vref"], edges[0] - PERIOD / 2, edges[-1] + PERIOD - SETTLE_GUARD)
    fir_levels = blocks.step_levels(time_s, wave["fir"], edges, PERIOD, SETTLE_GUARD)
    nrz_levels = blocks.step_levels(time_s, wave["nrz"], edges, PERIOD, SETTLE_GUARD)
    taps = blocks.tap_conductances(fir_levels, vref)
    nrz = blocks.nrz_conductance(nrz_levels, vref)
    fir_delays = blocks.step_delays(time_s, wave["fir"], edges,
                                    {k: (fir_levels[k], fir_levels[k + 1]) for k in range(16)})
    nrz_delays = blocks.step_delays(time_s, wave["nrz"], edges,
                                    {k: (nrz_levels[k], nrz_levels[k + 1]) for k in (0, 8)})

    # trim_th rises half a period after the fourth of these edges, with Q0 = 1
    # up to the eighth and 0 from the ninth
    th_off = blocks.window_mean(time_s, wave["threshold"], edges[2] + PERIOD / 2, edges[2] + PERIOD - SETTLE_GUARD)
    th_on = blocks.window_mean(time_s, wave["threshold"], edges[5] + PERIOD / 2, edges[5] + PERIOD - SETTLE_GUARD)
    th_reversed = blocks.window_mean(time_s, wave["threshold"], edges[12] + PERIOD / 2,
                                     edges[12] + PERIOD - SETTLE_GUARD)
    rth = (th_on - th_off) / vref
    rth_reversed = (th_off - th_reversed) / vref
    if not rth > 0:
        raise RuntimeError(f"the Rth pair drives {th_on - th_off} A, not against the NRZ tap at Q0 = 1")
    if not abs(rth_reversed / rth - 1) < RTH_REVERSED_TOLERANCE:
        raise RuntimeError(f"the Rth pair drives {th_reversed - th_off} A at Q0 = 0 against "
                           f"{th_on - th_off} A at Q0 = 1, not reversed")

    fir_values = list(fir_delays.values())
    log(f"dac: Rth pair {1 / rth / 1e3:.2f} kohm at Q0 = 1, {1 / rth_reversed / 1e3:.2f} kohm at Q0 = 0")
    log(f"dac: VREFP - VREFN {vref:.5f} V, FIR delays {min(fir_values) * 1e9:.3f} to "
        f"{max(fir_values) * 1e9:.3f} ns, NRZ delays "
        + ", ".join(f"{value * 1e9:.3f}" for value in nrz_delays.values()) + " ns")
    params = {f"TAP{k}": value for k, value in enumerate(taps)}
    params.update({
        "NRZ": nrz,
        "RTH": rth,
        "FIR_DELAY": sum(fir_values) / len(fir_values),
        "NRZ_DELAY": sum(nrz_delays.values()) / len(nrz_delays),
    })
    return params


# PASSIVES
def passives(work, name, temp, levels1, levels2):
    first = (ROOT / "spice" / "integrator1.sp").read_text()
    second = (ROOT / "spice" / "integrator2.sp").read_text()
    values = common_values()
    vg1, vg2 = levels1["vg1_cm_v"], levels2["vg2_cm_v"]
    o1_cm, o2_cm = levels1["o1_cm_v"], levels2["o2_cm_v"]
    values.update({
        "TEMP": temp,
        "VG1": f"{vg1:.6f}",
        "VG2": f"{vg2:.6f}",
        "O1_CM": f"{o1_cm:.6f}",
        "O2_CM": f"{o2_cm:.6f}",
        "R1_FROM": f"{INPUT_CM - R1_SWING:.4f}",
        "R1_TO": f"{INPUT_CM + R1_SWING:.4f}",
        "R2_FROM": f"{o1_cm - R2_SWING:.4f}",
        "R2_TO": f"{o1_cm + R2_SWING:.4f}",
        "RZ_FROM": f"{vg2 - RZ_SWING:.4f}",
        "RZ_TO": f"{vg2 + RZ_SWING:.4f}",
        "R1": blocks.instance_line(first, "XR1", "xr1", {"inp": "r1_in", "inn": "r1_in", "r1p": "r1p_mid",
                                                         "r1n": "r1n_mid", "vss": "0"}),
        "DSP": blocks.instance_line(first, "XDSP", "xdsp",
                                    {"vdd": "vdd", "vss": "0", "r1p": "r1p_mid", "vgp": "r1p_vg"}),
        "DSN": blocks.instance_line(first, "XDSN", "xdsn",
                                    {"vdd": "vdd", "vss": "0", "r1n": "r1n_mid", "vgn": "r1n_vg"}),
        # R2 with Rz and Rth shorted at the held virtual grounds, then Rz with
        # R2 and Rth shorted at the swept one. The pull-downs' current is
        # constant in the R2 sweep and never reaches an ammeter in the Rz one.
        "R2": blocks.instance_line(second, "XRES", "xr2", {
            "inp": "r2_in", "inn": "r2_in", "vgp": "r2p_vg", "vgn": "r2n_vg", "zp": "r2p_vg", "zn": "r2n_vg",
            "thp": "r2p_vg", "thn": "r2n_vg", "vss": "0"}),
        "RZ": blocks.instance_line(second, "XRES", "xrz", {
            "inp": "rz_in", "inn": "rz_in", "vgp": "rz_in", "vgn": "rz_in", "zp": "rzp_bank", "zn": "rzn_bank",
            "thp": "rz_in", "thn": "rz_in", "vss": "0"}),
    })

    # every code of both banks, each virtual-ground plate into its own source
    banks, reads, columns = [], ["ac lin 1 %g %g" % (BANK_FREQUENCY, BANK_FREQUENCY)], []
    for bank, top, level in ((1, "top1", vg1), (2, "top2", vg2)):
        for code in range(32):
            bits = " ".join("hi" if code >> bit & 1 else "lo" for bit in range(5))
            banks.append(f"xbank{bank}_{code} {top} bank{bank}_{code} {bits} vdd 0 cap_bank{bank}")
            banks.append(f"vbank{bank}_{code} bank{bank}_{code} 0 {level:.6f}")
            reads.append(f"let c{bank}_{code} = imag(i(vbank{bank}_{code})) / (2 * pi * {BANK_FREQUENCY:g})")
            columns.append(f"c{bank}_{code}")
    for start in range(0, len(columns), 16):
        reads.append(f"wrdata bank_{start // 16}.txt " + " ".join(columns[start:start + 16]))
    values.update({"BANKS": "\n".join(banks), "BANK_READ": "\n".join(reads)})

    folder, _ = run_deck(work, name, fill("blocks_passives.sp", values), temp)

    def resistance(file, columns):
        data = table(folder, file, "v-sweep", columns)
        return [blocks.slope_resistance(data["v-sweep"], data[column]) for column in columns]

    r1 = resistance("r1.txt", ["r1p", "r1n"])
    r2 = resistance("r2.txt", ["r2p", "r2n"])
    rz = resistance("rz.txt", ["rzp", "rzn"])
    capacitance = {}
    for index in range(len(columns) // 16):
        capacitance.update(table(folder, f"bank_{index}.txt", "frequency", columns[index * 16:index * 16 + 16]))
    banks_found = {bank: {code: float(capacitance[f"c{bank}_{code}"][0]) for code in range(32)} for bank in (1, 2)}
    return {"R1": sum(r1) / 2, "R2": sum(r2) / 2, "RZ": sum(rz) / 2, "banks": banks_found}


# NOMINAL GUARD
def check_nominal(params):
    """Each value against the design's own, so that a broken run can't pass as a corner."""
    coefficients = read_coefficients((ROOT / "model" / "coefficients.txt").read_text())
    rth = blocks.spice_parameter((ROOT / "spice" / "loop_values.sp").read_text(), "int2_rth")
    mid = {bank: params[f"C{bank}_FIXED"] + params[f"C{bank}_BIT4"] for bank in (1, 2)}
    pairs = [(f"TAP{k}", params[f"TAP{k}"] * coefficients["Rtap"]) for k in range(8)]
    pairs += [
        ("NRZ", params["NRZ"] * coefficients["Rc"]),
        ("RTH", params["RTH"] * rth),
        ("R1_TRIM", params["R1_TRIM"] / coefficients["R1"]),
        ("R2", params["R2"] / coefficients["R2"]),
        ("RZ", params["RZ"] / coefficients["Rz"]),
        ("C1 at code 16", mid[1] / coefficients["C1"]),
        ("C2 at code 16", mid[2] / coefficients["C2"]),
    ]
    for name, ratio in pairs:
        log(f"{name}: {ratio:.4f} of the design value")
        if abs(ratio - 1) > NOMINAL_LIMIT:
            raise RuntimeError(f"{name} is {ratio:.3f} of its design value")


def measure_blocks():
    """Run the block decks in $SIGNOFF_DIR, write model_params.txt there and return every figure."""
    work = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    start = time.monotonic()

    # Integrator 2 sets VG2, which integrator 1's load and the DAC need.
    with ThreadPoolExecutor(max_workers=2) as pool:
        deciding = pool.submit(comparator, work, temp, vdd)
        levels2, second = integrator2(work, temp)
        levels1, first = integrator1(work, temp, levels2)
        dac_run = pool.submit(dac, work, temp, vdd, levels1, levels2)
        trim_run = pool.submit(passives, work, "passives_trim", TRIM_TEMP, levels1, levels2)
        corner_run = pool.submit(passives, work, "passives_corner", temp, levels1, levels2)
        results = [deciding.result(), dac_run.result()]
        at_trim, at_corner = trim_run.result(), corner_run.result()

    params = {}
    for part in [second, first] + results:
        params.update(part)
    extra = {name: params.pop(name) for name in ("noise1_fit_worst_db", "noise2_fit_worst_db", "rppd_noise_ratio")}
    for name in ("noise1_fit_worst_db", "noise2_fit_worst_db"):
        if abs(extra[name]) > NOISE_LIMIT_DB:
            raise RuntimeError(f"{name} is {extra[name]:.2f} dB from the fit")

    params.update({"R1_TRIM": at_trim["R1"], "R1_RUN": at_corner["R1"], "R2": at_corner["R2"],
                   "RZ": at_corner["RZ"]})
    for bank in (1, 2):
        fixed, bits, residual = blocks.bank_fit(at_trim["banks"][bank])
        params[f"C{bank}_FIXED"] = fixed
        params.update({f"C{bank}_BIT{bit}": value for bit, value in enumerate(bits)})
        params[f"C{bank}_RUN_RATIO"] = blocks.run_ratio(at_corner["banks"][bank], at_trim["banks"][bank])
        extra[f"bank{bank}_fit_worst_f"] = residual
        _, _, extra[f"bank{bank}_run_fit_worst_f"] = blocks.bank_fit(at_corner["banks"][bank])
    check_nominal(params)

    (work / "model_params.txt").write_text(
        f"# block runs at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}, "
        f"written by benches/model_blocks.py\n" + blocks.format_params(params))
    log(f"block runs: {time.monotonic() - start:.1f} s wall")
    params.update(extra)
    return params


def main():
    figures = measure_blocks()
    for name, value in figures.items():
        print(f"{name} = {value:.6e}")


if __name__ == "__main__":
    try:
        main()
    except Exception as failure:
        log(f"block runs failed: {failure}")
        sys.exit(1)
