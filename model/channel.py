"""Board trace of the lane: a lossy 50 ohm RLGC line and the ladder that stands for it in SPICE."""

import argparse
import sys

import numpy as np
import skrf
from scipy.optimize import nnls

# Trace
LENGTH = 0.25
IMPEDANCE = 50.0
DELAY = 1.7e-9
REFERENCE_FREQUENCY = 800e6

# Per-unit-length line constants (SI units per metre)
L = IMPEDANCE * DELAY / LENGTH
C = DELAY / (IMPEDANCE * LENGTH)
R0 = 10.0
LOSS_TANGENT = 0.02

# SKIN sets 4.0 dB at 800 MHz on the ladder, about 3.25 dB of it in the copper and 0.75 dB in the
# dielectric. It was solved for once on the ladder, and the tests hold it there.
SKIN = 4.94e-3

# Ladder
# Sixty sections of 28 ps stay under a fifth of a 150 ps edge and put the cutoff at 11 GHz. Forty
# would save a third of the elements but ring by 9 % of the pulse peak against the distributed line.
SECTIONS = 60

# The corners are spread so that each set of branches follows its law within 5 % across FIT_BAND
SKIN_CORNERS = np.array([35e6, 370e6, 3.0e9])
DIELECTRIC_CORNERS = np.array([60e6, 500e6, 4.3e9])
FIT_BAND = (50e6, 5e9)

GENERATOR = "python3 -m model.channel --write spice/levels/channel.spice"


def frequencies(f):
    f = np.atleast_1d(np.asarray(f, dtype=float))
    if f.size == 0 or not np.all(np.isfinite(f)) or np.any(f <= 0):
        raise ValueError("frequencies must be finite and above zero")
    return f


# Loss laws

def resistance(f):
    """Series resistance per metre, R(f) = R0 + SKIN * sqrt(f)."""
    return R0 + SKIN * np.sqrt(frequencies(f))


def conductance(f):
    """Shunt conductance per metre, G(f) = 2 pi f C tan(delta)."""
    return 2 * np.pi * frequencies(f) * C * LOSS_TANGENT


def law_loss_db(f):
    """Low-loss insertion loss of the whole trace, 8.686 * LENGTH * (R / 2 Z0 + G Z0 / 2)."""
    alpha = resistance(f) / (2 * IMPEDANCE) + conductance(f) * IMPEDANCE / 2
    return 20 / np.log(10) * alpha * LENGTH


# Branch fits

def _first_order(f, corners):
    x = frequencies(f)[:, None] / corners[None, :]
    return 1j * x / (1 + 1j * x)


def _fit_weights(law, corners):
    # Relative error is minimised so that the low end of the band counts as much as the top
    grid = np.geomspace(*FIT_BAND, 300)
    target = law(grid)
    shape = _first_order(grid, corners).real / target[:, None]
    weights, _ = nnls(shape, np.ones_like(grid))
    return weights


def skin_rungs():
    """Parallel R-L rungs per metre whose resistance together rises as SKIN * sqrt(f)."""
    resistances = _fit_weights(lambda f: SKIN * np.sqrt(f), SKIN_CORNERS)
    inductances = resistances / (2 * np.pi * SKIN_CORNERS)
    return resistances, inductances


def dielectric_branches():
    """Series R-C branches per metre whose conductance together rises as 2 pi f C tan(delta)."""
    conductances = _fit_weights(lambda f: 2 * np.pi * f * C * LOSS_TANGENT, DIELECTRIC_CORNERS)
    capacitances = conductances / (2 * np.pi * DIELECTRIC_CORNERS)
    return 1 / conductances, capacitances


def _rung_impedance(f):
    resistances, _ = skin_rungs()
    return _first_order(f, SKIN_CORNERS) @ resistances


def _branch_admittance(f):
    resistances, _ = dielectric_branches()
    return _first_order(f, DIELECTRIC_CORNERS) @ (1 / resistances)


def outer_inductance():
    """Inductance in series with the rungs, chosen so that L_eff(800 MHz) = L."""
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    return L - _rung_impedance(REFERENCE_FREQUENCY)[0].imag / omega


def outer_capacitance():
    """Capacitance beside the branches, chosen so that C_eff(800 MHz) = C."""
    omega = 2 * np.pi * REFERENCE_FREQUENCY
    return C - _branch_admittance(REFERENCE_FREQUENCY)[0].imag / omega


def series_impedance(f):
    """Z(w) = R0 + jw L_outer + sum of the skin rungs, per metre."""
    f = frequencies(f)
    return R0 + 2j * np.pi * f * outer_inductance() + _rung_impedance(f)


def shunt_admittance(f):
    """Y(w) = jw C_outer + sum of the dielectric branches, per metre."""
    f = frequencies(f)
    return 2j * np.pi * f * outer_capacitance() + _branch_admittance(f)


# Distributed line

def propagation(f):
    """gamma = sqrt(Z Y) per metre."""
    return np.sqrt(series_impedance(f) * shunt_admittance(f))


def characteristic_impedance(f):
    """Zc = sqrt(Z / Y)."""
    return np.sqrt(series_impedance(f) / shunt_admittance(f))


def distributed_abcd(f):
    theta = propagation(f) * LENGTH
    zc = characteristic_impedance(f)
    return np.stack([np.stack([np.cosh(theta), zc * np.sinh(theta)], -1),
                     np.stack([np.sinh(theta) / zc, np.cosh(theta)], -1)], -2)


# Discrete ladder

def _check_sections(sections):
    if isinstance(sections, bool) or not isinstance(sections, (int, np.integer)) or sections < 1:
        raise ValueError(f"section count must be a positive integer, not {sections!r}")


def section_abcd(f, sections=SECTIONS):
    """One pi section: half the shunt branch, the series branch, half the shunt branch."""
    _check_sections(sections)
    z = series_impedance(f) * LENGTH / sections
    y = shunt_admittance(f) * LENGTH / sections
    a = 1 + z * y / 2
    return np.stack([np.stack([a, z], -1),
                     np.stack([y * (1 + z * y / 4), a], -1)], -2)


def ladder_abcd(f, sections=SECTIONS):
    return np.linalg.matrix_power(section_abcd(f, sections), sections)


def network(abcd, f, name):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies(f), unit="Hz"),
                        s=skrf.network.a2s(abcd, IMPEDANCE), z0=IMPEDANCE, name=name)


def ladder_network(f, sections=SECTIONS):
    return network(ladder_abcd(f, sections), f, f"ladder of {sections} sections")


def distributed_network(f):
    return network(distributed_abcd(f), f, "distributed line")


def abcd_s21(abcd):
    """S21 = 2 / (A + B / Z0 + C Z0 + D) between IMPEDANCE ports."""
    a, b, c, d = abcd[:, 0, 0], abcd[:, 0, 1], abcd[:, 1, 0], abcd[:, 1, 1]
    return 2 / (a + b / IMPEDANCE + c * IMPEDANCE + d)


def ladder_s21(f, sections=SECTIONS):
    return abcd_s21(ladder_abcd(f, sections))


def distributed_s21(f):
    """S21 = 2q / (1 + q^2 + k (1 - q^2) / 2), with q = exp(-gamma LENGTH) and k = Zc / Z0 + Z0 / Zc.

    This is the ABCD form multiplied through by q, so it stays finite where cosh overflows.
    """
    q = np.exp(-propagation(f) * LENGTH)
    zc = characteristic_impedance(f)
    k = zc / IMPEDANCE + IMPEDANCE / zc
    return 2 * q / (1 + q ** 2 + k * (1 - q ** 2) / 2)


def ladder_impedance(f, sections=SECTIONS):
    """Image impedance of the symmetric ladder, sqrt(B / C) of its ABCD."""
    abcd = ladder_abcd(f, sections)
    return np.sqrt(abcd[:, 0, 1] / abcd[:, 1, 0])


def loss_db(s21):
    return -20 * np.log10(np.abs(s21))


def phase_delay(s21_function, f, points=400):
    """Phase delay at f, from the phase unwrapped on a grid that starts well below f."""
    grid = np.linspace(f / points, f, points)
    phase = np.unwrap(np.angle(s21_function(grid)))
    return -phase[-1] / (2 * np.pi * f)


def pulse_response(s21, record, spacing):
    """Far-end voltage when a source record drives the trace through IMPEDANCE into IMPEDANCE.

    The far-end spectrum is S21 times the incident wave, which is half the open-circuit
    source. The inverse FFT is periodic, so the record must be long enough for the tail
    to die out before it wraps round.
    """
    count = len(record)
    grid = np.fft.rfftfreq(count, spacing)

    # The branch fits are written for f > 0, so the DC bin takes S21 from just above it
    grid[0] = grid[1] * 1e-3
    spectrum = np.fft.rfft(np.asarray(record, dtype=float))
    return np.fft.irfft(spectrum * s21(grid) / 2, count)


# SPICE writer

def _value(number):
    return f"{number:.6g}"


def netlist(sections=SECTIONS):
    _check_sections(sections)
    step = LENGTH / sections
    skin_resistance, skin_inductance = skin_rungs()
    dielectric_resistance, dielectric_capacitance = dielectric_branches()
    cutoff = sections / (np.pi * DELAY)
    elements = sections * (2 + 2 * len(SKIN_CORNERS)) + (sections + 1) * (1 + 2 * len(DIELECTRIC_CORNERS))

    lines = [
        "* Board trace ladder of the EPIDOT lane. Generated file, do not edit.",
        f"* Made by: {GENERATOR}",
        f"* {sections} pi sections of {step * 1e3:.3g} mm ({DELAY / sections * 1e12:.3g} ps each), "
        f"{elements} elements, return through global node 0.",
        f"* {sections} sections keep each one under a fifth of a 150 ps edge and put the ladder",
        f"* cutoff at {cutoff / 1e9:.3g} GHz, over twice the 5 GHz that the lane's edges reach.",
        "",
        "* One section of series impedance",
        ".subckt channel_series a b",
        f"Rdc a dc {_value(R0 * step)} $ copper DC resistance of one section",
        f"Louter dc r0 {_value(outer_inductance() * step)} $ sets 50 ohm at 800 MHz with Couter",
    ]
    for index, corner in enumerate(SKIN_CORNERS):
        node_in, node_out = f"r{index}", ("b" if index == len(SKIN_CORNERS) - 1 else f"r{index + 1}")
        label = f"{corner / 1e6:.0f} MHz"
        lines.append(f"Rskin{index} {node_in} {node_out} {_value(skin_resistance[index] * step)} "
                     f"$ sqrt(f) skin fit, rung at {label}")
        lines.append(f"Lskin{index} {node_in} {node_out} {_value(skin_inductance[index] * step)} "
                     f"$ corner of the rung at {label}")
    lines += [
        ".ends channel_series",
        "",
        "* Shunt branch, share = 0.5 at the two ends",
        ".subckt channel_shunt a share=1",
        f"Couter a 0 {{share*{_value(outer_capacitance() * step)}}} $ sets the 1.7 ns delay with Louter",
    ]
    for index, corner in enumerate(DIELECTRIC_CORNERS):
        label = f"{corner / 1e6:.0f} MHz"
        lines.append(f"Rdiel{index} a d{index} {{{_value(dielectric_resistance[index] / step)}/share}} "
                     f"$ tan(delta) fit, branch at {label}")
        lines.append(f"Cdiel{index} d{index} 0 {{share*{_value(dielectric_capacitance[index] * step)}}} "
                     f"$ corner of the branch at {label}")
    lines += [
        ".ends channel_shunt",
        "",
        ".subckt channel near far",
        "Xshunt0 near channel_shunt share=0.5",
    ]
    for index in range(1, sections + 1):
        node_in = "near" if index == 1 else f"n{index - 1}"
        node_out = "far" if index == sections else f"n{index}"
        lines.append(f"Xseries{index} {node_in} {node_out} channel_series")
        share = " share=0.5" if index == sections else ""
        lines.append(f"Xshunt{index} {node_out} channel_shunt{share}")
    lines += [".ends channel", ""]
    return "\n".join(lines)


def report(sections=SECTIONS):
    ladder = lambda f: ladder_s21(f, sections)
    points = [REFERENCE_FREQUENCY, 2 * REFERENCE_FREQUENCY]
    figures = {
        "sections": sections,
        "elements": sections * (2 + 2 * len(SKIN_CORNERS)) + (sections + 1) * (1 + 2 * len(DIELECTRIC_CORNERS)),
        "loss_800mhz_db": loss_db(ladder(points))[0],
        "loss_1600mhz_db": loss_db(ladder(points))[1],
        "law_loss_800mhz_db": law_loss_db(points)[0],
        "law_loss_1600mhz_db": law_loss_db(points)[1],
        "distributed_loss_800mhz_db": loss_db(distributed_s21(points))[0],
        "impedance_800mhz_ohm": np.abs(ladder_impedance(points, sections))[0],
        "delay_800mhz_ns": phase_delay(ladder, REFERENCE_FREQUENCY) * 1e9,
        "dc_resistance_ohm": R0 * LENGTH,
    }
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.channel",
                                     description="Board trace model and its SPICE ladder.")
    parser.add_argument("--write", metavar="FILE", help="write the ladder subcircuit to FILE")
    parser.add_argument("--report", action="store_true", help="print the ladder's figures")
    arguments = parser.parse_args(argv)
    if not arguments.write and not arguments.report:
        parser.error("nothing to do: give --write FILE or --report")

    if arguments.write:
        try:
            with open(arguments.write, "w") as handle:
                handle.write(netlist())
        except OSError as error:
            print(f"cannot write {arguments.write}: {error}", file=sys.stderr)
            return 1

    if arguments.report:
        for name, value in report().items():
            print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
