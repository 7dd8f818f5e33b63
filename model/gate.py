# ============================================================================
# gate.py   gate resistance of M1 and its noise
# ============================================================================

import os
import pathlib
import re
from dataclasses import dataclass

import numpy as np

from model import spice
from model.board import DESIGN
from model.noise import T0, NoiseParameters, db

ROOT     = pathlib.Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "benches" / "fixtures.spice"
MACRO    = ROOT / "spice" / "cicada_lna.spice"

CELL      = "cicada_macro"
GATE_NET  = "gate"
ROUTE_CAP = "Croute_in"


def tech_file():
    return pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"


# ----------------------------------------------------------------------------
# Drawn fingers
# ----------------------------------------------------------------------------

# xschem writes the junction areas as quoted expressions with spaces in them,
# so each quoted value is closed up before the line is split.
QUOTED = re.compile(r"'[^']*'")


def _lines(path):
    """Netlist lines with continuations joined, comments dropped and quoted values closed up."""
    joined = []
    for line in open(path):
        line = QUOTED.sub(lambda match: match.group(0).replace(" ", ""), line.strip())
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def fingers(netlist, subckt=CELL, gate=GATE_NET):
    """(width, length) of every transistor finger of SUBCKT whose gate is GATE."""
    found, inside, seen = [], False, False
    for line in _lines(netlist):
        fields = line.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1].lower() == subckt.lower()
            seen = seen or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or keyword[0] not in "xm":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        values = {key.lower(): value for key, value in
                  (field.split("=", 1) for field in fields[1:] if "=" in field)}
        if len(nodes) != 5 or "fet" not in nodes[-1].lower() or nodes[1].lower() != gate.lower():
            continue
        try:
            width, length = spice.number(values["w"]), spice.number(values["l"])
        except KeyError as missing:
            raise ValueError(f"{netlist}: {fields[0]} has no {missing.args[0]}") from None
        count = int(spice.number(values.get("nf", "1")))
        multiplier = int(spice.number(values.get("m", "1")))
        found.extend([(width / count, length)] * (count * multiplier))
    if not seen:
        raise ValueError(f"{netlist}: no subckt {subckt}")
    if not found:
        raise ValueError(f"{netlist}: no transistor of {subckt} has its gate on {gate}")
    return found


# ----------------------------------------------------------------------------
# Poly resistance
# ----------------------------------------------------------------------------
# The first extract style of the tech file is the nominal one. Its values are
# in milliohm per square and milliohm per contact.

SHEET   = re.compile(r"^\s*resist\s+\(allpolynonres\)/active\s+(\d+(?:\.\d*)?)\s*$")
CONTACT = re.compile(r"^\s*contact\s+pc,xpc\s+(\d+(?:\.\d*)?)\s*$")


def poly_resistance(tech=None):
    """Nominal poly sheet resistance (ohm/sq) and poly contact resistance (ohm)."""
    tech = tech or tech_file()
    sheet = contact = None
    for line in open(tech):
        if sheet is None and (match := SHEET.match(line)):
            sheet = float(match.group(1)) / 1000
        if contact is None and (match := CONTACT.match(line)):
            contact = float(match.group(1)) / 1000
    if sheet is None or contact is None:
        raise ValueError(f"{tech}: no poly sheet or poly contact resistance")
    return sheet, contact


# ----------------------------------------------------------------------------
# Gate resistance
# ----------------------------------------------------------------------------
# Each finger of the stacked row is a poly bar contacted once, at its end on
# the input gate bar, because the cascode gates hold the other end. Its
# distributed part is then Rsh W / (3 L) in series with one contact. The
# sheet resistance is nominal at every corner, and the kit's rgatemod = 0
# leaves it out of every simulation.

@dataclass(frozen=True)
class GateResistance:
    resistance:  float
    capacitance: float

    @classmethod
    def from_layout(cls, netlist=None, tech=None, fixtures=FIXTURES, macro=MACRO):
        netlist = netlist or os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise ValueError("no extracted netlist given and SIGNOFF_NETLIST is not set")
        sheet, contact = poly_resistance(tech)
        conductance = sum(1 / finger_resistance(width, length, sheet, contact)
                          for width, length in fingers(netlist))
        return cls(resistance=1 / conductance, capacitance=shunt_capacitance(fixtures, macro))

    def admittance(self, frequency=DESIGN):
        return 2j * np.pi * frequency * self.capacitance

    # dF(Zs) = Rg (T / T0) |1 + Yp Zs|^2 / Re(Zs), a series voltage at the gate
    # seen through the shunt capacitance at RFIN.
    def excess_factor(self, source, kelvin, frequency=DESIGN):
        source = np.asarray(source, dtype=complex)
        return (self.resistance * kelvin / T0 * np.abs(1 + self.admittance(frequency) * source) ** 2
                / source.real)

    def folded(self, parameters, kelvin, frequency=DESIGN):
        """The macro's noise parameters with the gate resistance added."""
        rg = self.resistance * kelvin / T0
        yp = self.admittance(frequency)
        cvv, civ, cii = parameters.correlation()
        return NoiseParameters.from_correlation(cvv + rg, civ + yp * rg, cii + abs(yp) ** 2 * rg)

    def term_db(self, parameters, source, kelvin, frequency=DESIGN):
        """The rise in NF at an RFIN-plane source that the gate resistance gives."""
        bare = parameters.factor(source)
        return db(bare + self.excess_factor(source, kelvin, frequency)) - db(bare)


def finger_resistance(width, length, sheet, contact):
    return sheet * width / (3 * length) + contact


def shunt_capacitance(fixtures=FIXTURES, macro=MACRO):
    """Pad and input route capacitance at RFIN."""
    pad = spice.required(fixtures, ["pad_cap"])["pad_cap"]
    nodes, _ = spice.instance(macro, ROUTE_CAP)
    return pad + spice.number(nodes[-1])
