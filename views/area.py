# ============================================================================
# area.py   macro area against its leaves, from sign-off
# ============================================================================

import json
import pathlib
import sys

MACRO     = "cicada_macro"
LEAVES    = ("cicada_core", "mode_driver", "cicada_load", "bias_iso")
MOST      = 1.2
REPORTS   = ("cicada_macro", "cicada_core", "mode_driver")


class AreaError(ValueError):
    pass


def figures(run):
    """Every area_um2 figure of the sign-off reports under RUN."""
    found = {}
    for config in REPORTS:
        path = pathlib.Path(run) / config / "report.json"
        try:
            report = json.loads(path.read_text())
        except OSError as failure:
            raise AreaError(f"cannot read {path}: {failure.strerror}") from None
        except json.JSONDecodeError as failure:
            raise AreaError(f"{path}: not a report ({failure.msg})") from None
        for name, value in report.get("figures", {}).items():
            cell, _, figure = name.partition(".")
            if figure == "area_um2":
                found[cell] = float(value)
    return found


def ratio(run):
    """Macro area over the sum of its leaves' areas."""
    areas = figures(run)
    missing = [cell for cell in (MACRO, *LEAVES) if cell not in areas]
    if missing:
        raise AreaError(f"no area figure for {', '.join(missing)} under {run}")
    leaves = sum(areas[cell] for cell in LEAVES)
    if leaves <= 0:
        raise AreaError("the leaves' areas add up to nothing")
    return areas[MACRO], leaves, areas[MACRO] / leaves


def main(arguments=sys.argv[1:]):
    if len(arguments) != 1:
        sys.exit("usage: python3 -m views.area RUN_FOLDER")
    try:
        macro, leaves, value = ratio(arguments[0])
    except AreaError as error:
        sys.exit(f"area: {error}")
    print(f"area: macro {macro:.0f} um2, leaves {leaves:.0f} um2, ratio {value:.3f} (at most {MOST})")
    if value > MOST:
        sys.exit(f"area: the macro is {value:.3f} times its leaves, more than {MOST}")


if __name__ == "__main__":
    main()
