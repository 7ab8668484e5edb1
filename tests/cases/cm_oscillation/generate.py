from pathlib import Path

MARK = "* written by generate.py; edit that script, not this deck"
TEMPERATURE = {"tt": 27, "ss": 85, "ff": -40}
FINGERS = 120
SUPPLY = 1.0
OPTIONS = ".options reltol=1e-5 abstol=1e-15 vntol=1e-9 chgtol=1e-18"

# windows are sample ranges of the linearized time grid, so the step must
# match the one in the tran lines
STEP_NS = 0.002
DAMPED = "output stage with common-mode damping at the driver outputs"

# the 2 ns window is kept narrow so that it starts after the 1 ns kick
ENVELOPE = {
    "envelope_2ns": (1.5, 2.5),
    "envelope_5ns": (4, 6),
    "envelope_10ns": (9, 11),
    "envelope_20ns": (19, 21),
    "envelope_50ns": (49, 51),
    "envelope_end": (58, 60),
}

DECKS = {
    "bias_point_tt": dict(kind="bias", corner="tt",
                          description="output stage bias point, 120 single-finger instances per switch"),
    "cm_kick_tt": dict(kind="kick", corner="tt", description="output stage, common-mode kick, no drive"),
    "cm_kick_ss": dict(kind="kick", corner="ss", description="output stage, common-mode kick, no drive"),
    "cm_kick_ff": dict(kind="kick", corner="ff", description="output stage, common-mode kick, no drive"),
    "cm_kick_single_tt": dict(kind="kick", corner="tt", single=True,
                              description="output stage, common-mode kick, one 120-finger instance per switch"),
    "cm_impedance_tt": dict(kind="impedance", corner="tt",
                            description="output stage, common-mode impedance at the drains"),
    "cm_impedance_ss": dict(kind="impedance", corner="ss",
                            description="output stage, common-mode impedance at the drains"),
    "cm_impedance_ff": dict(kind="impedance", corner="ff",
                            description="output stage, common-mode impedance at the drains"),
    "cm_impedance_single_tt": dict(kind="impedance", corner="tt", single=True,
                                   description="output stage, common-mode impedance at the drains, "
                                               "one 120-finger instance per switch"),
    "dm_kick_tt": dict(kind="kick", corner="tt", differential=True,
                       description="output stage, differential kick, no drive"),
    "drive_tt": dict(kind="drive", corner="tt", current="3.1m",
                     description="output stage driven by 3.1 mA anti-phase current at the driver outputs"),
    "drive_1ma_tt": dict(kind="drive", corner="tt", current="1m",
                         description="output stage driven by 1 mA anti-phase current at the driver outputs"),
    "cm_kick_damped_tt": dict(kind="kick", corner="tt", damped=True,
                              description=f"{DAMPED}, common-mode kick, no drive"),
    "cm_kick_damped_ss": dict(kind="kick", corner="ss", damped=True,
                              description=f"{DAMPED}, common-mode kick, no drive"),
    "cm_kick_damped_ff": dict(kind="kick", corner="ff", damped=True,
                              description=f"{DAMPED}, common-mode kick, no drive"),
    "cm_impedance_damped_tt": dict(kind="impedance", corner="tt", damped=True,
                                   description=f"{DAMPED}, common-mode impedance at the drains"),
    "cm_impedance_damped_ss": dict(kind="impedance", corner="ss", damped=True,
                                   description=f"{DAMPED}, common-mode impedance at the drains"),
    "cm_impedance_damped_ff": dict(kind="impedance", corner="ff", damped=True,
                                   description=f"{DAMPED}, common-mode impedance at the drains"),
    "drive_damped_tt": dict(kind="drive", corner="tt", damped=True, current="3.1m",
                            description=f"{DAMPED}, driven by 3.1 mA"),
}


def samples(start_ns, stop_ns):
    return f"[{round(start_ns / STEP_NS)},{round(stop_ns / STEP_NS)}]"


def switches(name, drain, gate, single):
    if single:
        return [f"x{name} {drain} {gate} 0 0 sg13_hv_nmos w=600u l=0.45u ng={FINGERS}"]
    return [f"x{name}_{index} {drain} {gate} 0 0 sg13_hv_nmos w=5u l=0.45u ng=1"
            for index in range(1, FINGERS + 1)]


def stage(corner, single, damped):
    inductance = "1.8n" if damped else "3.6n"
    lines = [
        f".lib cornerMOShv.lib mos_{corner}",
        f".temp {TEMPERATURE[corner]}",
        "",
        ".subckt inductor_q10 a b l=1n",
        "lseries a mid {l}",
        "rseries mid b {2*3.141592653589793*2.4e9*l/10}",
        ".ends",
        "",
        "* supplies and gate bias",
        f"vpa vdd_pa 0 {SUPPLY}",
        "vdrv vdd_drv 0 2.5",
        "vbias bias 0 1.0",
        "",
        "* chokes and output network",
        "xchokep outp vdd_pa inductor_q10 l=2.4n",
        "xchoken outn vdd_pa inductor_q10 l=2.4n",
        "csp outp loadp 2.65p",
        "csn outn loadn 2.65p",
        "rload loadp loadn 50",
        "rbleedp loadp 0 20k",
        "rbleedn loadn 0 20k",
        "",
        "* driver inductors and gate coupling",
        f"xl1 drvp vdd_drv inductor_q10 l={inductance}",
        f"xl2 drvn vdd_drv inductor_q10 l={inductance}",
        "c5 drvp gatep 6p",
        "c6 drvn gaten 6p",
        "rbiasp gatep bias 2k",
        "rbiasn gaten bias 2k",
    ]
    if damped:
        lines += [
            "* common-mode damping",
            "cdrvp drvp drvmid 1.2p",
            "cdrvn drvn drvmid 1.2p",
            "rdrvmid drvmid 0 20",
        ]
    lines += ["", "* switches"]
    lines += switches("m8", "outp", "gatep", single)
    lines += switches("m9", "outn", "gaten", single)
    return lines


def bias(single):
    device = "@n.xm8.nsg13_hv_nmos" if single else "@n.xm8_1.nsg13_hv_nmos"
    count = 1 if single else FINGERS
    return [
        ".control",
        "set num_threads=1",
        "op",
        "let vgs = v(gatep)",
        "let vds = v(outp)",
        f"let id = {device}[ids] * {count}",
        f"let gm = {device}[gm] * {count}",
        f"let gds = {device}[gds] * {count}",
        f"let cgd = ({device}[cgdol] - {device}[cgd]) * {count}",
        f"let cgg = {device}[cgg] * {count}",
        f"let cdb = {device}[cjd] * {count}",
        f"let vth = {device}[vth]",
        f"let rg_instance = {device}[rg]",
        "print vgs vds vth id gm gds cgg cgd cdb rg_instance",
        "alter vbias dc=1.001",
        "op",
        "let gm_step = (op1.vpa#branch - vpa#branch) / 2 / 1e-3",
        "print gm_step",
        ".endc",
    ]


def kick(differential):
    if differential:
        sign, label = "-", "differential"
        signal, combination = "differential", "(v(outp) - v(outn)) / 2"
    else:
        sign, label = "", "common-mode"
        signal, combination = "common_mode", "(v(outp) + v(outn)) / 2"
    late = samples(50, 60)
    lines = [
        "",
        f"* {label} kick into the drains",
        "ikickp 0 outp pulse(0 1m 1n 10p 10p 90p 1)",
        f"ikickn 0 outn pulse(0 {sign}1m 1n 10p 10p 90p 1)",
        "",
        OPTIONS,
        ".control",
        "set num_threads=1",
        "tran 2p 60n 0 2p",
        "linearize",
        f"let {signal} = {combination}",
        f"let ring = {signal} - {signal}[0]",
        "let magnitude = abs(ring)",
    ]

    # envelope
    for name, (start, stop) in ENVELOPE.items():
        lines.append(f"let {name} = vecmax(magnitude{samples(start, stop)})")
    lines.append("print " + " ".join(ENVELOPE))

    # ring frequency
    lines += [
        "meas tran early_start when ring=0 td=1.2n cross=1",
        "meas tran early_stop when ring=0 td=1.2n cross=11",
        "let early_frequency = 5 / (early_stop - early_start)",
        f"let late_offset = mean(ring{late})",
        "print early_frequency late_offset",
    ]
    # the crossings of a ring that has died out are solver noise, so the late
    # frequency is measured only while an oscillation is left
    lines += [
        "if envelope_50ns gt 1e-3",
        "let late_ring = ring - late_offset",
        "meas tran late_start when late_ring=0 td=50n cross=1",
        "meas tran late_stop when late_ring=0 td=50n cross=21",
        "let late_frequency = 10 / (late_stop - late_start)",
        "print late_frequency",
        "end",
    ]

    # late swing
    lines += [
        "let drain = v(outp)",
        "let gate = v(gatep)",
        f"let drain_peak = vecmax(drain{late})",
        f"let drain_valley = vecmin(drain{late})",
        f"let gate_peak = vecmax(gate{late})",
        f"let gate_valley = vecmin(gate{late})",
        "print drain_peak drain_valley gate_peak gate_valley",
        ".endc",
    ]
    return lines


def impedance():
    return [
        "",
        "* test current into the drains",
        "iacp 0 outp dc 0 ac 1",
        "iacn 0 outn dc 0 ac 1 0",
        "",
        ".control",
        "set num_threads=1",
        "ac lin 1901 0.5g 10g",
        "let resistance = real(v(outp))",
        "let reactance = imag(v(outp))",
        "let least_resistance = vecmin(resistance)",
        "print least_resistance",
        "meas ac resonance_frequency when reactance=0 fall=1",
        "meas ac resonant_resistance find resistance when reactance=0 fall=1",
        "if least_resistance lt 0",
        "meas ac negative_onset when resistance=0 cross=1",
        "end",
        ".endc",
    ]


def drive(current):
    window = samples(30, 40)
    return [
        "",
        "* driver output current, anti-phase, and a common-mode kick",
        f"idrvp 0 drvp sin(0 {current} 2.4g)",
        f"idrvn 0 drvn sin(0 -{current} 2.4g)",
        "ikickp 0 outp pulse(0 1m 1n 10p 10p 90p 1)",
        "ikickn 0 outn pulse(0 1m 1n 10p 10p 90p 1)",
        "",
        OPTIONS,
        ".control",
        "set num_threads=1",
        "tran 2p 40n 0 2p",
        "linearize",

        # power over the last 10 ns
        "let load_power = (v(loadp) - v(loadn))^2 / 50",
        "let supply_current = -i(vpa)",
        f"let output_power = mean(load_power{window})",
        f"let supply_power = {SUPPLY} * mean(supply_current{window})",
        "let output_power_dbm = 10 * log10(output_power / 1e-3)",
        "let drain_efficiency = output_power / supply_power",
        "print output_power_dbm supply_power drain_efficiency",

        # swing over the last 10 ns
        "let gate = v(gatep)",
        "let driver = v(drvp)",
        "let drain = v(outp)",
        f"let gate_peak = vecmax(gate{window})",
        f"let gate_valley = vecmin(gate{window})",
        f"let driver_peak = vecmax(driver{window})",
        f"let driver_valley = vecmin(driver{window})",
        f"let drain_peak = vecmax(drain{window})",
        f"let drain_valley = vecmin(drain{window})",
        "print gate_peak gate_valley driver_peak driver_valley drain_peak drain_valley",
        ".endc",
    ]


def deck(kind, corner, description, single=False, damped=False, differential=False, current=None):
    lines = [f"{description}, {corner} {TEMPERATURE[corner]} C", MARK, ""]
    lines += stage(corner, single, damped)
    if kind == "bias":
        lines += [""] + bias(single)
    elif kind == "kick":
        lines += kick(differential)
    elif kind == "impedance":
        lines += impedance()
    else:
        lines += drive(current)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(__file__).resolve().parent
    for name, settings in DECKS.items():
        (folder / f"{name}.sp").write_text(deck(**settings))


if __name__ == "__main__":
    main()
