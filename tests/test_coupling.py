import numpy as np
import pytest

from katydid import sweeps


class RampRun:
    """Stands in for a run folder: gives back one plot of the current into B2 under the ramp."""

    def __init__(self, capacitance, stop=1e-6, offset=0.0):
        time = np.linspace(0, stop, 101)
        # the charging current, with a settling blip at the ramp's start that must not count
        self.plot = {"time": time, "icouple": capacitance * sweeps.COUPLING_SLOPE * (time > 0) + offset
                     + 5e-6 * np.exp(-time / 20e-9)}

    def simulate(self, name, title, body, macro=True):
        assert "katydid_drive" in body and not macro
        return [self.plot]


@pytest.mark.parametrize("capacitance", [2e-12, 0.9e-12])
def test_coupling_of_known_capacitor(capacitance):
    assert sweeps.coupling(RampRun(capacitance)) == pytest.approx(capacitance, rel=1e-6)


def test_coupling_of_a_ramp_that_stopped_early_fails():
    with pytest.raises(sweeps.SimulationError):
        sweeps.coupling(RampRun(2e-12, stop=0.3e-6))


def test_coupling_with_the_current_reversed_fails():
    with pytest.raises(sweeps.SimulationError):
        sweeps.coupling(RampRun(-2e-12))
