"""Figures of the human-body model bench."""

import numpy as np

from . import figures, raw

# tester relays: the network opens and the supply closes at 2 us
RELEASE = 2e-6
RECOVERY_FROM = RELEASE + 1e-6
RECOVERY_TO = RELEASE + 2e-6


def polarity(level):
    """Sign of the level vector that the deck writes, +1 or -1."""
    level = np.asarray(level, dtype=float)
    if level.size == 0 or not np.all(np.isfinite(level)):
        raise figures.MeasureError("the run holds no level")
    if np.ptp(level) > 1e-9 * np.abs(level).max() or level[0] == 0:
        raise figures.MeasureError(f"the level is not one signed constant ({level.min():g} to {level.max():g} kV)")
    return 1 if level[0] > 0 else -1


def figures_of(time, rail, level, network, clamp, tjrise):
    sign = polarity(level)
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or time[-1] * (1 + 1e-9) < RECOVERY_TO:
        raise figures.MeasureError(f"the run ends at {time[-1]:g} s, before the recovery window's end "
                                   f"at {RECOVERY_TO:g} s")
    rail = np.asarray(rail, dtype=float)
    network = np.asarray(network, dtype=float)

    # A deck that drives the wrong way would still give plausible magnitudes, so the
    # network current must peak with the level's sign.
    event = time <= RELEASE
    strongest = network[event][np.argmax(np.abs(network[event]))]
    if np.sign(strongest) != sign:
        raise figures.MeasureError(f"the network current peaks at {strongest:.3g} A against a level "
                                   f"of sign {sign:+d}")

    # ngspice takes its first point after 0 under uic
    start = time[0]
    return {
        "rail_peak_v": sign * figures.window_max(time, sign * rail, start, RELEASE),
        "current_peak_a": figures.window_max(time, np.abs(network), start, RELEASE),
        "tj_rise_k": figures.window_max(time, tjrise, start, RECOVERY_TO),
        "release_ma": 1e3 * abs(figures.value_at(time, network, RELEASE)),
        "recovery_ic_ua": 1e6 * figures.window_max(time, np.abs(np.asarray(clamp, dtype=float)),
                                                   RECOVERY_FROM, RECOVERY_TO),
    }


def hbm(folder):
    plot = raw.last_plot(folder, "hbm.raw")
    return figures_of(plot["time"], plot["v(vdd)"], plot["v(level)"], plot["inetwork"],
                      plot["iclamp"], plot["tjrise"])
