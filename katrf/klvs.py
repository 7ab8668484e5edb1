"""LVS of a test cell with the kit's KLayout deck."""

import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from decimal import Decimal
from pathlib import Path

from . import kit

MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
TAP_MODELS = {"ptap1", "ntap1"}
CAPACITOR_MODELS = {"cap_cmim"}
RESISTOR_MODELS = {"rppd"}
SCALES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
TIME_LIMIT_S = 600
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"


class ConversionError(ValueError):
    pass


class LvsError(RuntimeError):
    pass


def value(text, where):
    """A SPICE number such as '0.45u' or '1meg', exactly, in SI units."""
    found = NUMBER.fullmatch(text)
    if not found:
        raise ConversionError(f"{where}: '{text}' is not a number")
    number, suffix = found.groups()
    return Decimal(number).scaleb(SCALES[suffix.lower()] if suffix else 0)


def plain(number):
    return format(number.normalize(), "f")


def statements(text):
    """Logical lines as [line number, text], continuation lines joined."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if stripped.startswith("+"):
            previous = next((entry for entry in reversed(lines) if is_statement(entry[1])), None)
            if previous is None:
                raise ConversionError(f"line {number}: continuation with nothing to continue: {line!r}")
            previous[1] = f"{previous[1]} {stripped[1:].strip()}"
        else:
            lines.append([number, line.rstrip()])
    return lines


def is_statement(text):
    stripped = text.strip()
    return bool(stripped) and not stripped.startswith("*")


def instance(number, text):
    """Name, nodes, model and parameters of an X line."""
    where = f"line {number} ({text.strip()!r})"
    tokens = re.sub(r"\s*=\s*", "=", text.strip()).split()
    positional = []
    parameters = {}
    for token in tokens[1:]:
        if "=" in token:
            key, _, setting = token.partition("=")
            if not key or not setting or "=" in setting or key.lower() in parameters:
                raise ConversionError(f"{where}: cannot parse '{token}'")
            parameters[key.lower()] = (key, setting)
        elif parameters:
            raise ConversionError(f"{where}: cannot parse '{token}' after the parameters")
        else:
            positional.append(token)
    if len(positional) < 2:
        raise ConversionError(f"{where}: cannot parse, no nodes and model")
    return where, tokens[0], positional[:-1], positional[-1], parameters


def rename(name, letter):
    rest = name[1:]
    return rest if rest[:1].upper() == letter else letter + rest


def size(where, model, parameters):
    for key in ("w", "l"):
        if key not in parameters:
            raise ConversionError(f"{where}: {model} has no {key}")
    return value(parameters["w"][1], where), value(parameters["l"][1], where)


def settings(where, model, parameters):
    """The parameters as written, once each is known to be a number and w and l are there."""
    size(where, model, parameters)
    for key, setting in parameters.values():
        value(setting, where)
    return " ".join(f"{key}={setting}" for key, setting in parameters.values())


def mos_line(where, name, nodes, model, parameters):
    if len(nodes) != 4:
        raise ConversionError(f"{where}: {model} needs 4 nodes, got {len(nodes)}")
    return f"{rename(name, 'M')} {' '.join(nodes)} {model} {settings(where, model, parameters)}"


def tap_line(where, name, nodes, model, parameters):
    if len(nodes) != 2:
        raise ConversionError(f"{where}: {model} needs 2 nodes, got {len(nodes)}")
    # a ring is given by the area and perimeter that the deck extracts, a strip by its w and l
    keys = set(parameters)
    if keys == {"a", "p"}:
        area = value(parameters["a"][1], where).scaleb(12)
        perimeter = value(parameters["p"][1], where).scaleb(6)
        if area <= 0 or perimeter <= 0:
            raise ConversionError(f"{where}: {model} needs a positive a and p")
        return f"{rename(name, 'R')} {' '.join(nodes)} {model} A={plain(area)}p P={plain(perimeter)}u"
    extra = sorted(keys - {"w", "l"})
    if extra:
        raise ConversionError(f"{where}: {model} takes w and l, or a and p, not {', '.join(extra)}")
    width, length = size(where, model, parameters)

    # area in um2 with the p suffix and perimeter in um with the u suffix, both exact
    width_um, length_um = width.scaleb(6), length.scaleb(6)
    area, perimeter = width_um * length_um, 2 * (width_um + length_um)
    return f"{rename(name, 'R')} {' '.join(nodes)} {model} A={plain(area)}p P={plain(perimeter)}u"


def resistor_line(where, name, nodes, model, parameters):
    if len(nodes) != 3:
        raise ConversionError(f"{where}: {model} needs 3 nodes, got {len(nodes)}")
    extra = sorted(set(parameters) - {"w", "l", "b", "ps"})
    if extra:
        raise ConversionError(f"{where}: {model} takes only w, l, b and ps, not {', '.join(extra)}")
    return f"{rename(name, 'R')} {' '.join(nodes)} {model} {settings(where, model, parameters)}"


def capacitor_line(where, name, nodes, model, parameters):
    if len(nodes) != 2:
        raise ConversionError(f"{where}: {model} needs 2 nodes, got {len(nodes)}")
    extra = sorted(set(parameters) - {"w", "l"})
    if extra:
        raise ConversionError(f"{where}: {model} takes only w and l, not {', '.join(extra)}")
    width, length = size(where, model, parameters)
    return f"{rename(name, 'C')} {' '.join(nodes)} {model} w={plain(width.scaleb(6))}u l={plain(length.scaleb(6))}u"


def subcircuits(lines):
    names = set()
    for _, text in lines:
        tokens = text.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt":
            names.add(tokens[1].lower())
    return names


def convert(text):
    """Schematic in simulation form to the form the kit's KLayout deck reads."""
    lines = statements(text)
    local = subcircuits(lines)
    out = []
    for number, line in lines:
        if not is_statement(line) or line.strip()[0] not in "xX":
            out.append(line)
            continue
        where, name, nodes, model, parameters = instance(number, line)
        kind = model.lower()
        if kind in MOS_MODELS:
            out.append(mos_line(where, name, nodes, model, parameters))
        elif kind in TAP_MODELS:
            out.append(tap_line(where, name, nodes, model, parameters))
        elif kind in RESISTOR_MODELS:
            out.append(resistor_line(where, name, nodes, model, parameters))
        elif kind in CAPACITOR_MODELS:
            out.append(capacitor_line(where, name, nodes, model, parameters))
        elif kind in local:
            out.append(line)
        else:
            raise ConversionError(f"{where}: unknown device '{model}'")
    return "\n".join(out) + "\n"


def verdict(log):
    """True when the deck's log says the netlists match, False when it says they do not."""
    if not log.is_file():
        raise LvsError(f"the deck wrote no log {log}")
    text = log.read_text(errors="replace")
    if MISMATCH in text:
        return False
    if MATCH in text:
        return True
    raise LvsError(f"{log} holds neither verdict line")


def deck():
    try:
        path = kit.klayout_tech() / "tech" / "lvs" / "run_lvs.py"
    except kit.KitError as error:
        raise LvsError(str(error)) from None
    if not path.is_file():
        raise LvsError(f"the kit has no {path}")
    if shutil.which("klayout") is None:
        raise LvsError("klayout is not on PATH, and the deck runs it")
    return path


def run(cell, gds, schematic, run_dir, time_limit=TIME_LIMIT_S):
    gds, schematic, run_dir = Path(gds).resolve(), Path(schematic), Path(run_dir).resolve()
    if not gds.is_file():
        raise LvsError(f"no layout {gds}")
    if not schematic.is_file():
        raise LvsError(f"no schematic {schematic}")
    try:
        text = schematic.read_text()
        netlist_text = convert(text)
    except ConversionError as error:
        raise LvsError(f"{schematic}: {error}") from None
    if cell.lower() not in subcircuits(statements(text)):
        raise LvsError(f"{schematic} has no .subckt {cell}, and the deck compares the top cell by name")
    script = deck()

    run_dir.mkdir(parents=True, exist_ok=True)
    netlist = run_dir / f"{cell}.cir"
    netlist.write_text(netlist_text)

    # the deck names its outputs after the layout file, so old ones are removed to avoid reading a stale verdict
    stem = gds.name.split(".")[0]
    log = run_dir / f"{stem}.log"
    for old in (log, run_dir / f"{stem}.lvsdb", run_dir / f"{stem}_extracted.cir"):
        old.unlink(missing_ok=True)

    command = [sys.executable, str(script), f"--layout={gds}", f"--netlist={netlist}",
               f"--run_dir={run_dir}", "--run_mode=deep", f"--topcell={cell}"]
    output = run_dir / "run_lvs.out"
    start = time.monotonic()
    with output.open("w") as stream:
        process = subprocess.Popen(command, stdout=stream, stderr=subprocess.STDOUT, cwd=run_dir,
                                   start_new_session=True)

        # the deck starts klayout through a shell, so the whole process group is stopped
        try:
            code = process.wait(timeout=time_limit)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise LvsError(f"the deck ran past {time_limit} s and was stopped, see {output}") from None
        except BaseException:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise
    elapsed = time.monotonic() - start

    if code != 0:
        raise LvsError(f"run_lvs.py exited with {code}, see {output}")
    if not verdict(log):
        raise LvsError(f"netlists do not match, see {run_dir / (stem + '.lvsdb')}")
    return elapsed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m katrf.klvs")
    parser.add_argument("cell", help="top cell, the same as the schematic's .subckt")
    parser.add_argument("gds")
    parser.add_argument("schematic", help="schematic in simulation form")
    parser.add_argument("run_dir")
    args = parser.parse_args(argv)
    try:
        elapsed = run(args.cell, args.gds, args.schematic, args.run_dir)
    except LvsError as error:
        print(f"{args.cell}: KLayout LVS failed: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: KLayout LVS passed in {elapsed:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
