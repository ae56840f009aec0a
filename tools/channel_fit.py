#!/usr/bin/env python3
"""Fit the channel ladder to its loss target and write its files, or plot the loss of a channel bench run."""
import argparse
import pathlib

import numpy as np
from scipy.optimize import brentq, least_squares
from scipy.special import ellipk

# LINE
IMPEDANCE = 50.0
SECTIONS = 42
SECTION_DELAY = 4e-12                  # 10.4 sections a wavelength at 24 GHz
DC_RESISTANCE = 1.0                    # whole route, package trace included
CONDUCTOR_SHARE = 0.45                 # of the loss at the target frequency

# TARGET
TARGET_HZ = 8e9
TARGET_DB = 9.0

# ROUTE CROSS-SECTION
# Edge-coupled stripline with zero-thickness strips between two planes. The ladder's own L and C
# come from the fit; the cross-section sets only the coupling of the neighbours.
PERMITTIVITY = 3.6
PLANE_SPACING = 300e-6
TRACE_WIDTH = 165e-6
TRACE_GAP = 150e-6                     # edge to edge, to each neighbour

# BALL AND VIA
# The byte's balls stand in one row at the ball pitch, a VSS ball between every two DQ balls and at
# both ends (G S G S G S G), so each DQ ball returns through the VSS balls either side of it. Ball
# and via are taken as one round conductor in a uniform dielectric, with pad capacitance to ground
# bringing each to IMPEDANCE.
BALL_PITCH = 0.8e-3
BALL_RADIUS = 0.15e-3
BALL_HEIGHT = 0.45e-3                  # ball and via down to the first inner layer
BALL_CELLS = 2                         # pi cells, so the cell cut-off is near 100 GHz

# PADS (channel/pads.sp at cscale 1)
PAD_NEAR = 200e-15
PAD_FAR = 250e-15

MU0 = 4e-7 * np.pi
EPSILON0 = 8.8541878128e-12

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


# COUPLING FROM GEOMETRY
# Stripline: S. B. Cohn, "Shielded coupled-strip transmission line" (IRE Transactions on Microwave
# Theory and Techniques, 1955), even and odd impedances of zero-thickness strips. Balls: C. R. Paul,
# "Analysis of Multiconductor Transmission Lines", the wide-separation inductances of wires.

def stripline_impedance(modulus):
    """Cohn's zero-thickness stripline impedance for the modulus of its conformal map (scipy takes k squared)."""
    return 30 * np.pi / np.sqrt(PERMITTIVITY) * ellipk(1 - modulus ** 2) / ellipk(modulus ** 2)


def stripline_single(width=TRACE_WIDTH):
    return stripline_impedance(np.tanh(np.pi * width / (2 * PLANE_SPACING)))


def stripline_coupling(gap, width=TRACE_WIDTH):
    """(Z0e - Z0o)/(Z0e + Z0o) of two strips, the same for L and C in a uniform dielectric."""
    inner = np.tanh(np.pi * width / (2 * PLANE_SPACING))
    outer = np.tanh(np.pi * (width + gap) / (2 * PLANE_SPACING))
    even = stripline_impedance(inner * outer)
    odd = stripline_impedance(inner / outer)
    return (even - odd) / (even + odd)


def line_coupling():
    """Neighbour and second-neighbour coefficients, the second taken without the victim strip between them."""
    return stripline_coupling(TRACE_GAP), stripline_coupling(2 * TRACE_GAP + TRACE_WIDTH)


def ball_row(lines):
    """Positions along the row of the signal balls and of the VSS balls between and beside them."""
    signal = BALL_PITCH * (2 * np.arange(lines) + 1)
    ground = BALL_PITCH * 2 * np.arange(lines + 1)
    return signal, ground


def ball_matrices(lines=3):
    """Loop L and Maxwell C of `lines` DQ balls in the row with their VSS balls, pads included.

    Partial inductances of round wires, with the VSS balls tied together and carrying the whole
    return; C follows from L in a uniform dielectric, and the pad adds to each ball's own C to
    ground until sqrt(L/C) is IMPEDANCE.
    """
    signal, ground = ball_row(lines)
    places = np.concatenate([signal, ground])
    distance = np.abs(places[:, None] - places[None, :])
    np.fill_diagonal(distance, BALL_RADIUS)
    partial = MU0 * BALL_HEIGHT / (2 * np.pi) * np.log(1 / distance)
    grounds = len(ground)
    ss, sg = partial[:lines, :lines], partial[:lines, lines:]
    gs, gg = partial[lines:, :lines], partial[lines:, lines:]

    # Ground currents and the common ground voltage for unit signal currents
    system = np.block([[gg, -np.ones((grounds, 1))], [np.ones((1, grounds)), np.zeros((1, 1))]])
    right = np.vstack([-gs, -np.ones((1, lines))])
    solved = np.linalg.solve(system, right)
    currents, voltage = solved[:grounds], solved[grounds:]
    inductance = ss + sg @ currents - np.ones((lines, 1)) @ voltage
    inductance = (inductance + inductance.T) / 2

    capacitance = MU0 * EPSILON0 * PERMITTIVITY * BALL_HEIGHT ** 2 * np.linalg.inv(inductance)
    pad = np.diag(inductance) / IMPEDANCE ** 2 - np.diag(capacitance)
    if np.any(pad <= 0):
        raise SystemExit("ball and via: the conductors alone carry more C than IMPEDANCE allows")
    return inductance, capacitance + np.diag(pad)


def ball_coupling():
    """Inductive and capacitive coefficients of the balls to the neighbour and across the victim."""
    inductance, capacitance = ball_matrices()
    self_l, self_c = inductance[0, 0], capacitance[0, 0]
    return {"l": inductance[0, 1] / self_l, "l_second": inductance[0, 2] / self_l,
            "c": -capacitance[0, 1] / self_c, "c_second": -capacitance[0, 2] / self_c}


# CHAIN MATRICES

def series(z):
    lines = len(z)
    return np.block([[np.eye(lines), z], [np.zeros((lines, lines)), np.eye(lines)]])


def shunt(y):
    lines = len(y)
    return np.block([[np.eye(lines), np.zeros((lines, lines))], [y, np.eye(lines)]])


def neighbours(lines, first, second):
    """Unit matrix of the coupling pattern: first to each neighbour, second across the middle line."""
    pattern = np.zeros((lines, lines))
    for i in range(lines - 1):
        pattern[i, i + 1] = pattern[i + 1, i] = first
    if lines == 3:
        pattern[0, 2] = pattern[2, 0] = second
    return pattern


def line_section(values, kind, omega, lines, coupling=1.0):
    """Series and shunt matrices of one ladder section of `lines` coupled lines (victim in the middle)."""
    element = kind_values(values, kind)
    skin = 1j * omega * element["lskin"] * element["rskin"] / (element["rskin"] + 1j * omega * element["lskin"])
    diel = 1j * omega * element["cdiel"] / (1 + 1j * omega * element["rdiel"] * element["cdiel"])
    pattern = coupling * neighbours(lines, *line_coupling())
    z = np.eye(lines) * (1j * omega * values["inductance"] + values["resistance"] + skin)
    z = z + 1j * omega * values["inductance"] * pattern
    y = np.eye(lines) * (1j * omega * values["capacitance"] + diel) - 1j * omega * values["capacitance"] * pattern
    return z, y


def ball_section(omega, lines, coupling=1.0):
    """BALL_CELLS pi cells of the balls and vias, the coupling scaled and each line's own L and C kept."""
    inductance, capacitance = ball_matrices(lines)
    mask = np.eye(lines) + coupling * (1 - np.eye(lines))
    half = shunt(0.5j * omega * capacitance * mask / BALL_CELLS)
    cell = half @ series(1j * omega * inductance * mask / BALL_CELLS) @ half
    return np.linalg.matrix_power(cell, BALL_CELLS)


def chain(values, frequency, lines=3, pads=False, coupling=1.0):
    """Pads, ball, half shunt, SECTIONS sections with the last shunt halved, ball, pads."""
    omega = 2 * np.pi * frequency
    total = shunt(1j * omega * PAD_NEAR * np.eye(lines)) if pads else np.eye(2 * lines, dtype=complex)
    total = total @ ball_section(omega, lines, coupling)
    total = total @ shunt(0.5 * line_section(values, 0, omega, lines, coupling)[1])
    for index in range(SECTIONS):
        z, y = line_section(values, index % KINDS, omega, lines, coupling)
        total = total @ series(z) @ shunt(y * (0.5 if index == SECTIONS - 1 else 1.0))
    total = total @ ball_section(omega, lines, coupling)
    if pads:
        total = total @ shunt(1j * omega * PAD_FAR * np.eye(lines))
    return total


def terminated(values, frequency, lines=3, pads=False, coupling=1.0):
    """Far and near voltages, doubled, for a unit source behind 50 ohm on each line in turn, all ends 50 ohm."""
    total = chain(values, frequency, lines, pads, coupling)
    a, b = total[:lines, :lines], total[:lines, lines:]
    c, d = total[lines:, :lines], total[lines:, lines:]
    system = a + b / IMPEDANCE + IMPEDANCE * (c + d / IMPEDANCE)
    far = np.linalg.solve(system, np.eye(lines))
    near = (a + b / IMPEDANCE) @ far
    return 2 * far, 2 * near


def input_impedance(values, frequency, pads=False):
    """Impedance into the victim's near end, every other end into 50 ohm."""
    lines = 3
    total = chain(values, frequency, lines, pads)
    voltage = total[:lines, :lines] + total[:lines, lines:] / IMPEDANCE
    current = total[lines:, :lines] + total[lines:, lines:] / IMPEDANCE
    system = voltage + IMPEDANCE * current
    system[1] = current[1]
    far = np.linalg.solve(system, np.eye(lines)[1])
    return (voltage @ far)[1]


def insertion_loss_db(values, frequency, pads=False):
    far, _ = terminated(values, frequency, pads=pads)
    return -20 * np.log10(abs(far[1, 1]))


def fit():
    def miss(scale):
        values, _ = fit_section(scale)
        return insertion_loss_db(values, TARGET_HZ) - TARGET_DB

    guess = TARGET_DB / 8.686 / SECTIONS
    scale = brentq(miss, 0.5 * guess, 1.5 * guess, xtol=1e-9)
    return fit_section(scale)


# SPICE FILES

def number(value):
    for unit, factor in (("p", 1e-12), ("f", 1e-15), ("n", 1e-9)):
        if 1 <= value / factor < 1000:
            return f"{value / factor:.5g}{unit}"
    return f"{value:.5g}"


def shunt_lines(capacitance, names, node, coupled):
    """Shunt C to ground and between lines, with a dielectric branch on each line, scaled by shunt."""
    first, second = line_coupling()
    lines = []
    for index, name in enumerate(names):
        mutual = (2 * first if index == 1 else first + second) if coupled else 0.0
        ground = f"{number(capacitance)}-coupling*{number(mutual * capacitance)}" if coupled else number(capacitance)
        lines += [
            f"c{name} {node(name)} ref {{shunt*({ground})}}",
            f"rdiel{name} {node(name)} {name}_loss {{rdiel/shunt}}",
            f"cdiel{name} {name}_loss ref {{cdiel*shunt}}",
        ]
    if coupled:
        pairs = [(names[0], names[1], first), (names[1], names[2], first), (names[0], names[2], second)]
        lines += [f"c{left}{right} {node(left)} {node(right)} {{shunt*coupling*{number(value * capacitance)}}}"
                  for left, right, value in pairs]
    return lines


def section_lines(values, names):
    """Series branch of each line, its shunt, and the mutual inductance between the lines."""
    coupled = len(names) == 3
    lines = []
    for name in names:
        lines += [
            f"l{name} {name}_in {name}_outer {number(values['inductance'])}",
            f"r{name} {name}_outer {name}_skin {number(values['resistance'])}",
            f"rskin{name} {name}_skin {name}_out {{rskin}}",
            f"lskin{name} {name}_skin {name}_out {{lskin}}",
        ]
    lines += [""] + shunt_lines(values["capacitance"], names, lambda name: f"{name}_out", coupled)
    if coupled:
        first, second = line_coupling()
        lines += ["", "* NEIGHBOURS"]
        pairs = [(names[0], names[1], first), (names[1], names[2], first), (names[0], names[2], second)]
        lines += [f"k{left}{right} l{left} l{right} {{coupling*{value:.4g}}}" for left, right, value in pairs]
    return lines


def ball_lines(names):
    """BALL_CELLS pi cells of the balls, with mutual L and C to the neighbours."""
    inductance, capacitance = ball_matrices(len(names))
    inductance, capacitance = inductance / BALL_CELLS, capacitance / BALL_CELLS
    coupled = len(names) == 3
    node = lambda name, cell: {0: f"{name}_in", BALL_CELLS: f"{name}_out"}.get(cell, f"{name}_{cell}")
    share = lambda cell: 0.5 if cell in (0, BALL_CELLS) else 1.0
    lines = [f"l{name}{cell} {node(name, cell)} {node(name, cell + 1)} {number(inductance[i, i])}"
             for cell in range(BALL_CELLS) for i, name in enumerate(names)]
    for cell in range(BALL_CELLS + 1):
        for i, name in enumerate(names):
            ground = number(share(cell) * capacitance[i, i])
            if coupled:
                mutual = number(-share(cell) * (capacitance[i].sum() - capacitance[i, i]))
                ground = f"{{{ground}-coupling*{mutual}}}"
            lines.append(f"c{name}{cell} {node(name, cell)} ref {ground}")
    if coupled:
        lines += ["", "* NEIGHBOURS"]
        for i, j in [(0, 1), (1, 2), (0, 2)]:
            left, right = names[i], names[j]
            k = inductance[i, j] / np.sqrt(inductance[i, i] * inductance[j, j])
            lines += [f"k{left}{right}{cell} l{left}{cell} l{right}{cell} {{coupling*{k:.4g}}}"
                      for cell in range(BALL_CELLS)]
            lines += [f"c{left}{right}{cell} {node(left, cell)} {node(right, cell)} "
                      f"{{coupling*{number(-share(cell) * capacitance[i, j])}}}" for cell in range(BALL_CELLS + 1)]
    return lines


def ladder(values, name, near, far, names):
    """The channel subcircuit: ball, half shunt, SECTIONS sections through KINDS kinds, ball."""
    coupled = len(names) == 3
    params = ["rskin", "lskin", "rdiel", "cdiel"]
    passed = " coupling={coupling}" if coupled else ""
    ports = lambda suffix: " ".join(f"{line}_{suffix}" for line in names)
    junction = lambda index: [f"{line}{index}" for line in names]
    settings = lambda kind, keys: " ".join(f"{key}={number(kind_values(values, kind)[key])}" for key in keys)

    out = ["* Generated by tools/channel_fit.py; do not edit.",
           f".subckt {name} {' '.join(near + far)} ref" + (" coupling=1" if coupled else "")]
    out.append(f"xnear {' '.join(near + junction(0))} ref {name}_ball{passed}")
    out.append(f"x0 {' '.join(junction(0))} ref {name}_end {settings(0, ['rdiel', 'cdiel'])} shunt=0.5{passed}")
    for index in range(SECTIONS):
        last = " shunt=0.5" if index == SECTIONS - 1 else ""
        out.append(f"x{index + 1} {' '.join(junction(index) + junction(index + 1))} ref {name}_section "
                   f"{settings(index % KINDS, params)}{last}{passed}")
    out.append(f"xfar {' '.join(junction(SECTIONS) + far)} ref {name}_ball{passed}")
    out.append(".ends")

    scaled = " coupling=1" if coupled else ""
    out += ["", "* ONE SECTION",
            f".subckt {name}_section {ports('in')} {ports('out')} ref {' '.join(f'{key}=0' for key in params)} "
            f"shunt=1{scaled}"]
    out += section_lines(values, names) + [".ends"]

    out += ["", "* HALF SHUNT AT THE NEAR END",
            f".subckt {name}_end {' '.join(names)} ref rdiel=0 cdiel=0 shunt=0.5{scaled}"]
    out += shunt_lines(values["capacitance"], names, lambda line: line, coupled) + [".ends"]

    out += ["", "* BALL AND VIA", f".subckt {name}_ball {ports('in')} {ports('out')} ref{scaled}"]
    out += ball_lines(names) + [".ends"]
    return "\n".join(out) + "\n"


# LOSS PLOT

PLOT_COLUMNS = ["loss_db", "loss_pads_db", "fext_db", "next_db", "fext_pads_db", "next_pads_db", "zin_re", "zin_im"]


def plot(run, output):
    """S21, S11 and crosstalk of the channel bench's AC run in dB, the input impedance beside them."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    data = run / "channel_ac.txt"
    if not data.is_file():
        raise SystemExit(f"{data}: missing, run the channel bench first")
    with open(data) as source:
        names = source.readline().split()
    try:
        table = np.loadtxt(data, skiprows=1, ndmin=2)
    except ValueError as error:
        raise SystemExit(f"{data}: unreadable ({error})")
    missing = [name for name in ["frequency"] + PLOT_COLUMNS if name not in names]
    if table.shape[0] < 100 or table.shape[1] != len(names) or missing or not np.all(np.isfinite(table)):
        raise SystemExit(f"{data}: no channel AC data" + (f" (missing {', '.join(missing)})" if missing else ""))
    column = {name: table[:, index] for index, name in enumerate(names)}
    ghz = column["frequency"] / 1e9
    band = ghz <= 24
    zin = column["zin_re"] + 1j * column["zin_im"]
    s11 = 20 * np.log10(np.abs((zin - IMPEDANCE) / (zin + IMPEDANCE)))

    figure, (axes, impedance) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100, gridspec_kw={"width_ratios": [3, 2]})
    axes.plot(ghz[band], -column["loss_db"][band], label="S21")
    axes.plot(ghz[band], -column["loss_pads_db"][band], "--", label="S21 with pads")
    axes.plot(ghz[band], s11[band], color="0.4", lw=0.8, label="S11")
    axes.plot(ghz[band], column["fext_db"][band], "C2:", lw=0.8, label="FEXT")
    axes.plot(ghz[band], column["fext_pads_db"][band], "C2", lw=0.8, label="FEXT with pads")
    axes.plot(ghz[band], column["next_db"][band], "C3:", lw=0.8, label="NEXT")
    axes.plot(ghz[band], column["next_pads_db"][band], "C3", lw=0.8, label="NEXT with pads")
    loss = np.interp(TARGET_HZ / 1e9, ghz, column["loss_db"])
    fext = np.interp(TARGET_HZ / 1e9, ghz, column["fext_pads_db"])
    axes.plot([TARGET_HZ / 1e9] * 2, [-loss, fext], "ko", ms=4)
    axes.annotate(f"S21 {-loss:.2f} dB at 8 GHz", (TARGET_HZ / 1e9, -loss), (9.5, -loss + 3), fontsize=7)
    axes.annotate(f"FEXT with pads {fext:.1f} dB", (TARGET_HZ / 1e9, fext), (9.5, fext - 9), fontsize=7)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("magnitude (dB)")
    axes.set_ylim(-70, 2)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=6, loc="lower left", ncol=2)

    impedance.plot(ghz[band], zin.real[band], label="Re Zin")
    impedance.plot(ghz[band], zin.imag[band], label="Im Zin")
    impedance.axhline(IMPEDANCE, color="0.6", lw=0.6)
    impedance.set_xlabel("frequency (GHz)")
    impedance.set_ylabel("input impedance (ohm)")
    impedance.grid(alpha=0.3)
    impedance.legend(fontsize=6)
    folder = run.relative_to(ROOT) if run.is_relative_to(ROOT) else run
    figure.suptitle(f"DQ channel, ngspice AC of bench/blocks/channel.sp, run {folder}", fontsize=7)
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
    far_pads, near_pads = terminated(values, TARGET_HZ, pads=True)
    far_double, near_double = terminated(values, TARGET_HZ, pads=True, coupling=2.0)
    omega = 2 * np.pi * TARGET_HZ
    series_z, shunt_y = branch_impedance(values, np.array([omega]))
    first, second = line_coupling()
    ball = ball_coupling()
    inductance, capacitance = ball_matrices()
    db = lambda value: 20 * np.log10(abs(value))
    print(f"insertion loss at 8 GHz          {-db(far[1, 1]):.3f} dB, {-db(far_pads[1, 1]):.3f} dB with pads")
    print(f"far-end crosstalk at 8 GHz       {db(far[1, 0]):.2f} dB, {db(far_pads[1, 0]):.2f} dB with pads, "
          f"{db(far_double[1, 0]):.2f} dB with pads and coupling doubled")
    print(f"near-end crosstalk at 8 GHz      {db(near[1, 0]):.2f} dB, {db(near_pads[1, 0]):.2f} dB with pads, "
          f"{db(near_double[1, 0]):.2f} dB with pads and coupling doubled")
    for frequency in [8e9, 16e9]:
        zin = input_impedance(values, frequency)
        print(f"input impedance at {frequency / 1e9:2.0f} GHz       {zin.real:.1f}{zin.imag:+.1f}j ohm")
    print(f"section impedance at 8 GHz       {abs(np.sqrt(series_z / shunt_y))[0]:.2f} ohm")
    print(f"delay at 8 GHz                   {SECTIONS * np.sqrt(series_z * shunt_y).imag[0] / omega * 1e12:.1f} ps")
    print(f"worst attenuation error          {100 * error:.2f} % over 0.2 to 24 GHz")
    print(f"stripline                        {stripline_single():.1f} ohm, coupling {first:.4f} and {second:.4f}")
    print(f"ball and via                     {inductance[1, 1] * 1e12:.0f} pH, {capacitance[1, 1] * 1e15:.0f} fF, "
          f"coupling L {ball['l']:.4f} and {ball['l_second']:.4f}, C {ball['c']:.4f} and {ball['c_second']:.4f}")
    if options.check:
        return

    (ROOT / "channel/dq_channel.sp").write_text(
        ladder(values, "dq_channel", ["a_near", "dq_near", "b_near"], ["a_far", "dq_far", "b_far"], ["a", "dq", "b"]))
    (ROOT / "channel/strobe_channel.sp").write_text(
        ladder(values, "strobe_channel", ["near"], ["far"], ["line"]))


if __name__ == "__main__":
    main()
