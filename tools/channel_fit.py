#!/usr/bin/env python3
"""Fit the channel ladder to its loss target and write its files, or plot the loss of a channel bench run."""
import argparse
import pathlib

import numpy as np
from scipy.optimize import brentq, least_squares

# LINE
IMPEDANCE = 50.0
SECTIONS = 42
SECTION_DELAY = 4e-12                  # 10.4 sections a wavelength at 24 GHz
DC_RESISTANCE = 1.0                    # whole route, package trace included
CONDUCTOR_SHARE = 0.45                 # of the loss at the target frequency

# TARGET
TARGET_HZ = 8e9
TARGET_DB = 9.0

# COUPLING TO EACH NEIGHBOUR
COUPLING_L = 0.06
COUPLING_L_SECOND = 0.01               # a to b, across the victim
COUPLING_C = 0.07                      # of the line's own high-frequency C

# Three section kinds in turn, each with its own skin and dielectric corner, so that one branch of
# each kind per section still follows sqrt(f) and f over the band.
KINDS = 3
BAND = np.logspace(np.log10(0.2e9), np.log10(24e9), 50)

ROOT = pathlib.Path(__file__).resolve().parent.parent


def branch_impedance(values, omega):
    series = 1j * omega * values["inductance"] + values["resistance"]
    shunt = 1j * omega * values["capacitance"]
    for resistance, corner in zip(values["skin_r"], values["skin_hz"]):
        inductance = resistance / (2 * np.pi * corner)
        series = series + 1j * omega * inductance * resistance / (resistance + 1j * omega * inductance) / KINDS
    for conductance, corner in zip(values["diel_g"], values["diel_hz"]):
        resistance = 1 / conductance
        capacitance = 1 / (2 * np.pi * corner * resistance)
        shunt = shunt + 1j * omega * capacitance / (1 + 1j * omega * resistance * capacitance) / KINDS
    return series, shunt


def unpack(x):
    e = np.exp(x)
    return {
        "inductance": e[0] * 1e-12,
        "capacitance": e[1] * 1e-15,
        "resistance": DC_RESISTANCE / SECTIONS,
        "skin_r": e[2:2 + KINDS],
        "skin_hz": e[2 + KINDS:2 + 2 * KINDS] * 1e9,
        "diel_g": e[2 + 2 * KINDS:2 + 3 * KINDS] * 1e-3,
        "diel_hz": e[2 + 3 * KINDS:2 + 4 * KINDS] * 1e9,
    }


def target_attenuation(scale, frequency):
    """Nepers a section: DC, sqrt(f) conductor and f dielectric terms, scale in nepers at the target."""
    shape = CONDUCTOR_SHARE * np.sqrt(frequency / TARGET_HZ) + (1 - CONDUCTOR_SHARE) * frequency / TARGET_HZ
    return DC_RESISTANCE / SECTIONS / (2 * IMPEDANCE) + scale * shape


def fit_section(scale):
    omega = 2 * np.pi * BAND
    omega_target = 2 * np.pi * TARGET_HZ
    wanted = target_attenuation(scale, BAND)

    def residual(x):
        values = unpack(x)
        series, shunt = branch_impedance(values, omega)
        gamma = np.sqrt(series * shunt)
        impedance = np.abs(np.sqrt(series / shunt))
        series_t, shunt_t = branch_impedance(values, np.array([omega_target]))
        phase = np.sqrt(series_t * shunt_t).imag[0]
        return np.concatenate([
            gamma.real / wanted - 1,
            0.5 * (impedance / IMPEDANCE - 1),
            [5 * (phase / (omega_target * SECTION_DELAY) - 1)],
        ])

    start = np.log(np.r_[200, 80, [0.3, 0.6, 3], [0.15, 1.6, 13], [0.05, 0.5, 5], [0.5, 2, 19]])
    result = least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise SystemExit(f"section fit failed: {result.message}")
    return unpack(result.x), np.abs(result.fun[:len(BAND)]).max()


def kind_values(values, kind):
    """Element values of the branches of one section kind."""
    skin_r = values["skin_r"][kind]
    skin_l = skin_r / (2 * np.pi * values["skin_hz"][kind])
    diel_r = 1 / values["diel_g"][kind]
    diel_c = 1 / (2 * np.pi * values["diel_hz"][kind] * diel_r)
    return {"rskin": skin_r, "lskin": skin_l, "rdiel": diel_r, "cdiel": diel_c}


def coupled_section(values, kind, omega, lines):
    """ABCD matrix of one section of `lines` coupled lines (victim in the middle)."""
    element = kind_values(values, kind)
    skin = 1j * omega * element["lskin"] * element["rskin"] / (element["rskin"] + 1j * omega * element["lskin"])
    diel = 1j * omega * element["cdiel"] / (1 + 1j * omega * element["rdiel"] * element["cdiel"])
    z = np.eye(lines, dtype=complex) * (1j * omega * values["inductance"] + values["resistance"] + skin)
    y = np.eye(lines, dtype=complex) * (1j * omega * values["capacitance"] + diel)
    for i in range(lines - 1):
        z[i, i + 1] = z[i + 1, i] = 1j * omega * COUPLING_L * values["inductance"]
        y[i, i + 1] = y[i + 1, i] = -1j * omega * COUPLING_C * values["capacitance"]
    if lines == 3:
        z[0, 2] = z[2, 0] = 1j * omega * COUPLING_L_SECOND * values["inductance"]
    unit, zero = np.eye(lines), np.zeros((lines, lines))
    return np.block([[unit, z], [zero, unit]]) @ np.block([[unit, zero], [y, unit]])


def terminated(values, frequency, lines=3):
    """Far and near voltages, doubled, for a unit source behind 50 ohm on each line in turn, all ends 50 ohm."""
    omega = 2 * np.pi * frequency
    total = np.eye(2 * lines, dtype=complex)
    for index in range(SECTIONS):
        total = total @ coupled_section(values, index % KINDS, omega, lines)
    a, b = total[:lines, :lines], total[:lines, lines:]
    c, d = total[lines:, :lines], total[lines:, lines:]
    system = a + b / IMPEDANCE + IMPEDANCE * (c + d / IMPEDANCE)
    far = np.linalg.solve(system, np.eye(lines))
    near = (a + b / IMPEDANCE) @ far
    return 2 * far, 2 * near


def insertion_loss_db(values, frequency):
    far, _ = terminated(values, frequency)
    return -20 * np.log10(abs(far[1, 1]))


def fit():
    def miss(scale):
        values, _ = fit_section(scale)
        return insertion_loss_db(values, TARGET_HZ) - TARGET_DB

    guess = TARGET_DB / 8.686 / SECTIONS
    scale = brentq(miss, 0.5 * guess, 1.5 * guess, xtol=1e-9)
    return fit_section(scale)


def number(value):
    for unit, factor in (("p", 1e-12), ("f", 1e-15), ("n", 1e-9)):
        if 1 <= value / factor < 1000:
            return f"{value / factor:.5g}{unit}"
    return f"{value:.5g}"


def section_lines(values, names):
    """Element lines of one section, coupled when names holds three lines."""
    lines = []
    ground = {name: values["capacitance"] for name in names}
    if len(names) == 3:
        mutual = COUPLING_C * values["capacitance"]
        ground = {name: values["capacitance"] - mutual * (2 if name == names[1] else 1) for name in names}

    for name in names:
        lines += [
            f"l{name} {name}_in {name}_outer {number(values['inductance'])}",
            f"r{name} {name}_outer {name}_skin {number(values['resistance'])}",
            f"rskin{name} {name}_skin {name}_out {{rskin}}",
            f"lskin{name} {name}_skin {name}_out {{lskin}}",
            f"c{name} {name}_out ref {number(ground[name])}",
            f"rdiel{name} {name}_out {name}_loss {{rdiel}}",
            f"cdiel{name} {name}_loss ref {{cdiel}}",
            "",
        ]

    if len(names) == 3:
        lines.append("* NEIGHBOURS")
        for left, right in zip(names, names[1:]):
            lines += [
                f"k{left}{right} l{left} l{right} {COUPLING_L}",
                f"c{left}{right} {left}_out {right}_out {number(COUPLING_C * values['capacitance'])}",
            ]
        lines.append(f"k{names[0]}{names[2]} l{names[0]} l{names[2]} {COUPLING_L_SECOND}")
    return lines


def ladder(values, name, near, far, names):
    """The channel subcircuit: SECTIONS sections through KINDS kinds in turn."""
    section = f"{name}_section"
    params = ["rskin", "lskin", "rdiel", "cdiel"]
    ports = lambda suffix: " ".join(f"{line}_{suffix}" for line in names)
    out = [f"* Element values from tools/channel_fit.py", f".subckt {name} {' '.join(near + far)} ref"]
    for index in range(SECTIONS):
        start = near if index == 0 else [f"{line}{index}" for line in names]
        end = far if index == SECTIONS - 1 else [f"{line}{index + 1}" for line in names]
        element = kind_values(values, index % KINDS)
        settings = " ".join(f"{key}={number(element[key])}" for key in params)
        out.append(f"x{index + 1} {' '.join(start + end)} ref {section} {settings}")
    out += [".ends", "", "* ONE SECTION", f".subckt {section} {ports('in')} {ports('out')} ref {' '.join(f'{key}=0' for key in params)}"]
    out += section_lines(values, names)
    while out[-1] == "":
        out.pop()
    out.append(".ends")
    return "\n".join(out) + "\n"


def plot(run, output):
    """S21 of the channel bench's AC run, with the target point marked."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = run / "channel_ac.txt"
    if not data.is_file():
        raise SystemExit(f"{data}: missing, run the channel bench first")
    with open(data) as source:
        names = source.readline().split()
    table = np.loadtxt(data, skiprows=1)
    if table.ndim != 2 or table.shape[0] < 100 or "loss_db" not in names:
        raise SystemExit(f"{data}: no channel AC data")
    column = {name: table[:, index] for index, name in enumerate(names)}
    ghz = column["frequency"] / 1e9
    band = ghz <= 24

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(ghz[band], -column["loss_db"][band], label="channel")
    axes.plot(ghz[band], -column["loss_pads_db"][band], "--", label="with pads")
    axes.plot(ghz[band], column["fext_db"][band], lw=0.8, label="FEXT")
    axes.plot(ghz[band], column["next_db"][band], lw=0.8, label="NEXT")
    loss = np.interp(TARGET_HZ / 1e9, ghz, column["loss_db"])
    axes.plot([TARGET_HZ / 1e9], [-loss], "ko")
    axes.annotate(f"{loss:.2f} dB at 8 GHz", (TARGET_HZ / 1e9, -loss), (9.5, -loss + 4), fontsize=8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S21 (dB)")
    axes.set_ylim(-60, 2)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(f"DQ channel, run {run.relative_to(ROOT) if run.is_relative_to(ROOT) else run}", fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="print the fit without writing the channel files")
    parser.add_argument("--plot", type=pathlib.Path, metavar="RUN", help="run folder of the channel bench to plot")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc/channel_loss.png")
    options = parser.parse_args()
    if options.plot:
        plot(options.plot.resolve(), options.output)
        return

    values, error = fit()
    far, near = terminated(values, TARGET_HZ)
    omega = 2 * np.pi * TARGET_HZ
    series, shunt = branch_impedance(values, np.array([omega]))
    print(f"insertion loss at 8 GHz  {-20 * np.log10(abs(far[1, 1])):.3f} dB")
    print(f"far-end crosstalk        {20 * np.log10(abs(far[1, 0])):.2f} dB")
    print(f"near-end crosstalk       {20 * np.log10(abs(near[1, 0])):.2f} dB")
    print(f"impedance at 8 GHz       {abs(np.sqrt(series / shunt))[0]:.2f} ohm")
    print(f"delay at 8 GHz           {SECTIONS * np.sqrt(series * shunt).imag[0] / omega * 1e12:.1f} ps")
    print(f"worst attenuation error  {100 * error:.2f} % over 0.2 to 24 GHz")
    if options.check:
        return

    (ROOT / "channel/dq_channel.sp").write_text(
        ladder(values, "dq_channel", ["a_near", "dq_near", "b_near"], ["a_far", "dq_far", "b_far"], ["a", "dq", "b"]))
    (ROOT / "channel/strobe_channel.sp").write_text(
        ladder(values, "strobe_channel", ["near"], ["far"], ["line"]))


if __name__ == "__main__":
    main()
