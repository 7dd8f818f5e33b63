# ============================================================================
# noise.py   noise parameters of the macro at the RFIN plane
# ============================================================================

import math
import re
from dataclasses import dataclass

import numpy as np
from scipy.optimize import least_squares

from model.board import DESIGN, Board
from model.twoport import Z0, available_gain, output_impedance

BOLTZMANN = 1.380649e-23
T0        = 290.0

RING_POINTS = 12
RING_RADIUS = 0.6

# Every ring sweeps 2.30 to 2.60 GHz in 10 MHz steps, 2.44 GHz included.
NOISE_GRID = np.linspace(2.30e9, 2.60e9, 31).round()

# The source elements of noise_ring.sp, set at 2.44 GHz
RING_OMEGA = 6.283185307 * DESIGN
SHORT_L    = 1e-15
SHORT_C    = 1.0


class RingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Noise factor
# ----------------------------------------------------------------------------

# The benches' source resistors are noiseless, so 4kT0Rs is added here and the
# source stays at 290 K whatever the corner temperature.
def noise_factor(inoise, source):
    """F from the input noise density over the source EMF (V/sqrt(Hz))."""
    return 1 + np.asarray(inoise) ** 2 / (4 * BOLTZMANN * T0 * np.real(source))


def db(factor):
    return 10 * np.log10(factor)


# ----------------------------------------------------------------------------
# Noise parameters
# ----------------------------------------------------------------------------
# F = Fmin + Rn / Gs |Ys - Yopt|^2. The correlation form is the same noise
# referred to a series voltage en and a shunt current in at the input,
# normalized to 4kT0:
#   F = 1 + (Cvv + 2 Re(Civ Zs) + Cii |Zs|^2) / Re(Zs)
#   Cvv = <en en*>, Civ = <in en*>, Cii = <in in*>
# so that sources that are not correlated add term by term.

@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn:   float
    yopt: complex

    def factor(self, source):
        admittance = 1 / np.asarray(source, dtype=complex)
        return self.fmin + self.rn / admittance.real * np.abs(admittance - self.yopt) ** 2

    def figure_db(self, source):
        return db(self.factor(source))

    @property
    def fmin_db(self):
        return float(db(self.fmin))

    @property
    def zopt(self):
        return 1 / self.yopt

    def gamma_opt(self, z0=Z0):
        return (self.zopt - z0) / (self.zopt + z0)

    def correlation(self):
        gopt, bopt = self.yopt.real, self.yopt.imag
        gcor = (self.fmin - 1) / (2 * self.rn) - gopt
        ycor = complex(gcor, -bopt)
        gu = self.rn * (gopt ** 2 - gcor ** 2)
        return self.rn, ycor * self.rn, abs(ycor) ** 2 * self.rn + gu

    @classmethod
    def from_correlation(cls, cvv, civ, cii):
        ycor = civ / cvv
        gu = cii - abs(ycor) ** 2 * cvv
        gopt = math.sqrt(gu / cvv + ycor.real ** 2)
        return cls(fmin=1 + 2 * cvv * (gopt + ycor.real), rn=cvv,
                   yopt=complex(gopt, -ycor.imag))

    def summary(self, z0=Z0):
        gamma = self.gamma_opt(z0)
        return (f"fmin_db = {self.fmin_db:.4f}\n"
                f"rn = {self.rn:.4f}\n"
                f"gamma_opt_mag = {abs(gamma):.4f}\n"
                f"gamma_opt_deg = {math.degrees(np.angle(gamma)):.2f}")


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------
# Lane's linear form, F = A + B (Gs + Bs^2 / Gs) + C / Gs + D Bs / Gs with
#   A = Fmin - 2 Rn Gopt, B = Rn, C = Rn |Yopt|^2, D = -2 Rn Bopt,
# weighted by 1/F, then refined on the error in dB.

def _lane(admittance, factor):
    gs, bs = admittance.real, admittance.imag
    basis = np.column_stack([np.ones_like(gs), gs + bs ** 2 / gs, 1 / gs, bs / gs])
    weight = 1 / factor
    a, b, c, d = np.linalg.lstsq(basis * weight[:, None], factor * weight, rcond=None)[0]
    bopt = -d / (2 * b)
    square = c / b - bopt ** 2
    if b <= 0 or square <= 0:
        raise ValueError("noise data fit no noise parameters (Rn or Gopt not positive)")
    gopt = math.sqrt(square)
    return NoiseParameters(fmin=a + 2 * b * gopt, rn=b, yopt=complex(gopt, bopt))


def fit(sources, factors):
    """Noise parameters from F at six or more source impedances, and the rms error in dB."""
    sources = np.asarray(sources, dtype=complex)
    factors = np.asarray(factors, dtype=float)
    if sources.shape != factors.shape or sources.size < 6:
        raise ValueError("the fit needs F at six or more source impedances")
    if np.any(sources.real <= 0) or np.any(factors < 1):
        raise ValueError("every source must be resistive and every F at least 1")

    first = _lane(1 / sources, factors)

    def error(values):
        fmin, rn, gopt, bopt = values
        return db(NoiseParameters(fmin, rn, complex(gopt, bopt)).factor(sources)) - db(factors)

    start = [first.fmin, first.rn, first.yopt.real, first.yopt.imag]
    refined = least_squares(error, start, x_scale="jac", xtol=1e-14, ftol=1e-14, gtol=1e-14)
    fmin, rn, gopt, bopt = refined.x
    parameters = NoiseParameters(fmin=fmin, rn=rn, yopt=complex(gopt, bopt))
    residual_db = float(np.sqrt(np.mean(error(refined.x) ** 2)))
    return parameters, residual_db


# ----------------------------------------------------------------------------
# Source ring
# ----------------------------------------------------------------------------
# Points on a circle |Gamma| = radius in the reflection plane referred to the
# centre, Gamma = (Z - Zc) / (Z + Zc*), so that the ring stays about the
# centre whatever its reactance.

def reflection(source, centre):
    return (source - centre) / (source + np.conj(centre))


def impedance(gamma, centre):
    return (centre + gamma * np.conj(centre)) / (1 - gamma)


# ngspice hands a vector to alterparam with six significant digits, so every
# impedance is rounded to that before it is run and fitted.
def ring(centre, points=RING_POINTS, radius=RING_RADIUS):
    """The centre followed by POINTS impedances on the ring about it."""
    angles = 2 * np.pi * np.arange(points) / points
    sources = np.concatenate([[centre], impedance(radius * np.exp(1j * angles), centre)])
    return np.array([complex(_printed(z.real), _printed(z.imag)) for z in sources])


def _printed(value):
    return float(f"{value:.6g}")


def swept(sources, frequency):
    """The ring's source impedances at FREQUENCY, from the elements set at 2.44 GHz."""
    sources = np.asarray(sources, dtype=complex)
    inductance = np.where(sources.imag > 0, sources.imag / RING_OMEGA, SHORT_L)
    with np.errstate(divide="ignore"):
        capacitance = np.where(sources.imag < 0, -1 / (RING_OMEGA * sources.imag), SHORT_C)
    omega = 2 * np.pi * frequency
    return sources.real + 1j * (omega * inductance - 1 / (omega * capacitance))


def board_centre(board=None, frequency=DESIGN):
    """RFIN-plane image of 50 ohm through the board."""
    board = board or Board.from_fixtures()
    return complex(board.source_impedance(frequency)[0])


def reach(sources, yopt):
    """Distance of Zopt from the ring's centre as a share of the ring's radius."""
    centre, edge = sources[0], sources[1:]
    radius = np.min(np.abs(reflection(edge, centre)))
    return float(abs(reflection(1 / yopt, centre)) / radius)


def surrounds(sources, yopt):
    """Whether the ring of SOURCES (centre first) encloses Yopt."""
    return reach(sources, yopt) < 1


def control_block(sources, grid=NOISE_GRID):
    """The .control block that composes the ring and its sweep for noise_ring.sp."""
    # A one-point noise run makes no integrated-noise plot, and the deck would
    # then read its spectra from the plot before.
    if len(grid) < 2:
        raise ValueError("the ring sweeps two or more frequencies")

    # compose reads "20 -20" as one difference, so every value is bracketed.
    def values(numbers):
        return " ".join(f"({value:.6g})" for value in numbers)
    sources = np.asarray(sources, dtype=complex)
    return "\n".join([".control",
                      f"compose ring_r values {values(sources.real)}",
                      f"compose ring_x values {values(sources.imag)}",
                      f"let noise_points = {len(grid)}",
                      f"let noise_start = {grid[0]:.6g}",
                      f"let noise_stop = {grid[-1]:.6g}",
                      ".endc"])


# ----------------------------------------------------------------------------
# Ring log
# ----------------------------------------------------------------------------

POINT       = re.compile(r"^ring_point\s+(\S+)\s+(\S+)\s+(\S+)((?:\s+\S+)+)\s*$")
COUNT       = re.compile(r"^ring_points\s*=\s*(\S+)\s*$")
FREQUENCIES = "ring_frequencies"
PRINTED     = 1e-5


def read_ring(text, sources, grid=NOISE_GRID):
    """Input noise densities of the ring log, one row for each of SOURCES and
    one column for each frequency of GRID."""
    sources = np.asarray(sources, dtype=complex)
    grid = np.asarray(grid, dtype=float)
    if not text.endswith("\n"):
        raise RingError("ring log is empty or ends mid-line")

    densities, count, frequencies = {}, None, None
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith(FREQUENCIES):
            if frequencies is not None:
                raise RingError(f"line {number}: repeated frequencies")
            frequencies = _floats(line.split()[1:], number)
            if (len(frequencies) != len(grid)
                    or np.any(np.abs(frequencies - grid) > PRINTED * grid)):
                raise RingError(f"line {number}: the ring ran at other frequencies than "
                                f"{len(grid)} from {grid[0] / 1e9:g} to {grid[-1] / 1e9:g} GHz")
            continue
        if line.startswith("ring_points"):
            match = COUNT.match(line)
            if not match or count is not None:
                raise RingError(f"line {number}: bad or repeated point count: {line!r}")
            count = _integer(match.group(1), number)
            continue
        if not line.startswith("ring_point"):
            continue
        match = POINT.match(line)
        if not match:
            raise RingError(f"line {number}: garbled point: {line!r}")
        index = _integer(match.group(1), number)
        r, x = _floats(match.group(2, 3), number)
        values = _floats(match.group(4).split(), number)
        if index in densities or not 0 <= index < len(sources):
            raise RingError(f"line {number}: point {index} is repeated or not in the ring")
        scale = abs(sources[index])
        if abs(complex(r, x) - sources[index]) > PRINTED * scale:
            raise RingError(f"line {number}: point {index} ran at {r}{x:+}j, "
                            f"not at {sources[index]:.6g}")
        if len(values) != len(grid):
            raise RingError(f"line {number}: point {index} has {len(values)} densities "
                            f"where {len(grid)} are expected")
        if not np.all(np.isfinite(values) & (values > 0)):
            raise RingError(f"line {number}: point {index} holds a value that is not a noise density")
        densities[index] = values

    if frequencies is None:
        raise RingError("ring log has no frequencies")
    if count is None:
        raise RingError("ring log has no point count, so it is cut short")
    if count != len(sources):
        raise RingError(f"ring log ran {count} points, not {len(sources)}")
    missing = [index for index in range(len(sources)) if index not in densities]
    if missing:
        raise RingError(f"ring log has no point {', '.join(map(str, missing))}")
    return np.array([densities[index] for index in range(len(sources))])


def _floats(fields, number):
    try:
        return np.array([float(field) for field in fields])
    except ValueError:
        raise RingError(f"line {number}: not a number in {' '.join(fields)!r}") from None


def _integer(field, number):
    try:
        value = float(field)
    except ValueError:
        raise RingError(f"line {number}: {field!r} is not a count") from None
    if value != int(value):
        raise RingError(f"line {number}: {field!r} is not a count")
    return int(value)


def run_ring(corner, sources, grid=NOISE_GRID):
    """F at each source impedance (rows) and frequency of GRID (columns), from
    noise_ring.sp at CORNER."""
    densities = read_ring(corner.run("noise_ring", control_block(sources, grid)), sources, grid)
    impedances = np.column_stack([swept(sources, frequency) for frequency in grid])
    return noise_factor(densities, impedances)


def fit_band(sources, factors, grid=NOISE_GRID):
    """Noise parameters and the rms error in dB at each frequency of GRID."""
    return [fit(swept(sources, frequency), factors[:, column])
            for column, frequency in enumerate(grid)]


# ----------------------------------------------------------------------------
# Antenna-side network
# ----------------------------------------------------------------------------
# A passive two-port at temperature T ahead of the macro:
#   F = F_net + (F_macro(Zout) - 1) / G_A,   F_net = 1 + (T / T0) (1 / G_A - 1)

def through(network, parameters, kelvin, source=Z0):
    """F from SOURCE through the passive NETWORK (ABCD) into the macro."""
    gain = available_gain(network, source)
    network_factor = 1 + kelvin / T0 * (1 / gain - 1)
    return network_factor + (parameters.factor(output_impedance(network, source)) - 1) / gain
