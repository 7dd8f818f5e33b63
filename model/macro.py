# ============================================================================
# macro.py   macro two-port, mixer load and the gain chain
# ============================================================================

import math
import pathlib
from dataclasses import dataclass

import numpy as np
import skrf

from model import runs
from model.board import DESIGN, Board
from model.noise import NoiseParameters
from model.twoport import cascade, voltage_transfer

Z0    = 50.0
MODES = ("hg", "mg", "lg")

# twoport.sp sweeps 0.1 to 10 GHz and mixer.sp 1.5 to 3.5 GHz, both in 10 MHz
# steps. The gain chain runs on the second.
SWEEP        = np.linspace(0.1e9, 10e9, 991).round()
GRID         = np.linspace(1.5e9, 3.5e9, 201)
TOLERANCE_HZ = 1.0

MIXER_COLUMNS = ["frequency", "admittance_re", "admittance_im", "transfer_re", "transfer_im"]

# Touchstone frequency units and data formats
UNITS   = {"hz": 1.0, "khz": 1e3, "mhz": 1e6, "ghz": 1e9}
FORMATS = ("ri", "ma", "db")


class ReadError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

def _grid(path, frequency, grid):
    if grid is None:
        if not np.any(np.abs(frequency - DESIGN) < TOLERANCE_HZ):
            raise ReadError(f"{path}: no point at {DESIGN / 1e9:g} GHz")
        return
    if len(frequency) != len(grid):
        raise ReadError(f"{path}: {len(frequency)} frequencies where the grid has {len(grid)}")
    if np.max(np.abs(frequency - grid)) > TOLERANCE_HZ:
        raise ReadError(f"{path}: frequencies are off the grid")


def _numbers(path, number, fields, count):
    if len(fields) != count:
        raise ReadError(f"{path}:{number}: {len(fields)} fields where {count} are expected")
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise ReadError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None
    if not all(math.isfinite(value) for value in values):
        raise ReadError(f"{path}:{number}: value is not finite")
    return values


def _first(path, number, fields):
    try:
        return float(fields[0])
    except ValueError:
        raise ReadError(f"{path}:{number}: not a number in {' '.join(fields)!r}") from None


def read_touchstone(path, grid=GRID, noise_grid=None):
    """A two-port Touchstone file as a scikit-rf Network, read strictly.

    With grid None only the 2.44 GHz point is required. A noise block, the
    rows after the S-parameters whose frequency starts again, is set on the
    Network as scikit-rf sets it (noise_parameters() gives it back). With a
    noise_grid the block must be there, on exactly those frequencies.
    """
    path = pathlib.Path(path)
    text = runs.read_complete(path, ReadError)

    option = None
    rows, noise_rows = [], []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("!", 1)[0].strip()
        if not line:
            continue
        if line.startswith("#"):
            if option is not None:
                raise ReadError(f"{path}:{number}: second option line")
            option = line[1:].lower().split()
            if (len(option) != 5 or option[0] not in UNITS or option[1] != "s"
                    or option[2] not in FORMATS or option[3] != "r"):
                raise ReadError(f"{path}:{number}: option line {line!r} is not S-parameters")
            continue
        if option is None:
            raise ReadError(f"{path}:{number}: data ahead of the option line")

        # The noise block starts at the first row whose frequency does not rise.
        fields = line.split()
        restarts = bool(rows) and _first(path, number, fields) <= rows[-1][0]
        if restarts and not noise_rows and len(fields) == 9:
            raise ReadError(f"{path}:{number}: frequencies do not rise")
        if noise_rows or restarts:
            noise_rows.append(_numbers(path, number, fields, 5))
        else:
            rows.append(_numbers(path, number, fields, 9))

    if option is None or not rows:
        raise ReadError(f"{path}: no option line or no data")
    reference = float(option[4])
    if reference != Z0:
        raise ReadError(f"{path}: reference is {reference:g} ohm, not {Z0:g}")

    data = np.array(rows)
    frequency = data[:, 0] * UNITS[option[0]]
    _grid(path, frequency, grid)

    # Touchstone 1 orders a two-port's pairs S11, S21, S12, S22.
    first, second = data[:, 1::2], data[:, 2::2]
    if option[2] == "ri":
        values = first + 1j * second
    elif option[2] == "ma":
        values = first * np.exp(1j * np.radians(second))
    else:
        values = 10 ** (first / 20) * np.exp(1j * np.radians(second))
    s = np.empty((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = values.T

    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                           s=s, z0=Z0, name=path.stem)
    if noise_rows:
        _noise_block(path, network, np.array(noise_rows), UNITS[option[0]], noise_grid)
    elif noise_grid is not None:
        raise ReadError(f"{path}: no noise block")
    return network


# Rows of frequency, Fmin in dB, |Gamma_opt|, its angle in degrees and Rn
# over the reference impedance
def _noise_block(path, network, data, unit, grid):
    frequency = data[:, 0] * unit
    fmin_db, magnitude, angle, rn = data[:, 1:].T
    if np.any(np.diff(frequency) <= 0):
        raise ReadError(f"{path}: noise frequencies do not rise")
    if grid is not None:
        if len(frequency) != len(grid):
            raise ReadError(f"{path}: {len(frequency)} noise frequencies where the grid has {len(grid)}")
        if np.max(np.abs(frequency - grid)) > TOLERANCE_HZ:
            raise ReadError(f"{path}: noise frequencies are off the grid")
    if np.any(fmin_db < 0) or np.any(magnitude >= 1) or np.any(magnitude < 0) or np.any(rn < 0):
        raise ReadError(f"{path}: noise parameters out of range "
                        "(Fmin below 0 dB, |Gamma_opt| not below 1 or Rn negative)")
    network.set_noise_a(skrf.Frequency.from_f(frequency, unit="Hz"), nfmin_db=fmin_db,
                        gamma_opt=magnitude * np.exp(1j * np.radians(angle)), rn=rn * Z0)


def noise_parameters(network):
    """The noise block of NETWORK as (frequency, NoiseParameters) pairs."""
    if not network.noisy:
        raise ReadError(f"{network.name}: no noise block")
    scale = 4 * skrf.constants.K_BOLTZMANN * skrf.constants.T0
    return [(frequency, NoiseParameters.from_correlation(
                 correlation[0, 0].real / scale, correlation[1, 0] / scale,
                 correlation[1, 1].real / scale))
            for frequency, correlation in zip(network.noise_freq.f, network.noise)]


def write_touchstone(path, network, noise=(), comments=()):
    """NETWORK as a Touchstone 1 two-port in GHz, RI at 50 ohm, with NOISE
    ((frequency, NoiseParameters) pairs) as its noise block."""
    lines = [f"! {comment}" for comment in comments]
    lines += [f"# GHz S RI R {Z0:g}",
              "! GHz         " + "".join(f"{name:>17}" for name in
                                         ("Re S11", "Im S11", "Re S21", "Im S21",
                                          "Re S12", "Im S12", "Re S22", "Im S22"))]
    for frequency, s in zip(network.f, network.s):
        pairs = (s[0, 0], s[1, 0], s[0, 1], s[1, 1])
        lines.append(f"{frequency / 1e9:9.4f}    "
                     + "".join(f"{part:17.8e}" for value in pairs for part in (value.real, value.imag)))
    if noise:
        lines.append(f"! GHz          Fmin dB  |Gamma_opt|   angle deg    Rn/{Z0:g}")
        for frequency, parameters in noise:
            gamma = parameters.gamma_opt(Z0)
            lines.append(f"{frequency / 1e9:9.4f}    {parameters.fmin_db:9.6f}  {abs(gamma):11.6f}"
                         f"  {math.degrees(np.angle(gamma)):10.4f}  {parameters.rn / Z0:9.6f}")
    pathlib.Path(path).write_text("\n".join(lines) + "\n")


@dataclass(frozen=True)
class Mixer:
    frequency:  np.ndarray
    admittance: np.ndarray
    transfer:   np.ndarray

    @classmethod
    def read(cls, path, grid=GRID):
        """The table of benches/model/mixer.sp, read strictly."""
        path = pathlib.Path(path)
        text = runs.read_complete(path, ReadError)

        lines = text.splitlines()
        if lines[0].split() != MIXER_COLUMNS:
            raise ReadError(f"{path}:1: header is not {' '.join(MIXER_COLUMNS)}")
        data = np.array([_numbers(path, number, line.split(), len(MIXER_COLUMNS))
                         for number, line in enumerate(lines[1:], 2)])
        if data.size == 0:
            raise ReadError(f"{path}: no data")
        frequency = data[:, 0]
        if np.any(np.diff(frequency) <= 0):
            raise ReadError(f"{path}: frequencies do not rise")
        _grid(path, frequency, grid)
        return cls(frequency, data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4])


# ----------------------------------------------------------------------------
# Gain chain
# ----------------------------------------------------------------------------
# Source, board, macro, then the mixer's input admittance as the RFOUT load
# and its gate transfer. Gain is twice the mixer-gate voltage over the EMF.

@dataclass(frozen=True)
class Chain:
    frequency: np.ndarray
    gate:      np.ndarray
    rfout:     np.ndarray

    def at(self, frequency=DESIGN):
        index = int(np.argmin(np.abs(self.frequency - frequency)))
        if abs(self.frequency[index] - frequency) > TOLERANCE_HZ:
            raise ReadError(f"no point at {frequency / 1e9:g} GHz")
        return index

    def gain_db(self, frequency=DESIGN):
        return 20 * math.log10(abs(self.gate[self.at(frequency)]))

    def rfout_db(self, frequency=DESIGN):
        return 20 * math.log10(abs(self.rfout[self.at(frequency)]))


def chain(frequency, macro_abcd, mixer, board=None, source=Z0):
    """The gain chain from the source EMF, with macro_abcd at the RFIN plane."""
    frequency = np.asarray(frequency, dtype=float)
    if len(mixer.frequency) != len(frequency) or np.max(np.abs(mixer.frequency - frequency)) > TOLERANCE_HZ:
        raise ReadError("the mixer and the macro are on different frequencies")
    board = Board.from_fixtures() if board is None else board

    total = cascade(board.abcd(frequency), np.asarray(macro_abcd, dtype=complex))
    rfout = 2 * voltage_transfer(total, source, 1 / mixer.admittance)
    return Chain(frequency, rfout * mixer.transfer, rfout)


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------

def networks(corner):
    """The macro in each gain over the whole sweep, from benches/model/twoport.sp."""
    corner.run("twoport")
    return {mode: read_touchstone(corner.path(f"twoport_{mode}.s2p"), SWEEP) for mode in MODES}


def on_grid(network, grid=GRID):
    """NETWORK at the frequencies of GRID, each of which it must hold."""
    index = np.argmin(np.abs(network.f[:, None] - grid[None, :]), axis=0)
    if np.max(np.abs(network.f[index] - grid)) > TOLERANCE_HZ:
        raise ReadError(f"{network.name}: not every frequency of the grid is there")
    return skrf.Network(frequency=skrf.Frequency.from_f(network.f[index], unit="Hz"),
                        s=network.s[index], z0=Z0, name=network.name)


def mixer(corner):
    corner.run("mixer")
    return Mixer.read(corner.path("mixer.dat"))
