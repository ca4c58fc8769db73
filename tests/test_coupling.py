import numpy as np
import pytest

from katydid import sweeps


class RampRun:
    """Stands in for a run folder: gives back one plot of the currents into B2 and BASE under the ramp."""

    def __init__(self, b2, base, stop=1e-6):
        time = np.linspace(0, stop, 101)

        # the charging current, with a settling blip at the ramp's start that must not count
        def charging(capacitance):
            return capacitance * sweeps.COUPLING_SLOPE * (time > 0) + 5e-6 * np.exp(-time / 20e-9)

        self.plot = {"time": time, "icouple": charging(b2), "ibase": charging(base)}

    def simulate(self, name, title, body, macro=True):
        assert "katydid_drive" in body and "katydid_trigger" in body and not macro
        return [self.plot]


@pytest.mark.parametrize("b2, base", [(2e-12, 0.3e-12), (0.9e-12, 1.7e-12)])
def test_couplings_of_known_capacitors_are_told_apart(b2, base):
    assert sweeps.coupling(RampRun(b2, base)) == pytest.approx((b2, base), rel=1e-6)


def test_coupling_of_a_ramp_that_stopped_early_fails():
    with pytest.raises(sweeps.SimulationError):
        sweeps.coupling(RampRun(2e-12, 0.3e-12, stop=0.3e-6))


@pytest.mark.parametrize("b2, base", [(-2e-12, 0.3e-12), (2e-12, -0.3e-12)])
def test_coupling_with_a_current_reversed_fails(b2, base):
    with pytest.raises(sweeps.SimulationError, match="B2" if b2 < 0 else "BASE"):
        sweeps.coupling(RampRun(b2, base))
