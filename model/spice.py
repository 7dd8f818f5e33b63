# ============================================================================
# spice.py   SPICE numbers and parameters read from project netlists
# ============================================================================

import re

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$",
                    re.IGNORECASE)


def number(text):
    """A SPICE number such as 8.5n, 1.1p, 2.44e9 or 20meg."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    value, suffix = match.groups()
    return float(value) * SCALE.get((suffix or "").lower(), 1.0)


def parameters(path):
    """Every plain `.param name = number` of a netlist file, by name."""
    found = {}
    for line in open(path):
        match = re.match(r"^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.IGNORECASE)
        if match:
            name, value = match.groups()
            try:
                found[name.lower()] = number(value)
            except ValueError:
                continue
    return found


def required(path, names):
    """The named `.param`s of a netlist file; each one must be there."""
    values = parameters(path)
    missing = [name for name in names if name not in values]
    if missing:
        raise ValueError(f"{path}: no .param {', '.join(missing)}")
    return {name: values[name] for name in names}


def instance(path, name):
    """The fields of one instance line, with its key=value pairs, by name."""
    for line in open(path):
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            nodes = [field for field in fields[1:] if "=" not in field]
            return nodes, {key.lower(): value for key, value in values.items()}
    raise KeyError(f"{path}: no instance {name}")
