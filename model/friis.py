# ============================================================================
# friis.py   receiver noise factor with the given mixer
# ============================================================================

from dataclasses import dataclass

import numpy as np

from model import spice
from model.board import FIXTURES
from model.noise import BOLTZMANN, T0
from model.twoport import Z0, available_gain, output_impedance


# ----------------------------------------------------------------------------
# Cascade
# ----------------------------------------------------------------------------

def cascade(stages):
    """F of (F, available gain) stages in order, the first facing the source."""
    total, gain = 0.0, 1.0
    for index, (factor, stage_gain) in enumerate(stages):
        total = total + (factor if index == 0 else (factor - 1) / gain)
        gain = gain * stage_gain
    return total


# ----------------------------------------------------------------------------
# Mixer
# ----------------------------------------------------------------------------
# F = 1 + (en^2 + in^2 |Zs|^2) / (4 k T0 Re(Zs)), en and in not correlated.
# The mixer's gate is capacitive and voltage driven, so its F is taken at
# the LNA's own output impedance and the LNA's gain is the available gain
# into it. F at the mixer's input impedance, or a gain into 50 ohm, has no
# meaning for this stage.

@dataclass(frozen=True)
class Mixer:
    voltage_noise: float
    current_noise: float

    @classmethod
    def from_fixtures(cls, path=FIXTURES):
        values = spice.required(path, ["mixer_en", "mixer_in"])
        return cls(voltage_noise=values["mixer_en"], current_noise=values["mixer_in"])

    def factor(self, source):
        source = np.asarray(source, dtype=complex)
        power = self.voltage_noise ** 2 + self.current_noise ** 2 * np.abs(source) ** 2
        return 1 + power / (4 * BOLTZMANN * T0 * source.real)


# ----------------------------------------------------------------------------
# Receiver
# ----------------------------------------------------------------------------

def receiver(lna, lna_factor, mixer, source=Z0):
    """F of the LNA (ABCD from the source to RFOUT, no mixer) and the mixer."""
    output = output_impedance(lna, source)
    gain = available_gain(lna, source)
    return cascade([(lna_factor, gain), (mixer.factor(output), 1.0)])
