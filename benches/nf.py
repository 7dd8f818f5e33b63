#!/usr/bin/env python3
# ============================================================================
# nf.py   noise figure from the noise bench log
# ============================================================================

import math
import os
import re
import sys

BOLTZMANN = 1.380649e-23
T0        = 290.0

FIELD = re.compile(r"^\s*(inoise|rsource)_(\w+)\s*=\s*(.*?)\s*$")


def fail(message):
    sys.exit(f"nf.py: {message}")


# ----------------------------------------------------------------------------
# Log
# ----------------------------------------------------------------------------

def read_log(path):
    try:
        with open(path) as log:
            text = log.read()
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")

    # A log cut mid-line can still end in a number (1.234e-0 of 1.234e-09),
    # so only a log whose last line is complete is read.
    if not text.endswith("\n"):
        fail(f"{path} is empty or ends mid-line")

    fields = {"inoise": {}, "rsource": {}}
    for number, line in enumerate(text.splitlines(), 1):
        match = FIELD.match(line)
        if not match:
            continue
        kind, tag, value = match.groups()
        if tag in fields[kind]:
            fail(f"{path}:{number}: {kind}_{tag} given twice")
        try:
            fields[kind][tag] = float(value)
        except ValueError:
            fail(f"{path}:{number}: {kind}_{tag} is not a number: {value!r}")
    return fields["inoise"], fields["rsource"]


# ----------------------------------------------------------------------------
# Noise figure
# ----------------------------------------------------------------------------

# The bench's source resistor is noiseless, so its 4kT0Rs is added here and
# the source stays at 290 K whatever the corner temperature.
def noise_figure_db(inoise, rsource):
    return 10 * math.log10(1 + inoise**2 / (4 * BOLTZMANN * T0 * rsource))


def main(arguments):
    if len(arguments) > 1:
        fail("usage: nf.py [LOG]")
    if arguments:
        path = arguments[0]
    elif os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
    else:
        fail("no log given and SIGNOFF_DIR is not set")

    inoise, rsource = read_log(path)

    missing = [f"rsource_{tag}" for tag in inoise if tag not in rsource]
    missing += [f"inoise_{tag}" for tag in rsource if tag not in inoise]
    if missing:
        fail(f"{path}: no {', '.join(missing)}")
    if "50" not in inoise:
        fail(f"{path}: no inoise_50")

    figures = {}
    for tag in sorted(inoise, key=lambda tag: tag != "50"):
        if not (math.isfinite(rsource[tag]) and rsource[tag] > 0):
            fail(f"{path}: rsource_{tag} = {rsource[tag]} is not a positive resistance")
        if not (math.isfinite(inoise[tag]) and inoise[tag] >= 0):
            fail(f"{path}: inoise_{tag} = {inoise[tag]} is not a noise density")
        name = "nf_db" if tag == "50" else f"nf_{tag}_db"
        figures[name] = noise_figure_db(inoise[tag], rsource[tag])

    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
