# ============================================================================
# pins.py   blackbox pins against the macro's LEF abstract
# ============================================================================

import pathlib
import re
import sys

DIRECTIONS = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
NET_TYPES  = ("wire", "tri", "logic", "interconnect")
IDENTIFIER = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")


class PinError(ValueError):
    pass


# ----------------------------------------------------------------------------
# SystemVerilog blackbox
# ----------------------------------------------------------------------------

def blackbox_pins(path, module):
    """Port name and LEF direction of MODULE's ANSI port list, in order."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise PinError(f"cannot read {path}: {failure.strerror}") from None
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)

    match = re.search(rf"\bmodule\s+{re.escape(module)}\s*\((.*?)\)\s*;", text, re.S)
    if not match:
        raise PinError(f"{path}: no module {module} with a port list")
    pins, direction = {}, None
    for item in match.group(1).split(","):
        words = item.split()
        if words and words[0] in DIRECTIONS:
            direction, words = words[0], words[1:]
        if words and words[0] in NET_TYPES:
            words = words[1:]
        if direction is None or len(words) != 1 or not IDENTIFIER.match(words[0]):
            raise PinError(f"{path}: cannot read port {' '.join(item.split())!r} of {module}")
        if words[0] in pins:
            raise PinError(f"{path}: port {words[0]} is repeated")
        pins[words[0]] = DIRECTIONS[direction]
    return pins


# ----------------------------------------------------------------------------
# LEF abstract
# ----------------------------------------------------------------------------
# One statement a line, as Magic writes it. A pin's DIRECTION is optional in
# LEF, and only its first word is kept, so OUTPUT TRISTATE counts as OUTPUT.

def lef_pins(path, macro):
    """Pin name and direction (None where LEF gives none) of MACRO."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise PinError(f"cannot read {path}: {failure.strerror}") from None

    pins, inside, pin, ended = {}, False, None, False
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        if not inside:
            if words[:2] == ["MACRO", macro]:
                if ended:
                    raise PinError(f"{path}:{number}: second MACRO {macro}")
                inside = True
            continue
        if pin is None:
            if words[:2] == ["END", macro]:
                inside, ended = False, True
            elif words[0] == "PIN":
                if len(words) != 2:
                    raise PinError(f"{path}:{number}: cannot read {line.strip()!r}")
                pin = words[1]
                if pin in pins:
                    raise PinError(f"{path}:{number}: pin {pin} is repeated")
                pins[pin] = None
            continue
        if words[:2] == ["END", pin]:
            pin = None
        elif words[0] == "DIRECTION":
            if len(words) < 3 or words[-1] != ";":
                raise PinError(f"{path}:{number}: cannot read {line.strip()!r}")
            pins[pin] = words[1]

    if inside or pin is not None:
        raise PinError(f"{path}: MACRO {macro} has no END, so the file is cut short")
    if not ended:
        raise PinError(f"{path}: no MACRO {macro}")
    if not pins:
        raise PinError(f"{path}: MACRO {macro} has no pins")
    return pins


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def differences(blackbox, lef):
    """Each way in which the LEF's pins differ from the blackbox's."""
    found = []
    for name in blackbox:
        if name not in lef:
            found.append(f"{name} is in the blackbox and not in the LEF")
        elif lef[name] is not None and lef[name] != blackbox[name]:
            found.append(f"{name} is {blackbox[name]} in the blackbox and {lef[name]} in the LEF")
    found += [f"{name} is in the LEF and not in the blackbox" for name in lef if name not in blackbox]
    return found


def main(arguments=sys.argv[1:]):
    if len(arguments) != 2:
        sys.exit("usage: python3 -m views.pins BLACKBOX.sv MACRO.lef")
    blackbox_path, lef_path = map(pathlib.Path, arguments)
    module = blackbox_path.stem
    try:
        blackbox = blackbox_pins(blackbox_path, module)
        lef = {name: None if direction is None else direction.upper()
               for name, direction in lef_pins(lef_path, module).items()}
    except PinError as error:
        sys.exit(f"pins: {error}")

    found = differences(blackbox, lef)
    if found:
        print("\n".join(f"pins: {line}" for line in found), file=sys.stderr)
        sys.exit(f"pins: {blackbox_path} and {lef_path} differ")
    compared = sum(direction is not None for direction in lef.values())
    print(f"pins: {module} has the same {len(blackbox)} pins in {blackbox_path} and {lef_path}, "
          f"{compared} of them with a direction in the LEF")


if __name__ == "__main__":
    main()
