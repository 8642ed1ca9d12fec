"""Segment lengths of the drawn rppd resistors, solved on the kit's own model at tt, 27 C."""
import argparse
import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from benches.spiceinit import write_spiceinit  # noqa: E402
from model.params import spice_number, spice_params  # noqa: E402

# RESISTORS OF THE DRAWN LEAVES
# group: design parameter, width in um, straight segments in series, segments
# in parallel at each series step
GROUPS = {
    "tap": ("fir_rtap", 0.5, 4, 1),
    "c": ("fir_rc", 0.5, 2, 1),
    "th": ("int2_rth", 0.5, 4, 1),
    "1": ("int1_r1", 0.5, 1, 3),
    "2": ("int2_r2", 0.5, 1, 3),
    "z": ("int2_rz", 0.5, 1, 3),
    "pd": ("int2_rpd", 0.5, 2, 3),
}
# resistors of each group and leaf, every one a chain of its group's segments
LEAVES = {
    "tap_resistors": {"tap": [f"{side}{k}" for k in range(8) for side in "pn"], "c": ["p", "n"]},
    "int1_resistors": {"1": ["p", "n"]},
    "int2_resistors": {"2": ["p", "n"], "z": ["p", "n"], "pd": ["p", "n"], "th": ["p", "n"]},
}
# RATIOS
# Groups whose resistance ratio the converter rests on. A width bias that no
# kit corner varies cancels only when both groups are drawn at one width.
RATIOS = {
    "full_scale": ("tap", "1"),         # Rtap / R1
    "trim_threshold": ("c", "th"),      # Rc / Rth in R2 (1/Rc - 1/Rth)
    "threshold_scale": ("2", "c"),      # R2 / Rc, also kc against k2
    "threshold_pair": ("2", "th"),      # R2 / Rth
    "zero": ("z", "2"),                 # Rz / R2, the loop filter's zero
    "vg2_level": ("pd", "2"),           # Rpd / R2, VG2's common mode
}

GRID_UM = 0.005             # Magic's grid under the kit's magscale
PROBE_UM = (20.0, 200.0)    # two lengths that fix the straight segment's affine R(l)
VOLTS = 0.1


def design_values():
    return spice_params(os.path.join(ROOT, "spice", "loop_values.sp"))


def chain_deck(chains):
    """A deck that prints the resistance of each chain, chains as {key: (w_um, [l_um], parallel)}.

    Every step of a chain holds `parallel` equal straight segments between the
    same two nodes."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    lines = ["rppd chains", f".lib {kit}/cornerRES.lib res_typ", ".temp 27"]
    for index, (key, (width, lengths, parallel)) in enumerate(chains.items()):
        nodes = [f"a{index}"] + [f"m{index}_{k}" for k in range(len(lengths) - 1)] + ["0"]
        lines.append(f"v{index} a{index} 0 {VOLTS}")
        for k, length in enumerate(lengths):
            for j in range(parallel):
                lines.append(f"xr{index}_{k}_{j} {nodes[k]} {nodes[k + 1]} 0 rppd w={width}u l={length}u b=0 m=1")
    lines.append(".control")
    lines.append("op")
    for index, key in enumerate(chains):
        lines.append(f"let r{index} = {VOLTS} / -i(v{index})")
        lines.append(f'echo "chain {key} = $&r{index}"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_chains(output, keys):
    found = dict(re.findall(r"^chain (\S+) = (\S+)$", output, re.M))
    missing = [key for key in keys if key not in found]
    if missing:
        raise RuntimeError(f"no resistance printed for {', '.join(missing)}")
    values = {key: float(found[key]) for key in keys}
    if not all(value > 0 for value in values.values()):
        raise RuntimeError(f"a chain is not positive: {values}")
    return values


def chain_resistances(chains):
    with tempfile.TemporaryDirectory() as folder:
        write_spiceinit(folder)
        with open(os.path.join(folder, "chains.sp"), "w") as handle:
            handle.write(chain_deck(chains))
        result = subprocess.run(["ngspice", "-b", "chains.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*error", output, re.I | re.M):
        raise RuntimeError("ngspice failed on the rppd chains:\n" + output[-2000:])
    return parse_chains(output, list(chains))


def snap(length):
    return round(length / GRID_UM) * GRID_UM


def solve(values=None):
    """Segment length in um for each group, so that its chain equals its design value."""
    values = values or design_values()
    probes = {}
    for group, (_, width, _, _) in GROUPS.items():
        for k, length in enumerate(PROBE_UM):
            probes[f"{group}.{k}"] = (width, [length], 1)
    measured = chain_resistances(probes)
    lengths, slopes = {}, {}
    for group, (name, width, series, parallel) in GROUPS.items():
        low, high = measured[f"{group}.0"], measured[f"{group}.1"]
        slope = (high - low) / (PROBE_UM[1] - PROBE_UM[0])
        head = low - slope * PROBE_UM[0]
        slopes[group] = slope
        lengths[group] = snap((values[name] * parallel / series - head) / slope)

    # The affine fit is checked on the chains themselves, within half a grid
    # step of each segment.
    totals = chain_resistances({group: (width, [lengths[group]] * series, parallel)
                                for group, (_, width, series, parallel) in GROUPS.items()})
    for group, (name, _, series, parallel) in GROUPS.items():
        allowed = 0.51 * GRID_UM * slopes[group] * series / parallel + 1e-5 * values[name]
        if abs(totals[group] - values[name]) > allowed:
            raise RuntimeError(f"{group}: chain of {totals[group]:.1f} ohm against {values[name]:.1f} ohm")
    return lengths, totals


def ratio_width_errors(ratios=None, groups=None):
    """One line for each ratio whose groups are missing or differ in width; an empty list passes."""
    ratios = RATIOS if ratios is None else ratios
    groups = GROUPS if groups is None else groups
    errors = []
    for ratio, members in ratios.items():
        missing = [group for group in members if group not in groups]
        if missing or len(members) < 2:
            errors.append(f"{ratio}: no group {', '.join(missing)}" if missing else f"{ratio}: fewer than two groups")
            continue
        widths = {group: groups[group][1] for group in members}
        if len(set(widths.values())) > 1:
            errors.append(f"{ratio}: widths differ, " + ", ".join(f"{g} {w} um" for g, w in widths.items()))
    return errors


def width_shifts(lengths, bias_um):
    """Change in % of each group's resistance when every width is off by -bias_um and +bias_um."""
    chains = {}
    for sign, label in ((0, "0"), (-1, "low"), (1, "high")):
        for group, (_, width, series, parallel) in GROUPS.items():
            chains[f"{group}.{label}"] = (width + sign * bias_um, [lengths[group]] * series, parallel)
    measured = chain_resistances(chains)
    return {group: tuple(100 * (measured[f"{group}.{label}"] / measured[f"{group}.0"] - 1) for label in ("low", "high"))
            for group in GROUPS}


def ratio_shifts(lengths, bias_um, groups=None):
    """Change in % of each declared ratio for the same bias, from width_shifts."""
    groups = groups or width_shifts(lengths, bias_um)
    return {ratio: tuple(100 * ((1 + groups[top][side] / 100) / (1 + groups[bottom][side] / 100) - 1)
                         for side in (0, 1))
            for ratio, (top, bottom) in RATIOS.items()}


def segment_names(group, member, series, parallel):
    """Instance names of one resistor's segments: R<group>_<member>_s<k>, with _<j> for a parallel segment."""
    if parallel == 1:
        return [f"R{group}_{member}_s{k}" for k in range(series)]
    return [f"R{group}_{member}_s{k}_{j}" for k in range(series) for j in range(parallel)]


# SCHEMATIC CHECK
_INSTANCE = re.compile(r"^C \{sg13g2_pr/rppd\.sym\}[^{]*\{(.*?)\}", re.M | re.S)


def schematic_resistors(text):
    """Every rppd instance of an xschem schematic as {name: {w, l, b}} in um."""
    found = {}
    for body in _INSTANCE.findall(text):
        fields = dict(re.findall(r"(\w+)=(\S+)", body))
        name = fields.get("name")
        if name is None or name in found:
            raise ValueError(f"rppd instance without a name or named twice: {name}")
        try:
            found[name] = {key: spice_number(fields[key]) * (1e6 if key in "wl" else 1) for key in ("w", "l", "b")}
        except (KeyError, ValueError):
            raise ValueError(f"{name}: w, l and b must be plain numbers, got {body!r}")
    return found


def check_schematic(cell, text, lengths):
    """Names of the instances whose sizes differ from the solved segments; an empty list passes."""
    found = schematic_resistors(text)
    wanted = {}
    for group, members in LEAVES[cell].items():
        _, width, series, parallel = GROUPS[group]
        for member in members:
            for name in segment_names(group, member, series, parallel):
                wanted[name] = (width, lengths[group])
    wrong = sorted(set(found) ^ set(wanted))
    for name in set(found) & set(wanted):
        width, length = wanted[name]
        size = found[name]
        if abs(size["w"] - width) > 1e-6 or abs(size["l"] - length) > GRID_UM / 2 or size["b"] != 0:
            wrong.append(name)
    return sorted(wrong)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="compare the leaves' schematics with the solution")
    parser.add_argument("--bias", type=float, metavar="UM", help="print each ratio's change for this width bias")
    args = parser.parse_args()
    values = design_values()
    lengths, totals = solve(values)
    for group, (name, width, series, parallel) in GROUPS.items():
        print(f"{group:4s} {name:9s} w {width} um, {series} x {parallel} of {lengths[group]:.3f} um, "
              f"{totals[group]:.1f} ohm against {values[name]:.1f}")
    errors = ratio_width_errors()
    for error in errors:
        print(error)
    if args.bias and not errors:
        groups = width_shifts(lengths, args.bias)
        for group, (low, high) in groups.items():
            print(f"{group}: {low:+.3f}% at -{args.bias} um, {high:+.3f}% at +{args.bias} um")
        for ratio, (low, high) in ratio_shifts(lengths, args.bias, groups).items():
            print(f"{ratio}: {low:+.3f}% at -{args.bias} um, {high:+.3f}% at +{args.bias} um")
    if args.check:
        failed = bool(errors)
        for cell in LEAVES:
            with open(os.path.join(ROOT, "xschem", f"{cell}.sch")) as handle:
                wrong = check_schematic(cell, handle.read(), lengths)
            if wrong:
                print(f"{cell}: sizes differ from the solution at {', '.join(wrong)}")
                failed = True
        return 1 if failed else 0
    return 0


if __name__ == "__main__":
    sys.exit(main())
