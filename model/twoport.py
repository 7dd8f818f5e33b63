# ============================================================================
# twoport.py   ABCD algebra, available gain and port impedances
# ============================================================================

import numpy as np
import skrf

Z0 = 50.0


# ----------------------------------------------------------------------------
# Elements and cascades
# ----------------------------------------------------------------------------

def series(impedance):
    impedance = np.atleast_1d(np.asarray(impedance, dtype=complex))
    abcd = np.zeros((len(impedance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1
    abcd[:, 0, 1] = impedance
    abcd[:, 1, 1] = 1
    return abcd


def shunt(admittance):
    admittance = np.atleast_1d(np.asarray(admittance, dtype=complex))
    abcd = np.zeros((len(admittance), 2, 2), dtype=complex)
    abcd[:, 0, 0] = 1
    abcd[:, 1, 0] = admittance
    abcd[:, 1, 1] = 1
    return abcd


def cascade(*stages):
    total = stages[0]
    for stage in stages[1:]:
        total = total @ stage
    return total


# ----------------------------------------------------------------------------
# scikit-rf
# ----------------------------------------------------------------------------

def network(abcd, frequency, name=""):
    frequency = skrf.Frequency.from_f(np.atleast_1d(frequency), unit="Hz")
    return skrf.Network(frequency=frequency, s=skrf.network.a2s(abcd, Z0), z0=Z0, name=name)


def abcd(network):
    return network.a


# ----------------------------------------------------------------------------
# Terminated two-port
# ----------------------------------------------------------------------------
# A, B, C and D relate port 1 to port 2 with I2 flowing out of port 2:
# V1 = A V2 + B I2, I1 = C V2 + D I2.

def _parts(abcd):
    abcd = np.asarray(abcd, dtype=complex)
    return abcd[..., 0, 0], abcd[..., 0, 1], abcd[..., 1, 0], abcd[..., 1, 1]


def output_impedance(abcd, source):
    """Impedance looking back into port 2 with SOURCE on port 1."""
    a, b, c, d = _parts(abcd)
    return (d * source + b) / (c * source + a)


def input_impedance(abcd, load):
    """Impedance looking into port 1 with LOAD on port 2."""
    a, b, c, d = _parts(abcd)
    return (a * load + b) / (c * load + d)


def open_voltage(abcd, source):
    """Open-circuit voltage at port 2 over the source EMF."""
    a, b, c, d = _parts(abcd)
    return 1 / (a + c * source)


def voltage_transfer(abcd, source, load):
    """Voltage across LOAD at port 2 over the source EMF."""
    a, b, c, d = _parts(abcd)
    return load / (a * load + b + source * (c * load + d))


def available_gain(abcd, source):
    """Power available at port 2 over the power available from SOURCE."""
    output = output_impedance(abcd, source)
    return np.abs(open_voltage(abcd, source)) ** 2 * np.real(source) / np.real(output)
