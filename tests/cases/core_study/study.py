"""Design study runs of the core: the tran bench on cells/cmcd_pa.spice with one part changed.

python3 tests/cases/core_study/study.py GROUP [GROUP ...] runs each named run of the
groups in its own folder under build/core_study and prints the tran figures.
--netlist PATH runs the groups that change no part of the cell on another netlist of
it, such as the extracted one that make writes.
"""

import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
OUT = ROOT / "build" / "core_study"
CORNERS = {"tt": ("mos_tt", "res_typ", "cap_typ", 27), "ss": ("mos_ss", "res_wcs", "cap_wcs", 85),
           "ff": ("mos_ff", "res_bcs", "cap_bcs", -40)}
RECORD = ("v(loadp) v(loadn) i(vload) v(vdd_pa) i(vpa) v(vdd_drv) i(vdrv) v(emfp) v(emfn) "
          "v(outp) v(gatep) v(outn) v(gaten)")

# driver of the first sizing: 20 um units at 0.56 mA, 2 pF input coupling
FIRST_DRIVER = {
    r"^(XM[1-4]\w* \S+ g1[pn] tail vss sg13_hv_nmos) w=60u l=0.45u ng=12": r"\1 w=20u l=0.45u ng=4",
    r"^(XM[24]\w* drv[pn] \S+ \S+ vss sg13_hv_nmos) w=30u l=0.45u ng=6": r"\1 w=20u l=0.45u ng=4",
    r"^(XR[12] ref1 g1[pn] vss rppd w=2u) l=9.5u": r"\1 l=12.8u",
    r"^(XR3 ref3 g5 vss rppd w=2u) l=13.3u": r"\1 l=20u",
    r"^(XC[12] in[pn] g1[pn] cap_cmim) w=63u l=63u": r"\1 w=36u l=36u",
}
# a 20 kohm centre tap keeps a DC path to ctm and damps nothing at 2.4 GHz
UNDAMPED = {r"^(XRCT ctm vss vss rppd) w=4u l=1.3u$": r"\1 w=1u l=78u"}


def width(fingers):
    return {r"^(XM[89] .*) m=120$": rf"\1 m={fingers}"}


# a run is (cell changes, bench changes, corner)
GROUPS = {
    "width": {f"width_{fingers * 5}um_l1_{inductance}n": (width(fingers), {"l_drv": inductance}, "tt")
              for fingers, inductance in ((80, 5.1), (100, 4.5), (120, 3.6))},
    "network": {f"network_choke_{choke}n_cs_{side}um_{corner}": (
                    {r"^(XCS[PN] \S+ \S+ cap_cmim) w=42u l=42u": rf"\1 w={side}u l={side}u"},
                    {"l_choke": choke}, corner)
                for choke in (1.5, 1.8, 2.1) for side in (42, 52) for corner in ("tt", "ss")},
    "damping": {f"damping_{name}_emf_{emf}_{corner}": (changes, {"emf": emf}, corner)
                for name, changes in (("split_tank", {}), ("none", UNDAMPED))
                for emf in (0.15, 0.3) for corner in ("tt", "ss")},
    "driver": {f"driver_{name}_{corner}": (changes, {}, corner)
               for name, changes in (("final", {}), ("first", FIRST_DRIVER)) for corner in ("tt", "ss")},
    "settle": {f"settle_r5_{name}_{corner}": (changes, {}, corner)
               for name, changes in (("2k", {}), ("1k", {r"^(XR[56] \S+ bias vss rppd w=2u) l=15.2u": r"\1 l=7.5u"}))
               for corner in ("tt", "ss")},
    "loss": {"loss_tt": ({}, {"loss": True}, "tt")},
    "tune": {f"tune_l1_{l_drv}n_choke_{l_choke}n_ss": ({}, {"l_drv": l_drv, "l_choke": l_choke}, "ss")
             for l_drv in (1.8, 1.9, 2.0, 2.1, 2.2) for l_choke in (1.6, 1.7, 1.8)},
}

LOSS = """let rchoke = 2 * pi * 2.4e9 * {l_choke}e-9 / 10
let rdriver = 2 * pi * 2.4e9 * {l_drv}e-9 / 10
let chokes = mean(i(l.xchokep.lseries)^2 + i(l.xchoken.lseries)^2) * rchoke
let inductors = mean(i(l.xl1.lseries)^2 + i(l.xl2.lseries)^2) * rdriver
let damping = mean(v(xdut.ctm)^2) / 101.8
let bleed = mean(v(loadp)^2 + v(loadn)^2) / 20110
let gate_high = vecmax(v(gatep))
let gate_low = vecmin(v(gatep))
let driver_high = vecmax(v(drvp))
let driver_low = vecmin(v(drvp))
print chokes inductors damping bleed gate_high gate_low driver_high driver_low
"""


NETLIST = ROOT / "cells" / "cmcd_pa.spice"


def cell(changes):
    text = NETLIST.read_text()
    if changes and NETLIST != ROOT / "cells" / "cmcd_pa.spice":
        raise SystemExit(f"study.py: {NETLIST} is not the schematic, so no part of it is changed")
    for pattern, replacement in changes.items():
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if not count:
            raise SystemExit(f"study.py: no line of cells/cmcd_pa.spice matches {pattern}")
    return text


def bench(corner, l_drv=2.0, l_choke=1.7, emf=0.18, loss=False):
    mos, res, cap, temperature = CORNERS[corner]
    text = (ROOT / "benches" / "tran.sp").read_text()
    replacements = {r"^\.param emf = \S+$": f".param emf = {emf}",
                    r"^(xl[12] \S+ vdd_drv inductor_q10) l=\S+$": rf"\1 l={l_drv}n",
                    r"^(xchoke[pn] \S+ vdd_pa inductor_q10) l=\S+$": rf"\1 l={l_choke}n"}
    for pattern, replacement in replacements.items():
        text = re.sub(pattern, replacement, text, flags=re.M)
    header = (f".lib cornerMOShv.lib {mos}\n.lib cornerRES.lib {res}\n.lib cornerCAP.lib {cap}\n"
              f".temp {temperature}\n.param vdd = 1.0\n.options reltol=1e-4\n"
              ".include inductor_q10.spice\n.include cmcd_pa.spice\n")
    title, rest = text.split("\n", 1)
    text = f"{title}\n{header}{rest}"
    if loss:
        text = text.replace(f"wrdata record.txt {RECORD}",
                            f"wrdata record.txt {RECORD}\n{LOSS.format(l_choke=l_choke, l_drv=l_drv)}")
    return text


def run_folder(folder, text):
    """An empty run folder with the kit's .spiceinit, the inductor model and the cell text; the PDK root."""
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    shutil.copy(ROOT / "models" / "inductor_q10.spice", folder)
    (folder / "cmcd_pa.spice").write_text(text)
    return pdk_root


def run(name, changes, bench_changes, corner):
    folder = OUT / name
    pdk_root = run_folder(folder, cell(changes))
    (folder / "tran.sp").write_text(bench(corner, **bench_changes))
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    simulation = subprocess.run(["ngspice", "-b", "tran.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    (folder / "ngspice.out").write_text(simulation.stdout + simulation.stderr)
    printed = " ".join(f"{key}={float(value):.4g}"
                       for key, value in re.findall(r"^(\w+) = (\S+)$", simulation.stdout, re.M))
    measured = subprocess.run([sys.executable, "-m", "katrf.measure.tran", "--record", str(folder / "record.txt")],
                              cwd=ROOT, capture_output=True, text=True)
    figures = " ".join(f"{key}={float(value):.4g}" for key, value in re.findall(r"^(\w+) = (\S+)$", measured.stdout, re.M)
                       if key in ("pout_dbm", "drain_eff_pct", "gain_db", "pout_fft_vs_vi_db", "vds_peak", "vdg_peak",
                                  "pa_supply_mw", "drv_supply_mw"))
    return f"{name}: {figures or measured.stderr.strip()} {printed}".rstrip()


def main(groups):
    runs = [(name, *entry) for group in groups for name, entry in GROUPS[group].items()]
    with ThreadPoolExecutor(max(1, (os.cpu_count() or 2) - 1)) as pool:
        for line in pool.map(lambda entry: run(*entry), runs):
            print(line, flush=True)


if __name__ == "__main__":
    arguments = sys.argv[1:]
    if "--netlist" in arguments:
        at = arguments.index("--netlist")
        if at + 1 >= len(arguments):
            raise SystemExit("usage: study.py GROUP ... [--netlist PATH]")
        NETLIST = Path(arguments[at + 1]).resolve()
        OUT = OUT.with_name("core_study_" + NETLIST.stem.replace(".", "_"))
        del arguments[at:at + 2]
    unknown = [group for group in arguments if group not in GROUPS]
    if unknown or not arguments:
        raise SystemExit(f"usage: study.py GROUP ... [--netlist PATH]; groups: {', '.join(GROUPS)}")
    main(arguments)
