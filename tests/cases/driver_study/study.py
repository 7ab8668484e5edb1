"""Driver candidates of the core: VDD_DRV, the bias references, C5 and C6, and the switch gate bias.

python3 tests/cases/driver_study/study.py GROUP [GROUP ...] runs each candidate on
cells/cmcd_pa.spice with its changes, each run in its own folder under build/driver_study,
and prints one line a run. The groups:

| Group | Runs | Figures |
|---|---|---|
| tran | every candidate at tt and ss (nominal VDD_DRV, VDD_PA 1.0 V), ss at 0.9 times VDD_DRV, ff at VDD_PA 1.1 V and 1.1 times VDD_DRV at codes 7 and 6 | tran figures, zvs over the last 8 periods, device voltages |
| impedance | every candidate at tt, ss and ff, codes 7 and 0, nominal and 1.1 times VDD_DRV | least real part of the drains' common-mode impedance, 0.5 to 10 GHz |
| crossings | the schematic at the crossings of process, temperature and passives, at both supplies nominal, at their bottom and at their top | as tran |
"""

import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "core_study"))

import study as core  # noqa: E402
from katrf.measure import record, stress, tran, zvs  # noqa: E402

_loader = importlib.util.spec_from_file_location("cm_study", ROOT / "tests" / "cases" / "cm_study" / "study.py")
cm_study = importlib.util.module_from_spec(_loader)
_loader.loader.exec_module(cm_study)

OUT = ROOT / "build" / "driver_study"

REFERENCE = [r"^\* reference: .*$", r"^XMR[PQAB] .*$", r"^XRS .*$", r"^\* start-up: .*$", r"^XMS[PNS] .*$",
             r"^\* power-down stops .*$", r"^XMOFF[RS] .*$", r"^XMIPD[PN] .*$", r"^XMPUP .*$", r"^XMO1[PN] .*$", r"^XMOFF1[PN] .*$",
             r"^XMO3 .*$", r"^XMO4 .*$"]


def resistor_references(r12, r3, r4, rc, m7=(10, 2), m5=(80, 16), m6=(1440, 288), stack=(6, 1)):
    """The bias of the first schematic: each reference a pd switch and an rppd from VDD_DRV."""
    changes = {pattern: "" for pattern in REFERENCE}
    changes[r"^(XC2 inn g1n cap_cmim .*)$"] = (
        "\\1\nXMPD1 ref1 pd vdd_drv vdd_drv sg13_hv_pmos w=40u l=0.45u ng=4\n"
        f"XR1 ref1 g1p vss rppd w=2u l={r12}u\nXR2 ref1 g1n vss rppd w=2u l={r12}u")
    changes[r"^(XM5 g5 g5 vss vss sg13_hv_nmos) .*$"] = (
        f"XMPD3 ref3 pd vdd_drv vdd_drv sg13_hv_pmos w=20u l=0.45u ng=2\nXR3 ref3 g5 vss rppd w=2u l={r3}u\n"
        f"\\1 w={m5[0]}u l=0.45u ng={m5[1]}")
    changes[r"^(XM6 tail g5 vss vss sg13_hv_nmos) .*$"] = rf"\1 w={m6[0]}u l=0.45u ng={m6[1]}"
    changes[r"^(XM7 bias bias vss vss sg13_hv_nmos) .*$"] = (
        f"XMPD4 ref4 pd vdd_drv vdd_drv sg13_hv_pmos w=4u l=0.45u ng=1\nXR4 ref4 bias vss rppd w=2u l={r4}u\n"
        f"\\1 w={m7[0]}u l=0.45u ng={m7[1]}")
    changes[r"^(XRC refc vcas vss rppd w=2u) l=\S+$"] = rf"\1 l={rc}u"
    changes[r"^(XMB2 vcas vcas stack vss sg13_hv_nmos) .*$"] = rf"\1 w={stack[0]}u l=0.45u ng={stack[1]}"
    changes[r"^(XMB1 stack stack vss vss sg13_hv_nmos) .*$"] = rf"\1 w={stack[0]}u l=0.45u ng={stack[1]}"
    return changes


def coupling(side, r5):
    return {r"^(XC[56] drv[pn] gate[pn] cap_cmim) .*$": rf"\1 w={side}u l={side}u",
            r"^(XR[56] gate[pn] bias vss rppd w=2u) l=\S+$": rf"\1 l={r5}u"}


def gate_bias(width):
    fingers = max(1, round(width / 10))
    return {r"^(XMO4 bias vp vdd_drv vdd_drv sg13_hv_pmos) .*$": rf"\1 w={width}u l=1u ng={fingers}"}


# a candidate is (cell changes, nominal VDD_DRV, driver inductance in nH)
CANDIDATES = {
    "first": ({**resistor_references(9.5, 13.3, 34, 5, m7=(15, 3), m5=(40, 8), m6=(720, 144), stack=(10, 2)),
               **coupling(63, 15.2)}, 2.5, 2.4),
    "resistors_2v0": ({**resistor_references(2.07, 5.29, 30.01, 5.01), **coupling(63, 15.2)}, 2.0, 2.4),
    "resistors_2v1_c80": ({**resistor_references(3.32, 6.69, 36.76, 10.71), **coupling(80, 15.2)}, 2.1, 2.2),
    "reference_c63": (coupling(63, 15.2), 2.0, 2.4),
    "chosen": ({}, 2.0, 2.2),
    "chosen_bias_low": (gate_bias(28), 2.0, 2.2),
    "chosen_bias_high": (gate_bias(70), 2.0, 2.2),
}


# the crossings of the specification's ranges: slow and cold, fast and hot, passives against transistors
CROSSINGS = {"ss_cold": ("mos_ss", "res_wcs", "cap_wcs", -40), "ff_hot": ("mos_ff", "res_bcs", "cap_bcs", 85),
             "ss_fastpassives": ("mos_ss", "res_bcs", "cap_bcs", 85), "ff_slowpassives": ("mos_ff", "res_wcs", "cap_wcs", -40),
             "tt_hot": ("mos_tt", "res_typ", "cap_typ", 85), "tt_cold": ("mos_tt", "res_typ", "cap_typ", -40)}


def conditions(nominal):
    top = round(1.1 * nominal, 3)
    return [("tt", 1.0, nominal, 7), ("ss", 1.0, nominal, 7), ("ss_low", 1.0, round(0.9 * nominal, 3), 7),
            ("ff_top", 1.1, top, 7), ("ff_top_code6", 1.1, top, 6)]


def nodes_line(text):
    ports, found = stress.devices(text, "cmcd_pa")
    columns = sorted({stress.column(node, ports, "xdut", "vss") for _, _, nodes in found
                      for node in nodes.values()} - {None})
    return "wrdata nodes.txt " + " ".join(columns)


def tran_run(name, changes, nominal, inductance, label, vdd, supply, code, corner=None):
    corner = corner or label.split("_")[0]
    folder = OUT / f"{name}_{label}"
    text = core.cell(changes)
    pdk_root = core.run_folder(folder, text)
    deck = core.bench(corner, l_drv=inductance)
    deck = deck.replace(".param vdd = 1.0", f".param vdd = {vdd}").replace(".param vdrv = 2.0", f".param vdrv = {supply}")
    for leg in range(7):
        deck = deck.replace(f"ven{leg} en{leg} 0 {{vdrv}}", f"ven{leg} en{leg} 0 {{vdrv * {int(code > leg)}}}")
    deck = re.sub(r"^wrdata nodes\.txt .*$", nodes_line(text), deck, flags=re.M)
    (folder / "tran.sp").write_text(deck)
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    simulation = subprocess.run(["ngspice", "-b", "tran.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    (folder / "ngspice.out").write_text(simulation.stdout + simulation.stderr)
    try:
        vectors = record.read(folder / "record.txt")
        figures = tran.figures(vectors, tran.names_of(tran.parser("study").parse_args([])), tran.CARRIER, 32, 50.0, 50.0)
        ratio = zvs.figures(vectors, 0.7, tran.CARRIER, 8)["vds_on_ratio"]
        ports, found = stress.devices(text, "cmcd_pa")
        voltages, where = stress.figures(record.read(folder / "nodes.txt"), ports, found)
    except record.RecordError as error:
        return f"{name} {label}: {error}"
    shown = " ".join(f"{key}={figures[key]:.4g}" for key in ("pout_dbm", "drain_eff_pct", "gain_db", "pae_pct", "vds_peak",
                                                            "vdg_peak", "drv_supply_mw"))
    return (f"{name} {label} (VDD_PA {vdd} V, VDD_DRV {supply} V, code {code}): {shown} zvs={ratio:.3g} "
            f"device_voltage={voltages['device_voltage']:.4g} ({where[14:]})")


def tran_group(pool):
    runs = [(name, changes, nominal, inductance, *condition)
            for name, (changes, nominal, inductance) in CANDIDATES.items() for condition in conditions(nominal)]
    for line in pool.map(lambda entry: tran_run(*entry), runs):
        print(line, flush=True)


def crossings_group(pool):
    core.CORNERS.update(CROSSINGS)
    changes, nominal, inductance = CANDIDATES["chosen"]
    runs = [("crossing", changes, nominal, inductance, f"{corner}_{name}", vdd, supply, 7, corner)
            for corner in CROSSINGS
            for name, vdd, supply in (("nominal", 1.0, nominal), ("bottom", 0.9, round(0.9 * nominal, 3)),
                                      ("top", 1.1, round(1.1 * nominal, 3)))]
    for line in pool.map(lambda entry: tran_run(*entry), runs):
        print(line, flush=True)


def impedance_group(pool):
    cm_study.OUT = OUT
    cm_study.core.OUT = OUT
    runs = [(f"impedance_{name}", changes, inductance, corner, code, supply)
            for name, (changes, nominal, inductance) in CANDIDATES.items() for corner in ("tt", "ss", "ff")
            for code in (7, 0) for supply in (nominal, round(1.1 * nominal, 3))]
    values = list(pool.map(lambda entry: cm_study.impedance(*entry), runs))
    for name in CANDIDATES:
        mine = [(value, run) for value, run in zip(values, runs) if run[0] == f"impedance_{name}"]
        (least, frequency, _), run = min(mine)
        print(f"impedance {name}: least {least:.2f} ohm at {frequency / 1e9:.2f} GHz, {run[3]} code {run[4]} "
              f"VDD_DRV {run[5]} V; {sum(value[0] < 0 for value, _ in mine)} of {len(mine)} conditions below 0 ohm",
              flush=True)


GROUPS = {"tran": tran_group, "impedance": impedance_group, "crossings": crossings_group}


if __name__ == "__main__":
    cm_study.main(sys.argv[1:], GROUPS)
