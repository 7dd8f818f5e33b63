# ============================================================================
# gather.py   Touchstone views of the last sign-off run
# ============================================================================

import json
import pathlib
import shutil
import sys
import tomllib

from model import macro, noise
from model.bench import VIEW_MODES, VIEW_NAME

BENCH = "model_noise"


class GatherError(ValueError):
    pass


def corners(config):
    """Corner names of a signoff configuration and the files it includes."""
    config = pathlib.Path(config)
    try:
        data = tomllib.loads(config.read_text())
    except (OSError, tomllib.TOMLDecodeError) as failure:
        raise GatherError(f"cannot read {config}: {failure}") from None
    found = [corner["name"] for corner in data.get("corner", [])]
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        found += corners(include)
    return found


# signoff keeps each run of a command bench in spec/BENCH/CORNER of its out
# folder, and writes report.json there only at the end of a whole run, so a
# folder that `signoff sim` left has none.
def views(config, run):
    """Path of every view of the run, each checked for its noise block."""
    run = pathlib.Path(run)
    report = run / "report.json"
    try:
        json.loads(report.read_text())
    except (OSError, ValueError):
        raise GatherError(f"{report} is missing or unreadable, so {run} holds no sign-off run") from None

    names = corners(config)
    if not names:
        raise GatherError(f"{config} names no corner")
    found = []
    for corner in names:
        for mode in VIEW_MODES:
            path = run / "spec" / BENCH / corner / VIEW_NAME.format(mode=mode, corner=corner)
            if not path.is_file():
                raise GatherError(f"{path} is missing")
            macro.read_touchstone(path, grid=macro.SWEEP, noise_grid=noise.NOISE_GRID)
            found.append(path)
    return found


def main(arguments=sys.argv[1:]):
    if len(arguments) != 3:
        sys.exit("usage: python3 -m views.gather CONFIG RUN_FOLDER OUT_FOLDER")
    config, run, out = arguments
    try:
        paths = views(config, run)
    except (GatherError, macro.ReadError) as error:
        sys.exit(f"gather: {error}")
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    for path in paths:
        shutil.copy2(path, out / path.name)
    print(f"gather: {len(paths)} Touchstone views with their noise blocks from {run} in {out}")


if __name__ == "__main__":
    main()
