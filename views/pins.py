# ============================================================================
# pins.py   blackbox pins against the LEF abstract and symbol
# ============================================================================

import pathlib
import re
import sys

DIRECTIONS        = {"input": "INPUT", "output": "OUTPUT", "inout": "INOUT"}
SYMBOL_DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "inout": "INOUT"}
NET_TYPES         = ("wire", "tri", "logic", "interconnect")
IDENTIFIER        = re.compile(r"^[A-Za-z_][A-Za-z0-9_$]*$")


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
# xschem symbol
# ----------------------------------------------------------------------------
# Each record starts with a one-letter tag, and its fields in braces may span
# lines. A pin is a box on layer 5 with name and dir among its attributes,
# and the pins' order in the file is the port order of the symbol's netlist
# line.

def symbol_records(path, text):
    """Tag and text of each record, failing on a record cut short."""
    records, index = [], 0
    while index < len(text):
        if text[index].isspace():
            index += 1
            continue
        start, depth = index, 0
        while index < len(text):
            character = text[index]
            if character == "\\":
                index += 2
                continue
            if character == "{":
                depth += 1
            elif character == "}":
                depth -= 1
            elif character == "\n" and depth == 0:
                break
            index += 1
        if depth != 0:
            line = text.count("\n", 0, start) + 1
            raise PinError(f"{path}:{line}: record has no closing brace, so the file is cut short")
        records.append((text[start], text[start:index]))
    return records


def symbol_pins(path):
    """Pin name and LEF direction of an xschem symbol, in order."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as failure:
        raise PinError(f"cannot read {path}: {failure.strerror}") from None
    except UnicodeDecodeError:
        raise PinError(f"cannot read {path}: it is not text") from None
    if not text.startswith("v {xschem"):
        raise PinError(f"{path}: no xschem header, so it is no symbol")

    records = symbol_records(path, text)
    if not any(tag == "K" and "type=subcircuit" in record for tag, record in records):
        raise PinError(f"{path}: no K record of type subcircuit")
    pins = {}
    for tag, record in records:
        if tag != "B" or record.split()[1:2] != ["5"]:
            continue
        attributes = dict(re.findall(r"(\w+)=(\S+?)(?=[\s}])", record[record.find("{"):]))
        name, direction = attributes.get("name"), attributes.get("dir")
        if name is None or direction not in SYMBOL_DIRECTIONS or not IDENTIFIER.match(name):
            raise PinError(f"{path}: cannot read pin {' '.join(record.split())!r}")
        if name in pins:
            raise PinError(f"{path}: pin {name} is repeated")
        pins[name] = SYMBOL_DIRECTIONS[direction]
    if not pins:
        raise PinError(f"{path}: the symbol has no pins")
    return pins


# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

def differences(blackbox, other, view="LEF"):
    """Each way in which another view's pins differ from the blackbox's. A
    direction of None (a LEF pin without one) is held to the name only."""
    found = []
    for name in blackbox:
        if name not in other:
            found.append(f"{name} is in the blackbox and not in the {view}")
        elif other[name] is not None and other[name] != blackbox[name]:
            found.append(f"{name} is {blackbox[name]} in the blackbox and {other[name]} in the {view}")
    found += [f"{name} is in the {view} and not in the blackbox" for name in other if name not in blackbox]
    return found


# A symbol's pin order is its netlist's port order, so it must be the
# blackbox's. The LEF has no port order.
def order_difference(blackbox, symbol):
    if set(symbol) != set(blackbox) or list(symbol) == list(blackbox):
        return []
    return [f"the symbol's pin order {' '.join(symbol)} is not the blackbox's {' '.join(blackbox)}"]


def main(arguments=sys.argv[1:]):
    if len(arguments) != 3:
        sys.exit("usage: python3 -m views.pins BLACKBOX.sv MACRO.lef SYMBOL.sym")
    blackbox_path, lef_path, symbol_path = map(pathlib.Path, arguments)
    module = blackbox_path.stem
    try:
        blackbox = blackbox_pins(blackbox_path, module)
        lef = {name: None if direction is None else direction.upper()
               for name, direction in lef_pins(lef_path, module).items()}
        symbol = symbol_pins(symbol_path)
    except PinError as error:
        sys.exit(f"pins: {error}")

    found = (differences(blackbox, lef) + differences(blackbox, symbol, "symbol")
             + order_difference(blackbox, symbol))
    if found:
        print("\n".join(f"pins: {line}" for line in found), file=sys.stderr)
        sys.exit(f"pins: {blackbox_path}, {lef_path} and {symbol_path} differ")
    compared = sum(direction is not None for direction in lef.values())
    print(f"pins: {module} has the same {len(blackbox)} pins in {blackbox_path}, {lef_path} and "
          f"{symbol_path}, {compared} of them with a direction in the LEF")


if __name__ == "__main__":
    main()
