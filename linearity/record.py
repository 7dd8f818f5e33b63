# ============================================================================
# record.py   compression and IIP3 figures from the linearity runs
# ============================================================================

import os
import pathlib
import sys

import numpy as np

from model.linearity import (LEVEL_TOLERANCE_DB, LinearityError, available_dbm,
                             compression_point, plan, read_table, stepped, tone)
from model import runs

ROOT    = pathlib.Path(__file__).resolve().parent.parent
COLUMNS = ["time", "v(emf)", "v(xbed.xmixer.gate)"]
TWO_TONE_PLAN = ("carrier", "window", "start_dbm", "step_db", "levels", "settle")


# ----------------------------------------------------------------------------
# Single tone
# ----------------------------------------------------------------------------

def compression(folder, deck):
    pin, gain = stepped(read_table(folder / "compression.dat", COLUMNS, uniform=True),
                        plan(deck), *COLUMNS[1:])
    gain_db = 20 * np.log10(gain)
    with open(folder / "compression.csv", "w") as table:
        table.write("pin_dbm,gain_db\n")
        for level, value in zip(pin, gain_db):
            table.write(f"{level:.2f},{value:.4f}\n")
    return {"gain_db": gain_db[0], "p1db_dbm": compression_point(pin, gain_db)} | expansion(pin, gain_db)


def expansion(pin, gain_db):
    """Greatest rise of the gain above the lowest level's, and the level where it peaks."""
    peak = int(np.argmax(gain_db))
    return {"expansion_db": float(gain_db[peak] - gain_db[0]), "expansion_dbm": float(pin[peak])}


# ----------------------------------------------------------------------------
# Two tones
# ----------------------------------------------------------------------------
# The tones sit at carrier (1 -/+ 1/window) and the products at
# carrier (1 -/+ 3/window). The larger product is taken.

def two_tone_plan(deck):
    return plan(deck, TWO_TONE_PLAN, ("window", "levels", "settle"))


def intermodulation(waves, levels, source, output):
    """Tone power per level, output tone and worst product in dBV peak."""
    time = waves["time"]
    carrier, window = levels["carrier"], int(levels["window"])
    per_cycle = (len(time) - 1) / (carrier * (time[-1] - time[0]))
    if abs(per_cycle - round(per_cycle)) > 1e-6:
        raise LinearityError(f"{per_cycle:g} samples a cycle is not whole")
    per_cycle = round(per_cycle)
    span = int(levels["settle"]) + window
    count = int(levels["levels"])
    if len(time) < count * span * per_cycle + 1:
        raise LinearityError(f"the waves end before level {count}")

    spacing = carrier / window
    tones = (carrier - spacing, carrier + spacing)
    products = (carrier - 3 * spacing, carrier + 3 * spacing)
    rows = []
    for level in range(count):
        first = (level * span + int(levels["settle"])) * per_cycle
        part = slice(first, first + window * per_cycle)
        emf = [abs(tone(time[part], waves[source][part], frequency)) for frequency in tones]
        planned = levels["start_dbm"] + level * levels["step_db"]
        if max(abs(available_dbm(value) - planned) for value in emf) > LEVEL_TOLERANCE_DB:
            raise LinearityError(f"level {level} is off its planned {planned:g} dBm a tone")
        wanted = [abs(tone(time[part], waves[output][part], frequency)) for frequency in tones]
        unwanted = [abs(tone(time[part], waves[output][part], frequency)) for frequency in products]
        rows.append((planned, 20 * np.log10(np.mean(wanted)), 20 * np.log10(max(unwanted))))
    return np.array(rows)


def intercept(rows):
    """Mean input IP3 over the levels, and the least and greatest IM3 slope."""
    pin, fundamental, product = np.asarray(rows, dtype=float).T
    if len(pin) < 2 or np.any(np.diff(pin) <= 0):
        raise LinearityError("the two-tone levels must rise, two or more")
    slopes = np.diff(product) / np.diff(pin)
    return {"iip3_dbm":      float(np.mean(pin + (fundamental - product) / 2)),
            "im3_slope_min": float(slopes.min()),
            "im3_slope_max": float(slopes.max())}


def iip3(folder, deck):
    waves = read_table(folder / "iip3.dat", COLUMNS, uniform=True)
    return intercept(intermodulation(waves, two_tone_plan(deck), *COLUMNS[1:]))


# ----------------------------------------------------------------------------
# Model against transient
# ----------------------------------------------------------------------------
# Each pair is a model row, its transient row and the largest distance
# between them at any corner.

AGREEMENT = {"p1db_lg": ("p1db_lg_transient", 1.5),
             "iip3_hg": ("iip3_hg_transient", 0.5)}


def read_values(path):
    """Row values of a signoff values.csv by (row, where)."""
    return runs.read_values(path, LinearityError)[0]


def agreement(values):
    """Model less transient at every corner of the model rows, and the worst of each pair."""
    found = {}
    for model_row, (transient_row, _) in AGREEMENT.items():
        corners = [where for row, where in values if row == model_row]
        if not corners:
            raise LinearityError(f"no value of {model_row}")
        missing = [where for where in corners if (transient_row, where) not in values]
        if missing:
            raise LinearityError(f"no value of {transient_row} at {', '.join(missing)}")
        differences = {where: values[(model_row, where)] - values[(transient_row, where)]
                       for where in corners}
        worst = max(differences, key=lambda where: abs(differences[where]))
        found[model_row] = {"differences": differences, "worst": worst}
    return found


def compare(paths):
    """Prints the model's distance from the transient and fails past its bound."""
    values = {}
    for path in paths:
        values.update(read_values(path))
    status = 0
    for model_row, result in agreement(values).items():
        bound = AGREEMENT[model_row][1]
        for where, difference in result["differences"].items():
            print(f"{model_row}_difference_db {where} = {difference:+.4f}")
        worst = result["differences"][result["worst"]]
        verdict = "within" if abs(worst) <= bound else "outside"
        print(f"{model_row}: worst {worst:+.2f} dB at {result['worst']}, {verdict} {bound:g} dB")
        status = status or abs(worst) > bound
    return status


# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

MEASURES = {"compression": compression, "iip3": iip3}


def main(arguments):
    if arguments[:1] == ["compare"] and len(arguments) > 1:
        try:
            sys.exit(compare(arguments[1:]))
        except LinearityError as error:
            sys.exit(f"record: {error}")
    if len(arguments) != 2 or arguments[0] not in MEASURES:
        sys.exit("usage: python3 -m linearity.record compression|iip3 DECK\n"
                 "       python3 -m linearity.record compare VALUES.csv...")
    if not os.environ.get("SIGNOFF_DIR"):
        sys.exit("record: SIGNOFF_DIR is not set")
    try:
        found = MEASURES[arguments[0]](pathlib.Path(os.environ["SIGNOFF_DIR"]), ROOT / arguments[1])
    except LinearityError as error:
        sys.exit(f"record: {error}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
