# ============================================================================
# board.py   antenna-side board match as a two-port
# ============================================================================

import pathlib
from dataclasses import dataclass

import numpy as np

from model import spice
from model.twoport import cascade, network, output_impedance, series, shunt

ROOT     = pathlib.Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "benches" / "fixtures.spice"
DESIGN   = 2.44e9
Z0       = 50.0


# ----------------------------------------------------------------------------
# Board match
# ----------------------------------------------------------------------------

# The coils' series resistance is fixed at the design frequency, as in
# spice/coil.spice, and so is the board capacitor's.
@dataclass(frozen=True)
class Board:
    gate_coil:         float
    gate_coil_quality: float
    board_cap:         float
    board_cap_quality: float
    pad_cap:           float

    @classmethod
    def from_fixtures(cls, path=FIXTURES):
        return cls(**spice.required(path, cls.__dataclass_fields__))

    def gate_coil_impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        return 2 * np.pi * DESIGN * self.gate_coil / self.gate_coil_quality + 1j * omega * self.gate_coil

    def shunt_admittance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        loss = 1 / (2 * np.pi * DESIGN * self.board_cap * self.board_cap_quality)
        return 1 / (loss + 1 / (1j * omega * self.board_cap))

    def abcd(self, frequency):
        """Source side to the RFIN pin, pad excluded (the macro's plane holds it)."""
        return cascade(shunt(self.shunt_admittance(frequency)),
                       series(self.gate_coil_impedance(frequency)))

    def network(self, frequency):
        return network(self.abcd(frequency), frequency, name="board")

    def source_impedance(self, frequency, source=Z0):
        """Impedance that a source of the given impedance presents at RFIN."""
        return output_impedance(self.abcd(frequency), source)
