"""Merges the parallel fingers and units of a Magic extraction into the schematic's devices."""
import argparse
import collections
import itertools
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODELS = ("cap_cmim",)
KEPT_MODELS = ("rppd",)
UNIT = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
SMALL_COUPLING = 0.01   # of the smaller of the two nodes' totals
FLOATING_HOLD = 1e9     # ohm from a capacitor-only node to vss
NUMBER = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)$")


def value(text):
    """A SPICE number with an optional scale letter."""
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * UNIT[match.group(2)]


def joined_lines(text):
    """The netlist's lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise ValueError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def split_instance(line):
    """Name, nets, model and parameters of an X line."""
    words = line.split()
    nets = []
    params = {}
    for word in words[1:]:
        if "=" in word:
            key, text = word.split("=", 1)
            params[key] = text
        else:
            nets.append(word)
    if len(nets) < 2:
        raise ValueError(f"no model on: {line}")
    return words[0], nets[:-1], nets[-1], params


def schematic_names(text):
    """Schematic device names by model, unordered channel nets, gate, body and length."""
    names = {}
    for line in joined_lines(text):
        if not line.lower().startswith("x"):
            continue
        name, nets, model, params = split_instance(line)
        if model in MOS_MODELS and len(nets) == 4 and "l" in params:
            key = (model, frozenset((nets[0], nets[2])), nets[1], nets[3], round(value(params["l"]), 12))
        elif model in MIM_MODELS and len(nets) == 2:
            key = (model, nets[0], nets[1])
        else:
            continue
        names.setdefault(key, []).append(name)
    return names


def merge(text, schematic=""):
    """The merged netlist, and counts of devices read, merged away and dropped.

    A merged device that matches exactly one schematic device takes its name,
    so that a bench can probe it as on the schematic."""
    names = schematic_names(schematic)
    out = []
    groups = {}
    order = []
    counts = {"read": 0, "dropped": 0, "written": 0, "capacitors": 0, "floating_nodes": 0}
    in_subckt = False
    capacitors = collections.Counter()
    device_nets = set()
    ports = []
    for line in joined_lines(text):
        stripped = line.strip()
        lowered = stripped.lower()
        if lowered.startswith(".subckt"):
            in_subckt = True
            ports = stripped.split()[2:]
            out.append(line)
            continue
        if lowered.startswith(".ends"):
            if not in_subckt:
                raise ValueError(".ends without .subckt")
            for key in order:
                match = names.get(schematic_key(key), [])
                if len(match) == 1:
                    groups[key]["name"] = match[0]
                out.append(written(key, groups[key]))
                counts["written"] += 1
            ground = "vss" if "vss" in ports else None
            reduced, floating = reduce_capacitors(capacitors, device_nets | set(ports), ground)
            for index, ((first, second), farads) in enumerate(sorted(reduced.items())):
                out.append(f"Cm{index} {first} {second} {farads:.6g}")
            # A node held only by capacitors slowed every loop time point
            # twofold. 1 Gohm to ground gives it a DC level and leaves its
            # coupling as drawn above a few kHz.
            if floating and ground is None:
                raise ValueError("nodes that touch only capacitors, and no vss to hold them")
            for index, node in enumerate(floating):
                out.append(f"Rf{index} {node} {ground} {FLOATING_HOLD:g}")
            counts["capacitors"] += len(reduced)
            counts["floating_nodes"] += len(floating)
            groups.clear()
            order.clear()
            capacitors.clear()
            device_nets.clear()
            in_subckt = False
            out.append(line)
            continue
        if stripped[:1].lower() == "c" and in_subckt:
            words = stripped.split()
            if len(words) != 4:
                raise ValueError(f"a capacitor needs two nets and a value: {line}")
            if words[1] != words[2]:
                capacitors[tuple(sorted(words[1:3]))] += value(words[3])
            continue
        if not stripped.lower().startswith("x"):
            if stripped and not stripped.startswith("*") and stripped[0].lower() not in "r.":
                raise ValueError(f"unexpected line: {line}")
            out.append(line)
            continue

        name, nets, model, params = split_instance(stripped)
        counts["read"] += 1
        device_nets.update(nets)
        if model not in MOS_MODELS + MIM_MODELS + KEPT_MODELS:
            raise ValueError(f"unknown model {model} on: {line}")

        # A device with every terminal on one net carries nothing.
        if len(set(nets)) == 1:
            counts["dropped"] += 1
            continue
        if model in KEPT_MODELS:
            out.append(line)
            counts["written"] += 1
            continue

        if model in MOS_MODELS:
            if len(nets) != 4:
                raise ValueError(f"a MOS needs four nets: {line}")
            drain, gate, source, body = nets
            flipped = source < drain
            if flipped:
                drain, source = source, drain
            rest = tuple(sorted((k, v) for k, v in params.items() if k not in ("w", "ad", "as", "pd", "ps", "ng")))
            key = (model, drain, gate, source, body, rest)
            geometry = {k: value(params[k]) for k in ("w", "ad", "as", "pd", "ps")}
            geometry["ng"] = int(params.get("ng", "1"))
            if flipped:
                geometry["ad"], geometry["as"] = geometry["as"], geometry["ad"]
                geometry["pd"], geometry["ps"] = geometry["ps"], geometry["pd"]
        else:
            if len(nets) != 2:
                raise ValueError(f"a MIM needs two nets: {line}")
            rest = tuple(sorted((k, v) for k, v in params.items() if k != "m"))
            key = (model, nets[0], nets[1], rest)
            geometry = {"m": int(params.get("m", "1"))}
        if key not in groups:
            groups[key] = {"name": name, **{k: 0 for k in geometry}}
            order.append(key)
        for k, v in geometry.items():
            groups[key][k] += v
    if in_subckt:
        raise ValueError("no .ends")
    return "\n".join(out) + "\n", counts


def reduce_capacitors(capacitors, kept, ground):
    """Wiring capacitance with small couplings grounded, and the nodes that touch only capacitors.

    A coupling under SMALL_COUPLING of the smaller total of its two nodes goes
    to ground at both ends, so every node keeps its total capacitance. Nodes
    that touch only capacitors (Magic puts a resistor body's capacitance on
    one) are returned for a DC path of their own."""
    caps = collections.Counter(capacitors)
    floating = sorted({node for pair in caps for node in pair} - kept)
    if ground is None:
        return caps, floating

    totals = collections.Counter()
    for (first, second), farads in caps.items():
        totals[first] += farads
        totals[second] += farads
    reduced = collections.Counter()
    for (first, second), farads in caps.items():
        if ground in (first, second) or farads >= SMALL_COUPLING * min(totals[first], totals[second]):
            reduced[(first, second)] += farads
            continue
        for node in (first, second):
            reduced[tuple(sorted((node, ground)))] += farads
    return reduced, floating


def schematic_key(key):
    """The schematic_names key of a merged group."""
    if key[0] in MOS_MODELS:
        model, drain, gate, source, body, rest = key
        return (model, frozenset((drain, source)), gate, body, round(value(dict(rest)["l"]), 12))
    return key[:3]


def written(key, group):
    """One merged device line."""
    model = key[0]
    if model in MOS_MODELS:
        _, drain, gate, source, body, rest = key
        extra = " ".join(f"{k}={v}" for k, v in rest)
        return (f"{group['name']} {drain} {gate} {source} {body} {model} "
                f"ad={group['ad']:.6g} pd={group['pd']:.6g} as={group['as']:.6g} ps={group['ps']:.6g} "
                f"w={group['w']:.6g} ng={group['ng']} {extra}").rstrip()
    _, plus, minus, rest = key
    extra = " ".join(f"{k}={v}" for k, v in rest)
    return f"{group['name']} {plus} {minus} {model} {extra} m={group['m']}"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--schematic", help="the cell's schematic netlist, for device names")
    args = parser.parse_args()
    schematic = ""
    if args.schematic:
        with open(args.schematic) as handle:
            schematic = handle.read()
    with open(args.source) as handle:
        text, counts = merge(handle.read(), schematic)
    if counts["read"] == 0:
        sys.exit(f"{args.source}: no devices")
    with open(args.target, "w") as handle:
        handle.write(f"* merged from {args.source} by layout/merge_parallel.py\n" + text)
    print(f"{args.target}: {counts['read']} devices read, {counts['dropped']} shorted dropped, "
          f"{counts['written']} written, {counts['floating_nodes']} capacitor-only nodes held, "
          f"{counts['capacitors']} capacitors")


if __name__ == "__main__":
    main()
