# ============================================================================
# test_friis.py   Friis cascade and the given mixer
# ============================================================================

import math

import pytest

from model import friis, noise
from model.twoport import available_gain, output_impedance, series


def db(factor):
    return 10 * math.log10(factor)


# ----------------------------------------------------------------------------
# Cascade
# ----------------------------------------------------------------------------

# F = 2, G = 10 and F = 5, G = 4, in both orders.
def test_cascade_in_both_orders():
    quiet, loud = (2.0, 10.0), (5.0, 4.0)
    forward = friis.cascade([quiet, loud])
    backward = friis.cascade([loud, quiet])
    assert forward == pytest.approx(2.4, rel=1e-12)
    assert backward == pytest.approx(5.25, rel=1e-12)
    assert forward != pytest.approx(backward)


def test_cascade_of_three():
    assert friis.cascade([(2.0, 10.0), (5.0, 4.0), (3.0, 1.0)]) == pytest.approx(2.45, rel=1e-12)


# ----------------------------------------------------------------------------
# Mixer
# ----------------------------------------------------------------------------

def test_mixer_voltage_noise_at_50_ohm():
    mixer = friis.Mixer(voltage_noise=2.68e-9, current_noise=0.0)
    assert db(mixer.factor(50.0)) == pytest.approx(10.0, abs=0.02)


# 1 pA/sqrt(Hz) from 1 kohm: 1 + 1e-18 / (4 k T0 1000).
def test_mixer_current_noise_grows_with_source():
    mixer = friis.Mixer(voltage_noise=0.0, current_noise=1e-12)
    assert mixer.factor(1000.0) == pytest.approx(1.062441, rel=1e-5)
    assert mixer.factor(1000.0) > mixer.factor(50.0)


def test_mixer_from_fixtures():
    mixer = friis.Mixer.from_fixtures()
    assert mixer.voltage_noise == pytest.approx(2.68e-9)
    assert mixer.current_noise == pytest.approx(1e-12)


def test_mixer_without_fixtures_fails(tmp_path):
    fixtures = tmp_path / "fixtures.spice"
    fixtures.write_text(".param mixer_en = 2.68n\n")
    with pytest.raises(ValueError):
        friis.Mixer.from_fixtures(fixtures)


# ----------------------------------------------------------------------------
# Receiver
# ----------------------------------------------------------------------------

# A 50 ohm series LNA from 50 ohm: Zout = 100 ohm, G_A = 1/2, and the mixer
# is taken at 100 ohm, not at 50 ohm.
def test_receiver_takes_mixer_at_lna_output():
    lna = series(50.0)
    mixer = friis.Mixer(voltage_noise=2.68e-9, current_noise=0.0)
    assert output_impedance(lna, 50.0)[0] == pytest.approx(100.0)
    assert available_gain(lna, 50.0)[0] == pytest.approx(0.5)

    expected = 2.0 + (2.68e-9 ** 2 / (4 * noise.BOLTZMANN * noise.T0 * 100.0)) / 0.5
    assert friis.receiver(lna, 2.0, mixer)[0] == pytest.approx(expected, rel=1e-12)
    assert friis.receiver(lna, 2.0, mixer)[0] != pytest.approx(2.0 + (mixer.factor(50.0) - 1) / 0.5)
