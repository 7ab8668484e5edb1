"""Extracted netlists made quicker to simulate without changing what they compute."""

import argparse
import re
import sys
from pathlib import Path

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
MULTIPLIER = re.compile(r"m=(\d+)$")


class NetlistError(ValueError):
    pass


def logical_lines(text, source):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{source}:{number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], f"{lines[-1][1]} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def merge_fingers(text, source="netlist"):
    """Join MOS instances that are parallel in every terminal and equal in every parameter into one with m.

    Magic writes every finger as an instance of its own. Fingers with the same gate and
    bulk, the same pair of source and drain nets in either order, and the same sizes
    are one device in parallel, so one instance with m set to their count computes the
    same currents and charges. Returns the text and the count of instances before and after.
    """
    out = []
    kept = {}
    before = 0
    inside = False
    for number, line in logical_lines(text, source):
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            if inside:
                raise NetlistError(f"{source}:{number}: a subcircuit opens inside another")
            inside = True
            kept = {}
        elif keyword == ".ends":
            if not inside:
                raise NetlistError(f"{source}:{number}: .ends with no subcircuit open")
            inside = False
        nodes = [word for word in words[1:] if "=" not in word]
        if inside and keyword.startswith("x") and nodes and nodes[-1] in MOS_MODELS:
            if len(nodes) != 5:
                raise NetlistError(f"{source}:{number}: {words[0]} gives {len(nodes) - 1} nodes, a MOS has 4")
            drain, gate, sourcenet, bulk, model = nodes
            parameters = [word for word in words[1:] if "=" in word]
            count = 1
            rest = []
            for word in parameters:
                found = MULTIPLIER.match(word)
                if word.startswith("m="):
                    if not found or int(found.group(1)) < 1:
                        raise NetlistError(f"{source}:{number}: {words[0]} has {word}, not a whole m of at least 1")
                    count *= int(found.group(1))
                else:
                    rest.append(word)
            key = (model, gate, bulk, tuple(sorted((drain, sourcenet))), tuple(sorted(rest)))
            before += 1
            if key in kept:
                kept[key][1] += count
                continue
            entry = [words[0], count, drain, gate, sourcenet, bulk, model, rest]
            kept[key] = entry
            out.append(entry)
            continue
        out.append(line)
    if inside:
        raise NetlistError(f"{source}: the last subcircuit has no .ends")
    if not before:
        raise NetlistError(f"{source}: no {' or '.join(MOS_MODELS)} instance to merge")
    lines = []
    after = 0
    for item in out:
        if isinstance(item, list):
            name, count, drain, gate, sourcenet, bulk, model, rest = item
            lines.append(" ".join([name, drain, gate, sourcenet, bulk, model, *rest, f"m={count}"]))
            after += 1
        else:
            lines.append(item)
    return "\n".join(lines) + "\n", before, after


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrf.netlist")
    parser.add_argument("netlist", help="a netlist that Magic extracted")
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    path = Path(args.netlist)
    try:
        text = path.read_text()
    except OSError as error:
        print(f"netlist: cannot read {path} ({error.strerror})", file=sys.stderr)
        return 2
    try:
        merged, before, after = merge_fingers(text, str(path))
    except NetlistError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(merged)
    print(f"{out}: {before} MOS instances as {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
