import re
import sys
from pathlib import Path

TRANSISTORS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([fpnum]?)$", re.IGNORECASE)


class FoldError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise FoldError(f"'{text}' is not a number")
    return float(found.group(1)) * SCALE[found.group(2).lower()]


def parameters(words):
    pairs = {}
    for word in words:
        name, _, text = word.partition("=")
        pairs[name.lower()] = text
    return pairs


def fold(text):
    """The netlist with the fingers of every transistor merged into one device of ng fingers, dummies left out.

    Fingers are merged where model, gate, bulk, the pair of diffusion nets, width and length agree. Diffusion
    areas and perimeters add up on the side where each finger's drain lies. A transistor whose drain, gate and
    source are one net carries no current and is dropped. A transistor with only drain and source joined is a
    capacitor, and is kept. Every other line stays as it is."""
    lines, groups, order = [], {}, []
    for line in text.splitlines():
        words = line.split()
        model = next((word for word in words[1:] if "=" not in word and word.lower() in TRANSISTORS), None)
        if not words or not words[0].lower().startswith("x") or model is None:
            lines.append(line)
            continue
        nodes = words[1:words.index(model)]
        if len(nodes) != 4:
            raise FoldError(f"transistor with {len(nodes)} nodes: {line}")
        drain, gate, source, bulk = nodes
        given = parameters(words[words.index(model) + 1:])
        if "ng" in given or "m" in given:
            raise FoldError(f"transistor already folded or multiplied: {line}")
        for name in ("w", "l", "ad", "as", "pd", "ps"):
            if name not in given:
                raise FoldError(f"transistor without {name}: {line}")
            value(given[name])
        if drain == gate == source:
            continue
        key = (model, gate, bulk, frozenset((drain, source)), value(given["w"]), value(given["l"]))
        if key not in groups:
            groups[key] = {"name": words[0], "drain": drain, "source": source, "given": given, "fingers": 0,
                           "ad": 0.0, "as": 0.0, "pd": 0.0, "ps": 0.0}
            order.append(key)
            lines.append(key)
        group = groups[key]
        same = drain == group["drain"]
        group["fingers"] += 1
        group["ad"] += value(given["ad" if same else "as"])
        group["as"] += value(given["as" if same else "ad"])
        group["pd"] += value(given["pd" if same else "ps"])
        group["ps"] += value(given["ps" if same else "pd"])

    out = []
    for line in lines:
        if isinstance(line, str):
            out.append(line)
            continue
        model, gate, bulk, _, width, length = line
        group = groups[line]
        extra = " ".join(f"{name}={text}" for name, text in group["given"].items()
                         if name not in ("w", "l", "ad", "as", "pd", "ps"))
        out.append(f"{group['name']} {group['drain']} {gate} {group['source']} {bulk} {model} "
                   f"w={width * group['fingers']:.6g} l={length:.6g} ng={group['fingers']} "
                   f"ad={group['ad']:.6g} as={group['as']:.6g} pd={group['pd']:.6g} ps={group['ps']:.6g}"
                   + (f" {extra}" if extra else ""))
    return "\n".join(out) + "\n"


def main():
    if len(sys.argv) != 3:
        print("usage: python3 layout/fold.py EXTRACTED FOLDED", file=sys.stderr)
        sys.exit(2)
    source = Path(sys.argv[1])
    try:
        if not source.is_file():
            raise FoldError(f"{source} is missing")
        text = source.read_text()
        folded = fold(text)
    except FoldError as error:
        print(f"fold failed: {error}", file=sys.stderr)
        sys.exit(1)
    header = f"* {source.name} with the fingers of each transistor merged and its dummies dropped, by layout/fold.py\n"
    Path(sys.argv[2]).write_text(header + folded)


if __name__ == "__main__":
    main()
