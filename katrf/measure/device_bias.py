"""Gate and source voltages at every finger of an extracted mirror, grouped by reference and output.

The run folder is one that signoff left (run.sp and cells.spice). The deck is
copied, every finger's gate and source voltage is printed after its last
analysis, and the means of each group are reported in mV.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
LINE = re.compile(r"^bias (ref|output) (\S+) (\S+) (\S+)$")


class BiasError(ValueError):
    pass


def on(node, net):
    """Whether an extracted node is a piece of a net: the net itself or NET__ something."""
    return node == net or node.startswith(f"{net}__")


def fingers(cells, cell, gate, source):
    """(group, device, gate node, source node) of each finger whose gate is on the gate net.

    A finger with one end on the gate net is the diode-connected reference, any
    other is an output; ends on neither or both source pieces are left out.
    """
    found = re.search(rf"^\.subckt {re.escape(cell)}\b.*?^\.ends", cells, re.M | re.S | re.I)
    if not found:
        raise BiasError(f"no subcircuit {cell}")
    devices = []
    for line in found.group(0).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or not any(model in words for model in MOS):
            continue
        drain, gate_node, source_node = words[1], words[2], words[3]
        if not on(gate_node, gate):
            continue
        ends = [node for node in (drain, source_node) if on(node, source)]
        if len(ends) != 1:
            continue
        other = source_node if ends[0] == drain else drain
        devices.append(("ref" if on(other, gate) else "output", words[0], gate_node, ends[0]))
    if not any(group == "ref" for group, *_ in devices) or not any(group == "output" for group, *_ in devices):
        raise BiasError(f"{cell} has no reference and output fingers on gate {gate} and source {source}")
    return devices


def ports(cells, deck, cell, instance):
    """Deck nodes of the cell's ports, which have no name inside the instance."""
    header = re.search(rf"^\.subckt {re.escape(cell)}\b(.*)$", cells, re.M | re.I)
    line = re.search(rf"^{re.escape(instance)}\s(.*)$", deck, re.M | re.I)
    if not header or not line:
        raise BiasError(f"no instance {instance} of {cell} in the deck")
    names = [word for word in header.group(1).split() if "=" not in word]
    nodes = line.group(1).split()
    if len(nodes) != len(names) + 1 or nodes[-1].lower() != cell.lower():
        raise BiasError(f"instance {instance} does not connect the {len(names)} ports of {cell}")
    return dict(zip(names, nodes))


def probes(devices, instance, connected):
    def node(name):
        return connected[name] if name in connected else f"{instance}.{name}"

    lines = []
    for group, name, gate_node, source_node in devices:
        lines.append(f"let biasgate = v({node(gate_node)})")
        lines.append(f"let biassource = v({node(source_node)})")
        lines.append(f'echo "bias {group} {name} $&biasgate $&biassource"')
    return lines


def summary(text, expected):
    """Mean gate, source and gate-source voltage of each group in mV, from the printed lines."""
    values = {"ref": [], "output": []}
    for line in text.splitlines():
        if not line.startswith("bias "):
            continue
        match = LINE.match(line.strip())
        if not match:
            raise BiasError(f"unreadable line {line!r}")
        group, _, gate_text, source_text = match.groups()
        try:
            values[group].append((float(gate_text), float(source_text)))
        except ValueError:
            raise BiasError(f"unreadable voltages in {line!r}") from None
    for group, count in expected.items():
        if len(values[group]) != count:
            raise BiasError(f"{len(values[group])} {group} fingers printed, {count} expected")
    figures = {}
    for group, pairs in values.items():
        gate = 1000 * sum(pair[0] for pair in pairs) / len(pairs)
        source = 1000 * sum(pair[1] for pair in pairs) / len(pairs)
        figures.update({f"{group}_gate_mv": gate, f"{group}_source_mv": source, f"{group}_vgs_mv": gate - source})
    figures["vgs_difference_mv"] = figures["output_vgs_mv"] - figures["ref_vgs_mv"]
    return figures


def run(folder, cell, instance, gate, source, timeout=600):
    folder = Path(folder)
    deck = (folder / "run.sp").read_text()
    cells = (folder / "cells.spice").read_text()
    devices = fingers(cells, cell, gate, source)
    lines = deck.splitlines()
    ends = [index for index, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if not ends:
        raise BiasError(f"{folder / 'run.sp'} has no .control block")
    lines[ends[-1]:ends[-1]] = probes(devices, instance, ports(cells, deck, cell, instance))
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    kit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    with tempfile.TemporaryDirectory() as work:
        shutil.copy(folder / "cells.spice", work)
        shutil.copy(kit, work)
        (Path(work) / "run.sp").write_text("\n".join(lines) + "\n")
        environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                                timeout=timeout, env=environment)
    # a vector that ngspice cannot find leaves the last value in place, so any such message fails the run
    if result.returncode != 0 or re.search(r"no such vector|^Error", result.stdout + result.stderr, re.M | re.I):
        raise BiasError(f"ngspice failed: {result.stdout[-1000:]}{result.stderr[-1000:]}")
    counts = {"ref": sum(group == "ref" for group, *_ in devices),
              "output": sum(group == "output" for group, *_ in devices)}
    return summary(result.stdout, counts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrf.measure.device_bias")
    parser.add_argument("folder", help="a run folder that signoff left")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--instance", required=True, help="the cell's instance in the deck, such as xb")
    parser.add_argument("--gate", default="ref")
    parser.add_argument("--source", default="src")
    args = parser.parse_args(argv)
    try:
        figures = run(args.folder, args.cell, args.instance, args.gate, args.source)
    except (OSError, BiasError, subprocess.TimeoutExpired) as error:
        print(f"device_bias: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
