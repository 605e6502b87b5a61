"""Merge the fingers of an extracted netlist"""

# Usage: python3 layout/merge.py build/extracted/CELL.spice circuits/CELL.sp build/extracted/CELL.merged.spice
#
# Magic writes one transistor for each gate stripe: 1452 in the varactor, whose schematic has 30
# devices, and each is a PSP instance evaluated at every time point. Fingers that share model,
# gate, body, source-drain pair, length and finger width become one device with w the sum, ng
# the count and as, ad, ps, pd the sums, which is how the kit's model reads a multi-finger
# transistor, except that a MOS capacitor's diffusion is shared out over its net's fingers. The
# wiring capacitors are copied unchanged. A device that matches exactly one schematic device by
# model and nets takes its name, so that benches can probe it. A dummy with all four terminals
# on one net carries no current and no charge, so it is dropped, as LVS drops it.

import re
import sys
from collections import defaultdict

MOS = re.compile(r"sg13_(lv|hv)_[np]mos$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+?)([fpnum]?)", text)
    if not match:
        raise SystemExit(f"merge: cannot read the value {text!r}")
    return float(match[1]) * SCALE[match[2]]


def joined(lines):
    """Lines with their '+' continuations folded in and comments dropped."""
    out = []
    for line in lines:
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def device(line):
    """(model, nets, values) of an X line, or None."""
    words = line.split()
    if len(words) < 3 or words[0][0] not in "Xx":
        return None
    position = max(n for n, word in enumerate(words) if "=" not in word)
    values = dict(word.split("=", 1) for word in words[position + 1:])
    return words[position], [net.upper() for net in words[1:position]], values


def key_of(model, nets):
    """Transistors by model, gate, body and source-drain pair; other devices by model and unordered nets."""
    if MOS.match(model):
        return (model, nets[1], nets[3], *sorted((nets[0], nets[2])))
    return (model, *sorted(nets))


def merge(lines):
    groups, out = defaultdict(list), []
    for line in lines:
        found = device(line)
        if found and MOS.match(found[0]):
            model, nets, values = found
            key = (*key_of(model, nets), values["l"], values["w"])
            if key not in groups:
                out.append(key)
            groups[key].append((nets[0], values))
        else:
            out.append(line)

    # Magic may put the whole diffusion of a net on one finger anywhere in the cell. Where source and
    # drain are one net (a MOS capacitor), that net's area and perimeter are shared out by width:
    # with the strips on VSS and the well on the coupled node, the junction is a real capacitor on
    # each side and must not sit on one side only.
    pooled = defaultdict(lambda: defaultdict(float))
    for key, fingers in groups.items():
        model, _, _, first, second, _, _ = key
        if first != second:
            continue
        for _, values in fingers:
            pooled[model, first]["w"] += number(values["w"])
            pooled[model, first]["a"] += number(values["as"]) + number(values["ad"])
            pooled[model, first]["p"] += number(values["ps"]) + number(values["pd"])

    for index, key in enumerate(out):
        if isinstance(key, str):
            continue
        model, gate, body, first, second, length, width = key
        fingers = groups[key]
        total = defaultdict(float)
        for drain, values in fingers:
            # areas on the first net's side go to the merged device's drain
            flip = drain != first
            total["ad"] += number(values["as" if flip else "ad"])
            total["as"] += number(values["ad" if flip else "as"])
            total["pd"] += number(values["ps" if flip else "pd"])
            total["ps"] += number(values["pd" if flip else "ps"])
        if first == second:
            share = number(width) * len(fingers) / pooled[model, first]["w"]
            for side in ("a", "p"):
                total[f"{side}d"] = total[f"{side}s"] = pooled[model, first][side] * share / 2
        extra = " ".join(f"{k}={v}" for k, v in fingers[0][1].items() if k not in ("w", "l", "ng", "ad", "as", "pd", "ps"))
        out[index] = (f"Xfing{index} {first} {gate} {second} {body} {model} w={number(width) * len(fingers) * 1e6:.6g}u l={length} "
                      f"ng={len(fingers)} ad={total['ad'] * 1e12:.6g}p as={total['as'] * 1e12:.6g}p "
                      f"pd={total['pd'] * 1e6:.6g}u ps={total['ps'] * 1e6:.6g}u {extra}").rstrip()
    return out


def renamed(lines, schematic):
    """Each device that matches one schematic device, and no other extracted one, takes its name."""
    names = defaultdict(list)
    for line in joined(open(schematic).readlines()):
        if found := device(line):
            names[key_of(*found[:2])].append(line.split()[0])
    places = defaultdict(list)
    for index, line in enumerate(lines):
        if found := device(line):
            places[key_of(*found[:2])].append(index)
    out, count = list(lines), 0
    for key, indices in places.items():
        if len(indices) == 1 and len(names.get(key, [])) == 1:
            out[indices[0]] = " ".join([names[key][0], *out[indices[0]].split()[1:]])
            count += 1
    return out, count


def totals(lines):
    """Width of transistors by model and length, and the sum of the wiring capacitors."""
    width, farads = defaultdict(float), 0.0
    for line in lines:
        found = device(line)
        if found and MOS.match(found[0]):
            width[found[0], found[2]["l"]] += number(found[2]["w"])
        elif line.startswith("Cw"):
            farads += number(line.split()[3])
    return {key: round(value * 1e9, 3) for key, value in width.items()}, round(farads * 1e18)


def shorted(line):
    found = device(line)
    return bool(found) and bool(MOS.match(found[0])) and len(set(found[1])) == 1


def main():
    source, schematic, target = sys.argv[1:4]
    read = [line for line in joined(open(source).readlines()) if line and not line.startswith("*")]
    lines = [line for line in read if not shorted(line)]
    out, count = renamed(merge(lines), schematic)
    if totals(lines) != totals(out):
        raise SystemExit(f"merge: the transistor widths or wiring capacitance of {source} changed in merging")
    with open(target, "w") as handle:
        handle.write(f"* Generated by layout/merge.py from {source}, fingers merged\n" + "\n".join(out) + "\n")
    before = sum(1 for line in read if device(line))
    after = sum(1 for line in out if device(line))
    print(f"merge: {source}: {before} devices -> {after} ({len(read) - len(lines)} shorted dummies dropped), "
          f"{count} named as in {schematic}")


main()
