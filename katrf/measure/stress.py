"""Worst terminal voltage of every MOS of a block, from a record of its nodes.

The devices and their nodes are read from the block's schematic netlist, so
every sg13_hv_nmos and sg13_hv_pmos instance of the subcircuit counts. The
deck instantiates the block as xdut with its own nets named as the ports,
the ground port on node 0, and writes every other node as v(xdut.NODE).

| Figure | Meaning |
|---|---|
| device_voltage | greatest of the five below |
| device_voltage_gs, _gd, _ds | greatest magnitude over the record of gate to source, gate to drain, drain to source |
| device_voltage_db, _sb | greatest magnitude of drain to bulk and source to bulk |
| device_voltage_code{N} | device_voltage over the samples where the group vector reads N, with --group code |

The group vector (v(code) for --group code) is a whole number in each part of
the record, so that a bench that steps the control code reports every code. A
line without a value names the device, the pair and the time of the worst.
"""

import argparse
import sys
from pathlib import Path

import numpy

from katrf.measure import record
from katrf.measure.command import input_path, report
from katrf.measure.record import RecordError

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE_MODELS = ("cap_cmim", "rppd", "rsil", "rhigh")
# a substrate or well tie joins its two nets through the tap's own diffusion, and has no MOS rating
TAP_MODELS = ("ptap1", "ntap1")
TERMINALS = ("drain", "gate", "source", "bulk")
PAIRS = (
    ("gs", "gate", "source"),
    ("gd", "gate", "drain"),
    ("ds", "drain", "source"),
    ("db", "drain", "bulk"),
    ("sb", "source", "bulk"),
)


class StressError(RecordError):
    pass


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise StressError("the netlist begins with a continuation line")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return lines


def devices(text, cell, source="netlist"):
    """Ports of the subcircuit `cell` and its MOS devices as (name, model, {terminal: node})."""
    ports = None
    found = []
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if ports is not None:
                raise StressError(f"{source}: a subcircuit opens inside {cell}")
            if len(words) > 1 and words[1] == cell:
                ports = [word for word in words[2:] if "=" not in word]
            continue
        if ports is None:
            continue
        if keyword == ".ends":
            break
        if not keyword.startswith("x"):
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) < 2:
            raise StressError(f"{source}: instance {words[0]} has no model")
        model = nodes[-1]
        if model in MOS_MODELS:
            if len(nodes) != 5:
                raise StressError(f"{source}: {words[0]} gives {len(nodes) - 1} nodes, a MOS has 4")
            found.append((words[0], model, dict(zip(TERMINALS, nodes[:4]))))
        elif model not in PASSIVE_MODELS + TAP_MODELS:
            raise StressError(f"{source}: {words[0]} is an instance of {model}, not a MOS, passive or tap")
    else:
        if ports is None:
            raise StressError(f"{source}: no subcircuit {cell}")
        raise StressError(f"{source}: subcircuit {cell} has no .ends")
    if not found:
        raise StressError(f"{source}: subcircuit {cell} holds no MOS")
    return ports, found


def column(node, ports, instance, ground):
    """Record column of a node of the block, or None for the ground port."""
    if node == ground:
        return None
    if node in ports:
        return f"v({node})"
    return f"v({instance}.{node})"


def worst(vectors, ports, found, instance="xdut", ground="vss", source="record", keep=None):
    """Greatest magnitude of each terminal pair over the record (or its samples where keep is true) and the devices."""
    if ground not in ports:
        raise StressError(f"ground {ground} is not a port of the block")
    time = record.vector(vectors, "time", source)
    if keep is None:
        keep = numpy.ones(len(time), dtype=bool)
    zero = numpy.zeros(len(time))

    def wave(node):
        name = column(node, ports, instance, ground)
        if name is None:
            return zero
        if name not in vectors:
            raise StressError(f"{source}: no vector {name}, so the devices on {node} cannot be judged")
        values = vectors[name]
        if numpy.iscomplexobj(values):
            raise StressError(f"{source}: {name} is complex, not a transient waveform")
        return values

    result = {}
    for pair, first, second in PAIRS:
        best = None
        for name, _, nodes in found:
            difference = numpy.where(keep, numpy.abs(wave(nodes[first]) - wave(nodes[second])), -1.0)
            index = int(numpy.argmax(difference))
            if best is None or difference[index] > best[0]:
                best = (float(difference[index]), name, float(time[index]))
        result[pair] = best
    return result


GROUP_TOLERANCE = 0.01


def groups(vectors, group, source="record"):
    """Whole-number value of the group vector at each sample; the samples of a step between two count to the nearer."""
    name = f"v({group})"
    values = record.vector(vectors, name, source)
    if numpy.iscomplexobj(values):
        raise StressError(f"{source}: {name} is complex, not a transient waveform")
    whole = numpy.round(values)
    stray = numpy.abs(values - whole) > GROUP_TOLERANCE
    if stray.mean() > 0.01:
        raise StressError(f"{source}: {name} is not a whole number at {stray.sum()} of {len(values)} samples")
    return whole.astype(int)


def figures(vectors, ports, found, instance="xdut", ground="vss", source="record", group=None):
    pairs = worst(vectors, ports, found, instance, ground, source)
    values = {f"device_voltage_{pair}": value for pair, (value, _, _) in pairs.items()}
    top = max(pairs, key=lambda pair: pairs[pair][0])
    values = {"device_voltage": pairs[top][0], **values}
    value, name, when = pairs[top]
    names = {pair: (first, second) for pair, first, second in PAIRS}
    where = f"worst device: {name}, {names[top][0]} to {names[top][1]}, {value:.4f} V at {when * 1e9:.4f} ns"
    if group is not None:
        labels = groups(vectors, group, source)
        for label in sorted(set(labels.tolist()), reverse=True):
            part = worst(vectors, ports, found, instance, ground, source, labels == label)
            values[f"device_voltage_{group}{label}"] = max(entry[0] for entry in part.values())
        time = record.vector(vectors, "time", source)
        where += f", {group} {labels[int(numpy.argmin(numpy.abs(time - when)))]}"
    return values, where


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m katrf.measure.stress")
    parser.add_argument("--netlist", default="cells/cmcd_pa.spice", help="schematic netlist of the block")
    parser.add_argument("--cell", default="cmcd_pa", help="subcircuit of the block")
    parser.add_argument("--instance", default="xdut", help="the block's instance in the deck")
    parser.add_argument("--ground", default="vss", help="the port that the deck ties to node 0")
    parser.add_argument("--group", help="report each whole value of the vector v(GROUP) apart, for example code")
    parser.add_argument("--record", help="wrdata record, by default nodes.txt in $SIGNOFF_DIR")
    args = parser.parse_args(argv)
    path = input_path(args.record, "nodes.txt", parser)

    def measure():
        netlist = Path(args.netlist)
        try:
            text = netlist.read_text()
        except OSError as error:
            raise StressError(f"{netlist}: cannot read the netlist ({error.strerror})") from None
        ports, found = devices(text, args.cell, str(netlist))
        values, where = figures(record.read(path), ports, found, args.instance, args.ground, str(path), args.group)
        print(where)
        return values

    return report("stress", measure)


if __name__ == "__main__":
    sys.exit(main())
