"""Parameter files of the modulator model: strict reader, SystemVerilog overrides, nominal set."""
import argparse
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import loop_study  # noqa: E402

NAMES = (
    ["OTA1_GAIN", "OTA2_GAIN", "OTA1_UNITY", "OTA2_UNITY", "OTA1_RANGE", "OTA2_RANGE", "COMPARATOR_DELAY"]
    + [f"TAP{k}" for k in range(8)]
    + ["NRZ", "RTH", "FIR_DELAY", "NRZ_DELAY", "R1_TRIM", "R1_RUN"]
    + ["C1_FIXED"] + [f"C1_BIT{k}" for k in range(5)] + ["C1_RUN_RATIO"]
    + ["R2", "RZ"]
    + ["C2_FIXED"] + [f"C2_BIT{k}" for k in range(5)] + ["C2_RUN_RATIO"]
    + ["NOISE1_WHITE", "NOISE1_FLICKER", "NOISE2_WHITE", "NOISE2_FLICKER"]
)

# NOMINAL CHOICES
# A bench with no corner needs OTAs and a comparator that stay out of the
# way. 100 dB and 10 GHz keep each integrator within 0.1% of ideal, and 1 ns
# leaves the register 18 ns of margin. The outputs clip at the integrators'
# swing allowance at 1.08 V.
IDEAL_GAIN = 1e5
IDEAL_UNITY = 10e9
FAST_COMPARATOR = 1e-9
SWING_ALLOWANCE = 0.6   # V differential

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def read_params(path):
    """Contract parameters from a `NAME value` file; any stray, missing, repeated or garbled line raises."""
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            fields = text.split()
            if len(fields) != 2:
                raise ValueError(f"{path}:{number}: expected NAME value, found {text!r}")
            name, field = fields
            if name not in NAMES:
                raise ValueError(f"{path}:{number}: unknown parameter {name}")
            if name in values:
                raise ValueError(f"{path}:{number}: {name} given twice")
            try:
                value = float(field)
            except ValueError as error:
                raise ValueError(f"{path}:{number}: {name} is not a number: {field!r}") from error
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} is not finite")
            values[name] = value
    missing = [name for name in NAMES if name not in values]
    if missing:
        raise ValueError(f"{path}: missing {', '.join(missing)}")
    return values


def write_params(values, path, heading=None):
    with open(path, "w") as handle:
        if heading:
            handle.write(f"# {heading}\n")
        for name in NAMES:
            handle.write(f"{name} {values[name]:.9g}\n")


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def spice_params(path):
    """The .param lines of a SPICE file as numbers."""
    values = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                values[match.group(1)] = spice_number(match.group(2))
    return values


def design_value(params, name):
    if name not in params:
        raise ValueError(f".param {name} not found")
    return params[name]


def coefficients(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split("#", 1)[0].split()
            if fields:
                values[fields[0]] = float(fields[1])
    return values


def kit_cmim(pdk_root):
    """Area (F/um^2) and perimeter (F/um) capacitance of the kit's typical cap_cmim."""
    models = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    with open(os.path.join(models, "cornerCAP.lib")) as handle:
        corner = handle.read()
    typical = re.search(r"\.LIB cap_typ\s*\n(.*?)\.ENDL", corner, re.DOTALL)
    area = re.search(r"\.param cap_carea\s*=\s*(\S+)", typical.group(1)) if typical else None
    with open(os.path.join(models, "capacitors_mod.lib")) as handle:
        perimeter = re.search(r"\.model cmim_core C \(.*CJSW=(\S+?)\)", handle.read())
    if not area or not perimeter:
        raise ValueError(f"cap_cmim constants not found under {models}")
    return float(area.group(1)), float(perimeter.group(1))


def bank_values(schematic, pdk_root):
    """Fixed and per-bit capacitance of a bank from its cap_cmim instances (CF, C0..C4)."""
    area, perimeter = kit_cmim(pdk_root)
    with open(schematic) as handle:
        text = handle.read()
    sizes = {}
    for block in re.findall(r"C \{sg13g2_pr/cap_cmim\.sym\}[^{]*\{([^}]*)\}", text):
        fields = dict(re.findall(r"(\w+)=(\S+)", block))
        width = spice_number(fields["w"]) * 1e6
        length = spice_number(fields["l"]) * 1e6
        sizes[fields["name"]] = int(fields["m"]) * (area * width * length + perimeter * 2 * (width + length))
    expected = ["CF"] + [f"C{k}" for k in range(5)]
    if sorted(sizes) != sorted(expected):
        raise ValueError(f"{schematic}: expected cap_cmim instances {expected}, found {sorted(sizes)}")
    return sizes["CF"], [sizes[f"C{k}"] for k in range(5)]


def check_close(name, value, reference, tolerance):
    if abs(value / reference - 1) > tolerance:
        raise ValueError(f"{name} {value:.4g} disagrees with model/coefficients.txt ({reference:.4g})")


def nominal(root=ROOT, pdk_root=None):
    """Design values with ideal-enough OTAs and no noise, for a bench with no corner."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk")
    spice = {}
    for name in ("fir_dac.sp", "integrator1.sp", "integrator2.sp"):
        spice.update(spice_params(os.path.join(root, "spice", name)))
    design = coefficients(os.path.join(root, "model", "coefficients.txt"))

    r1 = design_value(spice, "int1_r1")
    rtap = design_value(spice, "fir_rtap")
    rc = design_value(spice, "fir_rc")
    r2 = design_value(spice, "int2_r2")
    rz = design_value(spice, "int2_rz")
    for name, value in (("R1", r1), ("Rtap", rtap), ("Rc", rc), ("R2", r2), ("Rz", rz)):
        check_close(name, value, design[name], 1e-3)

    values = {
        "OTA1_GAIN": IDEAL_GAIN, "OTA2_GAIN": IDEAL_GAIN,
        "OTA1_UNITY": IDEAL_UNITY, "OTA2_UNITY": IDEAL_UNITY,
        "OTA1_RANGE": SWING_ALLOWANCE, "OTA2_RANGE": SWING_ALLOWANCE,
        "COMPARATOR_DELAY": FAST_COMPARATOR,
        "NRZ": 1 / rc, "RTH": 1 / design_value(spice, "int2_rth"),
        "NRZ_DELAY": (loop_study.DELAY[0] - 0.5) * loop_study.TS,
        "FIR_DELAY": (loop_study.DELAY[1] - 0.5) * loop_study.TS,
        "R1_TRIM": r1, "R1_RUN": r1, "R2": r2, "RZ": rz,
        "C1_RUN_RATIO": 1.0, "C2_RUN_RATIO": 1.0,
        "NOISE1_WHITE": 0.0, "NOISE1_FLICKER": 0.0, "NOISE2_WHITE": 0.0, "NOISE2_FLICKER": 0.0,
    }
    for k in range(8):
        values[f"TAP{k}"] = 1 / rtap

    # banks, with the mid code checked against the loop study's C
    for index, reference in ((1, design["C1"]), (2, design["C2"])):
        fixed, bits = bank_values(os.path.join(root, "xschem", f"cap_bank{index}.sch"), pdk_root)
        check_close(f"C{index} at mid code", fixed + 15.5 * sum(bits) / 31, reference, 0.01)
        values[f"C{index}_FIXED"] = fixed
        for k, value in enumerate(bits):
            values[f"C{index}_BIT{k}"] = value
    return values


def scaled_resistors(values, scale):
    """The set with every resistance multiplied by scale, as a process spread of the rppd."""
    scaled = dict(values)
    for name in ("R1_TRIM", "R1_RUN", "R2", "RZ"):
        scaled[name] = values[name] * scale
    for name in [f"TAP{k}" for k in range(8)] + ["NRZ", "RTH"]:
        scaled[name] = values[name] / scale
    return scaled


def nominal_rc(root=ROOT):
    """The loop study's R1 C1 in seconds."""
    design = coefficients(os.path.join(root, "model", "coefficients.txt"))
    return design["R1"] * design["C1"]


def pulldown_ratio(root=ROOT):
    """VG2 pull-down over R2, both 1 um rppd, so the pull-down follows R2 over corners."""
    spice = spice_params(os.path.join(root, "spice", "integrator2.sp"))
    return design_value(spice, "int2_rpd") / design_value(spice, "int2_r2")


def write_include(values, path, root=ROOT):
    """Parameter overrides of ctdsm_model, one `.NAME(value),` a line, for the testbench's instance."""
    with open(path, "w") as handle:
        handle.write("// generated by model/params.py from the run's model_params.txt\n")
        for name in NAMES:
            handle.write(f"      .{name}({values[name]!r}),\n")
        handle.write(f"      .PULLDOWN_RATIO({pulldown_ratio(root)!r}),\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    make_nominal = commands.add_parser("nominal", help="write the nominal parameter file")
    make_nominal.add_argument("out")
    make_nominal.add_argument("--rc-scale", type=float, default=1.0,
                              help="multiply every resistance by this (process spread)")
    commands.add_parser("rc", help="print the loop study's R1 C1 in ns")
    include = commands.add_parser("include", help="write the SystemVerilog overrides of a parameter file")
    include.add_argument("params")
    include.add_argument("out")
    args = parser.parse_args()
    if args.command == "nominal":
        heading = "nominal design values, written by model/params.py"
        if args.rc_scale != 1.0:
            heading += f", resistances times {args.rc_scale}"
        write_params(scaled_resistors(nominal(), args.rc_scale), args.out, heading)
    elif args.command == "rc":
        print(f"{nominal_rc() * 1e9:.6g}")
    else:
        write_include(read_params(args.params), args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
