#!/usr/bin/env python3
import re
import sys

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
MIM_MODELS = ("cap_cmim",)
SIZE_KEYS = ("w", "l", "ng", "ad", "as", "pd", "ps")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[fpnumk]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SUFFIX[match.group(2)]


def parse_device(line):
    words = line.split()
    params = {}
    nets = []
    for word in words[1:]:
        if "=" in word:
            key, value = word.split("=", 1)
            params[key.lower()] = value
        else:
            nets.append(word)
    model = nets.pop()
    return words[0], nets, model, params


# Magic writes every finger and every MIM unit as a device of its own, which slowed the
# benches about threefold. Parallel fingers of equal sizes and diffusion become one device
# with m, and so do MIM units, which is exact. Summing fingers into ng is not: the MOS model
# treats the gate edge of a shared diffusion differently (5.31 fF for two fingers of 4 um
# against 4.51 fF for one device of ng 2 with the same areas, tt). Shorted dummies go.
# Parasitic capacitors and every other line are kept as they are.
def merge(lines):
    out = []
    mos = {}
    mim = {}
    order = []
    for line in lines:
        if not line.startswith(("X", "x")):
            out.append(line)
            continue
        name, nets, model, params = parse_device(line)
        if model in MOS_MODELS:
            if len(nets) != 4:
                raise ValueError(f"{name}: a MOS needs 4 nets, has {len(nets)}")
            drain, gate, source, bulk = nets
            if len({drain, gate, source, bulk}) == 1:
                continue
            sizes = {size: params.get(size, "0") for size in SIZE_KEYS}
            if source < drain:
                drain, source = source, drain
                sizes["ad"], sizes["as"] = sizes["as"], sizes["ad"]
                sizes["pd"], sizes["ps"] = sizes["ps"], sizes["pd"]
            if sizes["ng"] == "0":
                sizes["ng"] = "1"
            key = (model, drain, gate, source, bulk, params.get("pre_layout"),
                   tuple(number(sizes[size]) for size in SIZE_KEYS))
            if key not in mos:
                mos[key] = {"name": name, "m": 0, "sizes": sizes}
                order.append(("mos", key))
            mos[key]["m"] += int(number(params.get("m", "1")))
        elif model in MIM_MODELS:
            if len(nets) != 2:
                raise ValueError(f"{name}: a MIM needs 2 nets, has {len(nets)}")
            if nets[0] == nets[1]:
                continue
            key = (model, nets[0], nets[1], params.get("w"), params.get("l"))
            if key not in mim:
                mim[key] = {"name": name, "m": 0}
                order.append(("mim", key))
            mim[key]["m"] += int(number(params.get("m", "1")))
        else:
            out.append(line)
    devices = []
    for kind, key in order:
        if kind == "mos":
            model, drain, gate, source, bulk, pre, _ = key
            entry = mos[key]
            sizes = " ".join(f"{size}={entry['sizes'][size]}" for size in SIZE_KEYS)
            text = f"{entry['name']} {drain} {gate} {source} {bulk} {model} {sizes} m={entry['m']}"
            if pre is not None:
                text += f" pre_layout={pre}"
        else:
            model, top, bottom, width, length = key
            entry = mim[key]
            text = f"{entry['name']} {top} {bottom} {model} w={width} l={length} m={entry['m']}"
        devices.append(text)
    result = []
    placed = False
    for line in out:
        if not placed and line.lower().startswith(".ends"):
            result.extend(devices)
            placed = True
        result.append(line)
    if not placed:
        raise ValueError("no .ends line")
    return result


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: merge_parallel.py EXTRACTED.spice MERGED.spice")
    lines = []
    with open(argv[1]) as source:
        for line in source:
            line = line.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    try:
        merged = merge(lines)
    except (ValueError, KeyError) as error:
        sys.exit(f"Error: {argv[1]}: {error}")
    with open(argv[2], "w") as target:
        target.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    main(sys.argv)
