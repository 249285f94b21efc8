"""Differential channel model of the lane: package, board stripline and connector as RLGC ladders."""

import argparse
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf
from scipy.optimize import nnls

SPEED_OF_LIGHT = 299_792_458.0
TERMINATION = 50.0
NYQUIST = 1.25e9

# Impedance, permittivity, loss tangent and skin resistance are quoted here
REFERENCE_FREQUENCY = 1e9

# Djordjevic-Sarkar dielectric: relaxation spread evenly over these decades
RELAXATION_LOW = 1e6
RELAXATION_HIGH = 1e12

# Band in which the ladder branches follow the distributed line
FIT_LOW = 50e6
FIT_HIGH = 10e9
SKIN_POLES = np.logspace(math.log10(15e6), math.log10(10e9), 5)
DIELECTRIC_POLES = np.logspace(math.log10(30e6), math.log10(15e9), 5)

# A 7 ps section cuts off at 45 GHz. Its dispersion adds less than 0.2 % of the
# peak to the pulse response, well under what the lane's own 10 ps time step adds.
# The loss branches of six sections are lumped into one of them to keep the
# node count, and with it the lane's run time, down. The groups are 42 ps
# apart, which puts their periodic loading at 11.9 GHz.
MAX_SECTION_DELAY = 7e-12
LOSS_GROUP = 6

GENERATE_COMMAND = "python -m channel.gen_channel --write channel/channel.spice"


@dataclass(frozen=True)
class Segment:
    name: str
    length: float  # m
    impedance: float  # ohm
    permittivity: float
    loss_tangent: float
    dc_resistance: float  # ohm/m
    skin_resistance: float  # ohm/m at the reference frequency

    @property
    def delay(self):
        return self.length * math.sqrt(self.permittivity) / SPEED_OF_LIGHT

    @property
    def sections(self):
        return math.ceil(self.delay / MAX_SECTION_DELAY)


SEGMENTS = (
    # 25 um by 15 um trace in a build-up package substrate
    Segment("package", 0.015, 50.0, 3.6, 0.012, 45.0, 250.0),
    # 90 um wide half-ounce stripline in FR-4, rough foil
    Segment("board", 0.9315, 50.0, 4.3, 0.022, 12.0, 85.0),
    # press-fit connector pins and their vias
    Segment("connector", 0.008, 50.0, 3.0, 0.01, 20.0, 150.0),
)


# Per-unit-length line

def relaxation(frequency):
    """Normalized Djordjevic-Sarkar term, whose imaginary part is nearly flat in band."""
    frequency = np.asarray(frequency, dtype=float)
    ratio = RELAXATION_HIGH / RELAXATION_LOW
    return np.log((RELAXATION_HIGH + 1j * frequency) / (RELAXATION_LOW + 1j * frequency)) / math.log(ratio)


def dielectric_constants(segment):
    """Return the high-frequency permittivity and the relaxation strength."""
    reference = relaxation(REFERENCE_FREQUENCY)
    strength = segment.loss_tangent * segment.permittivity / -reference.imag
    return segment.permittivity - strength * reference.real, strength


def geometric_capacitance(segment):
    """Capacitance per metre for a relative permittivity of one."""
    return 1.0 / (SPEED_OF_LIGHT * segment.impedance * math.sqrt(segment.permittivity))


def external_inductance(segment):
    # The skin term adds internal inductance, so take it off to keep the
    # impedance at the reference frequency.
    total = segment.impedance * math.sqrt(segment.permittivity) / SPEED_OF_LIGHT
    return total - segment.skin_resistance / (2 * math.pi * REFERENCE_FREQUENCY)


def series_impedance(segment, frequency):
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    skin = segment.skin_resistance * (1 + 1j) * np.sqrt(frequency / REFERENCE_FREQUENCY)
    return segment.dc_resistance + skin + 1j * omega * external_inductance(segment)


def shunt_admittance(segment, frequency):
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    infinite, strength = dielectric_constants(segment)
    permittivity = infinite + strength * relaxation(frequency)
    return 1j * omega * geometric_capacitance(segment) * permittivity


# Branch fits, shared by every segment

def _fit(columns, target):
    """Non-negative least squares on the real and imaginary parts, each relative."""
    real_weight = 1 / np.abs(target.real)
    imag_weight = 1 / np.abs(target.imag)
    matrix = np.vstack([columns.real * real_weight[:, None], columns.imag * imag_weight[:, None]])
    vector = np.concatenate([target.real * real_weight, target.imag * imag_weight])
    weights, _ = nnls(matrix, vector)
    return weights


def _fit_band():
    return np.logspace(math.log10(FIT_LOW), math.log10(FIT_HIGH), 200)


def skin_fit():
    """Fit (1+j)*sqrt(f/fref) with RL pairs and an inductance.

    Returns the pair resistances and the inductance, both per ohm of skin resistance.
    """
    frequency = _fit_band()
    s = 2j * math.pi * frequency
    poles = 2 * math.pi * SKIN_POLES
    pairs = s[:, None] / (s[:, None] + poles[None, :])
    inductance_unit = 1e-12
    columns = np.hstack([pairs, s[:, None] * inductance_unit])
    target = (1 + 1j) * np.sqrt(frequency / REFERENCE_FREQUENCY)
    weights = _fit(columns, target)
    return weights[:-1], weights[-1] * inductance_unit


def relaxation_fit():
    """Fit the normalized relaxation term with a constant and RC branches."""
    frequency = _fit_band()
    s = 2j * math.pi * frequency
    poles = 2 * math.pi * DIELECTRIC_POLES
    branches = 1 / (1 + s[:, None] / poles[None, :])
    columns = np.hstack([np.ones((len(frequency), 1)), branches])
    weights = _fit(columns, relaxation(frequency))
    return weights[0], weights[1:]


# Ladder

@dataclass
class SeriesArm:
    inductance: float
    resistance: float
    pair_resistances: np.ndarray  # one per skin pole

    def impedance(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        poles = 2 * math.pi * SKIN_POLES
        pairs = self.pair_resistances[None, :] * s[:, None] / (s[:, None] + poles[None, :])
        return s * self.inductance + self.resistance + pairs.sum(axis=1)


@dataclass
class ShuntArm:
    capacitance: float
    branch_capacitances: np.ndarray  # one per dielectric pole

    def admittance(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        poles = 2 * math.pi * DIELECTRIC_POLES
        branches = self.branch_capacitances[None, :] * s[:, None] / (1 + s[:, None] / poles[None, :])
        return s * self.capacitance + branches.sum(axis=1)


def segment_arms(segment):
    """T sections of one segment, with the loss of each group in its middle section."""
    pair_weights, skin_inductance = skin_fit()
    relaxation_constant, branch_weights = relaxation_fit()
    infinite, strength = dielectric_constants(segment)

    count = segment.sections
    step = segment.length / count
    inductance = (external_inductance(segment) + segment.skin_resistance * skin_inductance) * step
    capacitance = geometric_capacitance(segment) * (infinite + strength * relaxation_constant) * step
    no_pairs = np.zeros(len(SKIN_POLES))
    no_branches = np.zeros(len(DIELECTRIC_POLES))

    # The top dielectric branch (15 GHz) is a plain capacitor across the band, and lumped it
    # would load the line once a group. Its capacitance is spread back over the sections and
    # taken from the middle one, so only its loss is lumped.
    spread = geometric_capacitance(segment) * strength * branch_weights[-1] * step

    arms = []
    for start in range(0, count, LOSS_GROUP):
        size = min(LOSS_GROUP, count - start)
        group = size * step
        for index in range(start, start + size):
            arms.append(SeriesArm(inductance / 2, 0.0, no_pairs))
            if index == start + size // 2:
                middle = capacitance + spread - size * spread
                if middle <= 0:
                    raise ValueError(f"{segment.name}: a loss group of {size} leaves no capacitance in its middle")
                branches = geometric_capacitance(segment) * strength * branch_weights * group
                pairs = segment.skin_resistance * pair_weights * group

                # The series loss goes between two halves of the node capacitor. In a series arm
                # it would see the mid-arm impedance, which falls with frequency, and the ladder
                # would lose 0.7 dB more than the line at 8 GHz. At the node it sees the rising
                # node impedance instead, so it falls short by about as much as the shunt loss
                # beside it overshoots.
                arms.append(ShuntArm(middle / 2, branches))
                arms.append(SeriesArm(0.0, segment.dc_resistance * group, pairs))
                arms.append(ShuntArm(middle / 2, no_branches))
            else:
                arms.append(ShuntArm(capacitance + spread, no_branches))
            arms.append(SeriesArm(inductance / 2, 0.0, no_pairs))
    return arms


def ladder(segments=SEGMENTS):
    """One leg as alternating series and shunt arms, adjacent series halves merged."""
    arms = []
    for segment in segments:
        for arm in segment_arms(segment):
            if arms and isinstance(arm, SeriesArm) and isinstance(arms[-1], SeriesArm):
                previous = arms.pop()
                arm = SeriesArm(
                    previous.inductance + arm.inductance,
                    previous.resistance + arm.resistance,
                    previous.pair_resistances + arm.pair_resistances,
                )
            arms.append(arm)
    return arms


def scaled_ladder_abcd(arms, frequency):
    """ABCD of the ladder as (a, b, c, d, log_scale), the true matrix being the four times
    exp(log_scale).

    Above a section's cut-off every section multiplies the matrix by more than 2, so a long ladder
    overflows a float there. The cascade is brought back to a largest entry of 1 after every arm
    and the factor kept as a logarithm.
    """
    frequency = np.asarray(frequency, dtype=float)
    one = np.ones(len(frequency), dtype=complex)
    zero = np.zeros(len(frequency), dtype=complex)
    a, b, c, d = one, zero, zero, one
    log_scale = np.zeros(len(frequency))
    for arm in arms:
        if isinstance(arm, SeriesArm):
            z = arm.impedance(frequency)
            b = a * z + b
            d = c * z + d
        else:
            y = arm.admittance(frequency)
            a = a + b * y
            c = c + d * y
        largest = np.maximum.reduce([np.abs(a), np.abs(b), np.abs(c), np.abs(d)])
        a, b, c, d = a / largest, b / largest, c / largest, d / largest
        log_scale += np.log(largest)
    return a, b, c, d, log_scale


def ladder_abcd(arms, frequency):
    """ABCD of the ladder. It overflows above the sections' cut-off, where scaled_ladder_abcd does not."""
    a, b, c, d, log_scale = scaled_ladder_abcd(arms, frequency)
    with np.errstate(over="ignore"):
        factor = np.exp(log_scale)
    return a * factor, b * factor, c * factor, d * factor


def ladder_s21(arms, frequency):
    """S21 of one leg between 50 ohm ports, which is also the SDD21 of the pair."""
    a, b, c, d, log_scale = scaled_ladder_abcd(arms, frequency)
    z0 = TERMINATION
    return 2 * np.exp(-log_scale) / (a + b / z0 + c * z0 + d)


def line_s21(segments, frequency):
    """S21 of the distributed line of the same values, from scikit-rf."""
    frequency = np.asarray(frequency, dtype=float)
    grid = skrf.Frequency.from_f(frequency, unit="Hz")
    omega = 2 * math.pi * frequency
    network = None
    for segment in segments:
        z = series_impedance(segment, frequency)
        y = shunt_admittance(segment, frequency)
        media = skrf.media.DistributedCircuit(
            grid, z0_port=TERMINATION, R=z.real, L=z.imag / omega, G=y.real, C=y.imag / omega
        )
        line = media.line(segment.length, unit="m")
        network = line if network is None else network ** line
    return network.s[:, 1, 0]


# Pulse response

def trapezoid(time, width, edge, start=0.0):
    """Unit pulse with linear edges, whose width is measured at half height."""
    points = [start, start + edge, start + width, start + width + edge]
    return np.interp(time, points, [0.0, 1.0, 1.0, 0.0], left=0.0, right=0.0)


def line_pulse_response(segments, time_step, points, width, edge, start):
    """Far-end voltage of the distributed line for a unit trapezoid from a 50 ohm source.

    The source is matched, so the far end sees S21 times half the open-circuit voltage.
    """
    time = np.arange(points) * time_step
    spectrum = np.fft.rfft(trapezoid(time, width, edge, start))
    frequency = np.fft.rfftfreq(points, time_step)
    # The line's admittance vanishes at DC, so it is evaluated at 1 kHz there.
    evaluated = frequency.copy()
    evaluated[0] = 1e3
    s21 = line_s21(segments, evaluated)
    s21[0] = s21[0].real
    return time, np.fft.irfft(spectrum * s21 / 2, points)


# Output

def _value(number):
    return f"{number:.6g}"


def _series_lines(index, arm, start, end):
    """One series arm as a chain of links from start to end, a skin pair being one link."""
    links = []
    if arm.inductance > 0:
        links.append([(f"L{index}", arm.inductance)])
    if arm.resistance > 0:
        links.append([(f"R{index}", arm.resistance)])
    for pole_index, (pole, resistance) in enumerate(zip(SKIN_POLES, arm.pair_resistances)):
        if resistance > 0:
            inductance = resistance / (2 * math.pi * pole)
            links.append([(f"RS{index}_{pole_index}", resistance), (f"LS{index}_{pole_index}", inductance)])

    lines = []
    node = start
    for position, link in enumerate(links):
        target = end if position == len(links) - 1 else f"n{index}_{position}"
        lines += [f"{name} {node} {target} {_value(value)}" for name, value in link]
        node = target
    return lines


def _shunt_lines(index, arm, node):
    lines = [f"C{index} {node} gnd {_value(arm.capacitance)}"]
    for pole_index, (pole, capacitance) in enumerate(zip(DIELECTRIC_POLES, arm.branch_capacitances)):
        if capacitance > 0:
            inner = f"d{index}_{pole_index}"
            resistance = 1 / (2 * math.pi * pole * capacitance)
            lines.append(f"RD{index}_{pole_index} {node} {inner} {_value(resistance)}")
            lines.append(f"CD{index}_{pole_index} {inner} gnd {_value(capacitance)}")
    return lines


def spice_text(segments=SEGMENTS):
    flight = sum(segment.delay for segment in segments)
    sections = sum(segment.sections for segment in segments)
    lines = [
        "* tamseg channel model, two uncoupled 50 ohm RLGC ladders",
        f"* Generated by {GENERATE_COMMAND}",
        "* Edit the generator rather than this file.",
        "*",
        "* segment    length_mm  delay_ps  sections  er   tan_d  Rdc_ohm/m  Rskin_ohm/m_at_1GHz",
    ]
    for segment in segments:
        lines.append(
            f"* {segment.name:<10} {segment.length * 1e3:9.1f} {segment.delay * 1e12:9.1f}"
            f" {segment.sections:9d}  {segment.permittivity:<4} {segment.loss_tangent:<6}"
            f" {segment.dc_resistance:<10} {segment.skin_resistance}"
        )
    lines.append(f"* {sections} sections per leg, flight time {flight * 1e9:.3f} ns")
    lines.append("")

    arms = ladder(segments)
    series = arms[0::2]
    shunts = arms[1::2]
    lines.append(".subckt channel_leg in out gnd")
    for index, arm in enumerate(series, start=1):
        start = "in" if index == 1 else f"n{index - 1}"
        end = "out" if index == len(series) else f"n{index}"
        lines += _series_lines(index, arm, start, end)
        if index <= len(shunts):
            lines += _shunt_lines(index, shunts[index - 1], end)
    lines.append(".ends channel_leg")
    lines.append("")

    lines.append(".subckt channel in_p in_n out_p out_n gnd")
    lines.append("xp in_p out_p gnd channel_leg")
    lines.append("xn in_n out_n gnd channel_leg")
    lines.append(".ends channel")
    return "\n".join(lines) + "\n"


def plot_loss(path, segments=SEGMENTS):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.logspace(7, 10, 301)
    ladder_db = 20 * np.log10(np.abs(ladder_s21(ladder(segments), frequency)))
    line_db = 20 * np.log10(np.abs(line_s21(segments, frequency)))
    nyquist_db = 20 * np.log10(abs(ladder_s21(ladder(segments), [NYQUIST])[0]))

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.semilogx(frequency, line_db, label="distributed line (scikit-rf)", linewidth=2.5, color="0.7")
    axes.semilogx(frequency, ladder_db, "--", label="SPICE ladder", linewidth=1.2, color="C0")
    axes.plot([NYQUIST], [nyquist_db], "o", color="C3")
    axes.annotate(f"{nyquist_db:.2f} dB at 1.25 GHz", (NYQUIST, nyquist_db), textcoords="offset points",
                  xytext=(-140, -12))
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("SDD21 (dB)")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": None})
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write", type=Path, help="write the SPICE subcircuit here")
    parser.add_argument("--plot", type=Path, help="draw SDD21 of ladder and line into this PNG")
    arguments = parser.parse_args(argv)

    flight = sum(segment.delay for segment in SEGMENTS)
    sections = sum(segment.sections for segment in SEGMENTS)
    ladder_db = 20 * np.log10(abs(ladder_s21(ladder(), [NYQUIST])[0]))
    line_db = 20 * np.log10(abs(line_s21(SEGMENTS, [NYQUIST])[0]))
    print(f"flight time {flight * 1e9:.3f} ns, {sections} sections per leg")
    print(f"SDD21 at 1.25 GHz is {ladder_db:.3f} dB (ladder) and {line_db:.3f} dB (distributed line)")

    if arguments.write:
        arguments.write.write_text(spice_text())
    if arguments.plot:
        plot_loss(arguments.plot)


if __name__ == "__main__":
    main()
