# ============================================================================
# linearity.py   cubic term, compression point and intercept point
# ============================================================================

import math
import pathlib
import sys
from dataclasses import dataclass

import numpy as np

from model import runs, spice
from model.board import ROOT

SOURCE = 50.0
DECK   = ROOT / "benches" / "model" / "cubic.sp"
PLAN   = ("carrier", "start_dbm", "step_db", "levels", "cycles", "settle")
STEPS  = ("start_dbm", "step_db", "levels")

# An EMF level off its plan by more than this means that the deck and its
# reader disagree on the steps.
LEVEL_TOLERANCE_DB = 0.05

# 1 dB below the linear gain, as a share of it
ONE_DB = 1 - 10 ** (-1 / 20)

# Levels up to this one are small-signal in both modes at every corner.
SMALL_SIGNAL_DBM = -20


class LinearityError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Levels
# ----------------------------------------------------------------------------

def emf_amplitude(dbm, source=SOURCE):
    """Peak EMF that makes DBM available from the source resistance."""
    return np.sqrt(8 * source * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def available_dbm(amplitude, source=SOURCE):
    """Power available from a source of this peak EMF, in dBm."""
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (8 * source * 1e-3))


# ----------------------------------------------------------------------------
# Cubic term
# ----------------------------------------------------------------------------
# y = a1 x + a3 x^3 with a3 opposing a1. A cubic of the expanding sign has
# neither point, so both raise.

@dataclass(frozen=True)
class Cubic:
    a1: float
    a3: float

    def _ratio(self):
        if not (math.isfinite(self.a1) and math.isfinite(self.a3)) or self.a1 == 0:
            raise LinearityError(f"cubic a1 = {self.a1:g}, a3 = {self.a3:g} is not a gain")
        if self.a1 * self.a3 >= 0:
            raise LinearityError(f"cubic a3/a1 = {self.a3 / self.a1:+.4g} expands: "
                                 "it has no compression or intercept point")
        return abs(self.a1 / self.a3)

    def amplitude_iip3(self):
        return math.sqrt(4 / 3 * self._ratio())

    def amplitude_1db(self):
        return math.sqrt(4 / 3 * ONE_DB * self._ratio())

    def iip3_dbm(self, drive=1.0):
        """Input IP3 available from the source; drive is x over the EMF."""
        return float(available_dbm(self.amplitude_iip3() / abs(drive)))

    def p1db_dbm(self, drive=1.0):
        return float(available_dbm(self.amplitude_1db() / abs(drive)))


def _levels(amplitudes, gains, fit):
    """Levels and gains as arrays, three or more and finite, for FIT."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if len(amplitudes) < 3 or len(gains) != len(amplitudes):
        raise LinearityError(f"{fit} needs three levels or more")
    if not (np.all(np.isfinite(amplitudes)) and np.all(np.isfinite(gains))):
        raise LinearityError("a level or a gain is not finite")
    return amplitudes, gains


def fit_describing(amplitudes, gains):
    """The cubic whose one-tone gain a1 + (3/4) a3 A^2 fits the levels."""
    amplitudes, gains = _levels(amplitudes, gains, "a cubic fit")
    terms = np.column_stack([np.ones_like(amplitudes), 0.75 * amplitudes ** 2])
    (a1, a3), *_ = np.linalg.lstsq(terms, gains, rcond=None)
    return Cubic(float(a1), float(a3))


def fit_compression(amplitudes, gains, drop_db=1.0):
    """The cubic through the small-signal gain that fits the levels up to compression.

    a1 is the gain at the lowest level, as in compression_point, and a3 is
    fitted to the levels up to the first one drop_db below it.
    """
    amplitudes, gains = _levels(amplitudes, gains, "a compression fit")
    if np.any(np.diff(amplitudes) <= 0) or amplitudes[0] <= 0 or np.any(gains <= 0):
        raise LinearityError("the levels must rise and every gain be positive")

    a1 = gains[0]
    used = slice(1, compression_span(gains, drop_db))
    terms = 0.75 * amplitudes[used] ** 2
    a3 = np.sum(terms * (gains[used] - a1)) / np.sum(terms ** 2)
    return Cubic(float(a1), float(a3))


def compression_span(gains, drop_db=1.0):
    """Count of levels up to and including the first drop_db below the lowest."""
    gains = np.asarray(gains, dtype=float)
    past = np.flatnonzero(20 * np.log10(gains / gains[0]) <= -drop_db)
    if len(past) == 0:
        raise LinearityError(f"the gain falls by less than {drop_db:g} dB over the levels, "
                             "so they do not reach compression")
    return int(past[0]) + 1


def worst_error_db(cubic, amplitudes, gains):
    """Largest distance in dB between the cubic's one-tone gain and the levels."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    gains = np.asarray(gains, dtype=float)
    model = cubic.a1 + 0.75 * cubic.a3 * amplitudes ** 2
    if np.any(model * cubic.a1 <= 0):
        raise LinearityError("the cubic's gain changes sign within the levels")
    return float(np.max(np.abs(20 * np.log10(np.abs(model / gains)))))


def fit_sweep(bias, voltage, current, order=5):
    """Linear and cubic Taylor terms of a DC sweep about its bias voltage."""
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if len(voltage) <= order or not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(current))):
        raise LinearityError("the DC sweep is short or not finite")
    if not voltage.min() < bias < voltage.max():
        raise LinearityError(f"bias {bias:g} V lies outside the sweep")
    coefficients = np.polynomial.polynomial.polyfit(voltage - bias, current, order)
    return Cubic(float(coefficients[1]), float(coefficients[3]))


# ----------------------------------------------------------------------------
# Waves
# ----------------------------------------------------------------------------

def read_table(path, columns, uniform=False):
    """A wrdata table with exactly these columns, its first one rising."""
    path = pathlib.Path(path)
    text = runs.read_complete(path, LinearityError)
    lines = text.splitlines()
    header = list(columns)
    if lines[0].split() != header:
        raise LinearityError(f"{path}:1: header is not {' '.join(header)}")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise LinearityError(f"{path}:{number}: {len(fields)} fields where {len(header)} are expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise LinearityError(f"{path}:{number}: not a number in {line.strip()!r}") from None
    data = np.array(rows)
    if len(data) < 2 or not np.all(np.isfinite(data)):
        raise LinearityError(f"{path}: short or not finite")
    steps = np.diff(data[:, 0])
    if np.any(steps <= 0):
        raise LinearityError(f"{path}: {header[0]} does not rise")
    # wrdata prints ten digits, so a uniform step reads uniform to 1e-5 or so
    if uniform and np.max(np.abs(steps - steps[0])) > 1e-3 * steps[0]:
        raise LinearityError(f"{path}: {header[0]} steps are not uniform")
    return {name: data[:, index] for index, name in enumerate(header)}


def tone(time, wave, frequency):
    """Complex peak amplitude at one frequency, over whole cycles of it."""
    return 2 * np.mean(wave * np.exp(-2j * np.pi * frequency * time))


def plan(path, names=PLAN, counts=("levels", "cycles", "settle")):
    """The level plan of a stepped deck, from its .param lines."""
    try:
        values = spice.required(path, names)
    except ValueError as error:
        raise LinearityError(str(error)) from None
    for name in counts:
        if values[name] != int(values[name]) or values[name] < 1:
            raise LinearityError(f"{path}: {name} = {values[name]:g} is not a count")
    if "cycles" in values and values["settle"] >= values["cycles"]:
        raise LinearityError(f"{path}: settle leaves no cycle to measure")
    return values


def mode_plan(path, mode):
    """The plan of one mode of a deck whose steps are set per mode (hg_levels, say)."""
    shared = plan(path, [name for name in PLAN if name not in STEPS], ("cycles", "settle"))
    own = plan(path, [f"{mode}_{name}" for name in STEPS], (f"{mode}_levels",))
    return shared | {name: own[f"{mode}_{name}"] for name in STEPS}


def stepped(waves, levels, source="emf", output="gate"):
    """Available input power and gain 2 |out| / |emf| at each planned level."""
    time = waves["time"]
    carrier = levels["carrier"]
    per_cycle = (len(time) - 1) / (carrier * (time[-1] - time[0]))
    if abs(per_cycle - round(per_cycle)) > 1e-6:
        raise LinearityError(f"{per_cycle:g} samples a cycle is not whole")
    per_cycle = round(per_cycle)
    cycles, settle, count = int(levels["cycles"]), int(levels["settle"]), int(levels["levels"])
    if len(time) < count * cycles * per_cycle + 1:
        raise LinearityError(f"the waves end before level {count}")

    pin, gain = [], []
    for level in range(count):
        first = (level * cycles + settle) * per_cycle
        window = slice(first, first + (cycles - settle) * per_cycle)
        emf = abs(tone(time[window], waves[source][window], carrier))
        out = abs(tone(time[window], waves[output][window], carrier))
        planned = levels["start_dbm"] + level * levels["step_db"]
        if abs(available_dbm(emf) - planned) > LEVEL_TOLERANCE_DB:
            raise LinearityError(f"level {level} is {available_dbm(emf):.3f} dBm, "
                                 f"planned {planned:g} dBm")
        pin.append(planned)
        gain.append(2 * out / emf)
    return np.array(pin), np.array(gain)


def compression_point(pin, gain_db, drop_db=1.0):
    """Input level where the gain first falls drop_db below the lowest level's."""
    pin = np.asarray(pin, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if len(pin) < 2 or np.any(np.diff(pin) <= 0):
        raise LinearityError("the levels must rise")
    target = gain_db[0] - drop_db
    for index in range(1, len(pin)):
        if gain_db[index] <= target:
            share = (gain_db[index - 1] - target) / (gain_db[index - 1] - gain_db[index])
            return float(pin[index - 1] + share * (pin[index] - pin[index - 1]))
    raise LinearityError(f"the gain falls by less than {drop_db:g} dB up to {pin[-1]:g} dBm")


# ----------------------------------------------------------------------------
# Block run
# ----------------------------------------------------------------------------

def cubics(corner):
    """The small-signal cubic of each mode, the low-gain one through compression, and M1's DC cubic."""
    corner.run("cubic")
    found = {}
    for mode in ("hg", "lg"):
        waves = read_table(corner.path(f"cubic_{mode}.dat"), ["time", "v(emf)", "v(xmixer.gate)"],
                           uniform=True)
        pin, gain = stepped(waves, mode_plan(DECK, mode), "v(emf)", "v(xmixer.gate)")
        amplitude = emf_amplitude(pin)
        small = pin <= SMALL_SIGNAL_DBM
        found[mode] = fit_describing(amplitude[small], gain[small])
        found[f"{mode}_levels"] = (amplitude, gain)
    found["lg_compression"] = fit_compression(*found["lg_levels"])

    sweep = read_table(corner.path("cubic_m1.dat"), ["i-sweep", "vgs", "drain"])
    bias = np.flatnonzero(np.abs(sweep["i-sweep"] - 100e-6) < 1e-9)
    if len(bias) != 1:
        raise LinearityError("cubic_m1.dat holds no 100 uA point")
    found["m1"] = fit_sweep(sweep["vgs"][bias[0]], sweep["vgs"], sweep["drain"])
    return found


def figures(corner):
    found = cubics(corner)
    compression = found["lg_compression"]
    amplitudes, gains = found["lg_levels"]
    fitted = slice(0, compression_span(gains))
    return {
        "p1db_lg_dbm":          compression.p1db_dbm(),
        "p1db_lg_fit_error_db": worst_error_db(compression, amplitudes[fitted], gains[fitted]),
        "iip3_hg_dbm":          found["hg"].iip3_dbm(),
        "p1db_hg_dbm":          found["hg"].p1db_dbm(),
        "iip3_lg_dbm":          found["lg"].iip3_dbm(),
        "m1_gm_ms":             1e3 * found["m1"].a1,
        "m1_a3_over_a1":        found["m1"].a3 / found["m1"].a1,
    }


def main():
    try:
        found = figures(runs.Corner())
    except (runs.RunError, LinearityError) as error:
        sys.exit(f"linearity: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
