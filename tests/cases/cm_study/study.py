"""Common-mode damping candidates of the core, on cells/cmcd_pa.spice with one part changed.

python3 tests/cases/cm_study/study.py GROUP [GROUP ...] runs each named run in its own
folder under build/cm_study and prints its figures. The groups:

| Group | Runs | Figures |
|---|---|---|
| impedance | every candidate at tt, ss and ff, codes 7 and 0, VDD_DRV 2.5 and 2.75 V | least real part of the drains' common-mode impedance, 0.5 to 10 GHz |
| cost | every candidate's tran bench at tt and ss, at each driver inductance it is tried with | tran figures at the rated drive |
| hand | none | common-mode loop gain by hand at the idle bias of tt |
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "core_study"))

import study as core  # noqa: E402
from katrf import hand  # noqa: E402

OUT = ROOT / "build" / "cm_study"
core.OUT = OUT

DRIVER_DAMPER = {r"^XCDP .*$": "", r"^XCDN .*$": "", r"^XRDM .*$": ""}
TANK_OPEN = {r"^(XRCT ctm vss vss rppd) w=4u l=1.3u$": r"\1 w=1u l=78u"}


def without_damper(**changes):
    merged = dict(DRIVER_DAMPER)
    merged.update(changes)
    return merged


def added(lines):
    return {r"^(\.ends cmcd_pa)$": "\n".join(lines) + "\n\\1"}


# a candidate is (cell changes, driver inductances in nH to try)
CANDIDATES = {
    "none": (without_damper(**TANK_OPEN), [3.6]),
    "tank_tap": (without_damper(), [3.6]),
    "bias_820mv": (without_damper(**{r"^(XR4 ref4 bias vss rppd w=2u) l=34u$": r"\1 l=140u"}), [3.6]),
    "bias_780mv": (without_damper(**{r"^(XR4 ref4 bias vss rppd w=2u) l=34u$": r"\1 l=200u"}), [3.6]),
    "bias_resistors_250ohm": (without_damper(**{r"^(XR[56] \S+ bias vss rppd w=2u) l=15.2u$": r"\1 l=1.9u"}), [3.6]),
    "gate_rc": ({**without_damper(), **added(["XCGP gatep gmid cap_cmim w=21.5u l=21.5u",
                                               "XCGN gaten gmid cap_cmim w=21.5u l=21.5u",
                                               "XRGM gmid vss vss rppd w=6u l=1u"])}, [2.7, 2.4, 3.0]),
    "tail_feedback": ({**without_damper(), **added(["XCFP drvp g5 cap_cmim w=11.5u l=11.5u",
                                                     "XCFN drvn g5 cap_cmim w=11.5u l=11.5u"])}, [3.0, 2.7]),
    "driver_rc": ({}, [2.4]),
}
CONDITIONS = [(corner, code, supply) for corner in ("tt", "ss", "ff") for code in (7, 0) for supply in (2.5, 2.75)]

IMPEDANCE = """* common-mode impedance of the drains, no drive
.lib cornerMOShv.lib {mos}
.lib cornerRES.lib {res}
.lib cornerCAP.lib {cap}
.temp {temperature}
.include inductor_q10.spice
.include cmcd_pa.spice
vpa vdd_pa 0 1.0
vdrv vdd_drv 0 {supply}
vpd pd 0 0
{enables}
rsourcep inp 0 25
rsourcen inn 0 25
xdut inp inn drvp drvn outp outn loadp loadn gatep gaten en0 en1 en2 en3 en4 en5 en6 pd vdd_drv 0 cmcd_pa
xl1 drvp vdd_drv inductor_q10 l={inductance}n
xl2 drvn vdd_drv inductor_q10 l={inductance}n
xchokep outp vdd_pa inductor_q10 l=1.8n
xchoken outn vdd_pa inductor_q10 l=1.8n
rload loadp loadn 50
iacp 0 outp dc 0 ac 1
iacn 0 outn dc 0 ac 1
.control
set num_threads=1
op
let switch_gm = @n.xdut.xm8.nsg13_hv_nmos[gm]
print switch_gm
ac lin 1901 0.5g 10g
let resistance = real(v(outp))
let least_resistance = vecmin(resistance)
let scale = real(frequency)
let index = 0
let least_frequency = 0
while index < length(resistance)
  if resistance[index] eq least_resistance
    let least_frequency = scale[index]
  end
  let index = index + 1
end
print least_resistance least_frequency
.endc
.end
"""


def impedance(name, changes, inductance, corner, code, supply):
    mos, res, cap, temperature = core.CORNERS[corner]
    folder = OUT / f"{name}_{corner}_code{code}_{supply}"
    pdk_root = core.run_folder(folder, core.cell(changes))
    enables = "\n".join(f"ven{index} en{index} 0 {supply if code > index else 0}" for index in range(7))
    (folder / "impedance.sp").write_text(IMPEDANCE.format(mos=mos, res=res, cap=cap, temperature=temperature,
                                                          supply=supply, enables=enables, inductance=inductance))
    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    simulation = subprocess.run(["ngspice", "-b", "impedance.sp"], cwd=folder, env=environment,
                                capture_output=True, text=True)
    (folder / "ngspice.out").write_text(simulation.stdout + simulation.stderr)
    values = dict(re.findall(r"^(switch_gm|least_resistance|least_frequency) = (\S+)$", simulation.stdout, re.M))
    if len(values) != 3:
        raise SystemExit(f"cm_study: {folder.name} printed {', '.join(values) or 'nothing'} of its three figures")
    return float(values["least_resistance"]), float(values["least_frequency"]), float(values["switch_gm"])


def impedance_group(pool):
    runs = [(name, changes, inductances[0], *condition)
            for name, (changes, inductances) in CANDIDATES.items() for condition in CONDITIONS]
    values = list(pool.map(lambda entry: impedance(*entry), runs))
    for name in CANDIDATES:
        mine = [(value, run) for value, run in zip(values, runs) if run[0] == name]
        (least, frequency, _), run = min(mine)
        print(f"impedance {name}: least {least:.2f} ohm at {frequency / 1e9:.2f} GHz, {run[3]} code {run[4]} "
              f"VDD_DRV {run[5]} V; {sum(value[0] < 0 for value, _ in mine)} of {len(mine)} conditions below 0 ohm",
              flush=True)
    for (_, _, gm), run in zip(values, runs):
        if run[0] == "driver_rc" and run[4] == 7:
            print(f"switch gm at idle, {run[3]} VDD_DRV {run[5]} V: {gm * 1e3:.1f} mS", flush=True)


def cost_group(pool):
    runs = [(f"cost_{name}_l1_{inductance}_{corner}", changes, {"l_drv": inductance}, corner)
            for name, (changes, inductances) in CANDIDATES.items() for inductance in inductances
            for corner in ("tt", "ss")]
    for line in pool.map(lambda entry: core.run(*entry), runs):
        print(line, flush=True)


def parallel(*impedances):
    return 1 / sum(1 / value for value in impedances)


def hand_group(pool):
    # idle bias of tt from the core's operating point; Cgs and the drvp capacitance are estimates
    gm, cgd, cgs, cdb, cdrv = 57.7e-3, 0.245e-12, 0.96e-12, 0.163e-12, 0.16e-12
    quality = 10

    def loop(frequency, inductance, damper):
        omega = 2 * math.pi * frequency

        def capacitor(value):
            return 1 / complex(0, omega * value)

        def inductor(value):
            return complex(2 * math.pi * 2.4e9 * value / quality, omega * value)

        tank_half = capacitor(0.6e-12) + 2 * 102
        drain = parallel(inductor(1.8e-9), capacitor(cdb), tank_half)
        branches = [inductor(inductance), capacitor(cdrv)]
        if damper:
            branches.append(capacitor(0.6e-12) + 2 * 55)
        gate = parallel(capacitor(cgs), 2000, capacitor(6.1e-12) + parallel(*branches))
        return hand.common_mode_loop_gain(gm, cgd, frequency, drain, gate)

    for name, inductance, damper in (("tank_tap", 3.6e-9, False), ("driver_rc", 2.4e-9, True)):
        frequencies = [1.5e9 + step * 1e6 for step in range(4001)]
        gains = [loop(frequency, inductance, damper) for frequency in frequencies]
        crossings = [(frequencies[index], gains[index]) for index in range(1, len(gains))
                     if gains[index - 1].imag * gains[index].imag <= 0 and gains[index].real > 0]
        for frequency, gain in crossings:
            omega = 2 * math.pi * frequency
            drain = parallel(complex(2 * math.pi * 2.4e9 * 1.8e-9 / quality, omega * 1.8e-9),
                             1 / complex(0, omega * cdb), 1 / complex(0, omega * 0.6e-12) + 2 * 102)
            print(f"hand {name}: T real at {frequency / 1e9:.3f} GHz, T = {gain.real:.2f}, "
                  f"|Z_d| = {abs(drain):.1f} ohm", flush=True)


GROUPS = {"impedance": impedance_group, "cost": cost_group, "hand": hand_group}


def main(groups, table=None):
    """Run the named groups of table (this study's by default) on a pool of all cores but one."""
    table = table or GROUPS
    unknown = [group for group in groups if group not in table]
    if unknown or not groups:
        raise SystemExit(f"usage: study.py GROUP ...; groups: {', '.join(table)}")
    with ThreadPoolExecutor(max(1, (os.cpu_count() or 2) - 1)) as pool:
        for group in groups:
            table[group](pool)


if __name__ == "__main__":
    main(sys.argv[1:])
