"""TLP bench: the macro's pulsed I-V ladder at the corner, its figures and the ladder as CSV."""

import collections
import csv
import os
import sys

import numpy as np

from . import figures, raw, sweeps

# pulse: 2 ns edges, 100 ns flat from 50 Ohm, then the rail held at the supply
SOURCE_OHMS = 50
PULSE_END = 102e-9
WINDOW = (70e-9, 90e-9)
RELEASE_FROM = PULSE_END + 1e-6
RUN_END = PULSE_END + 1.1e-6

# target currents, geometric from 0.1 mA to 2 A in 15 steps, with the steps above 0.5 A halved
# so that four levels fall in the on-resistance's range
LADDER_LOW = 1e-4
LADDER_HIGH = 2.0
LADDER_STEPS = 15
DENSE_FROM = 0.5

# the rail guessed for the top level, before any level is measured
TOP_RAIL_V = 5.0

# figures
RAIL_AT = (("rail_1ma_v", 1e-3), ("rail_10ma_v", 1e-2))
ON_RANGE = (0.5, 1.5)
ON_LEVELS = 3
RISE_LIMIT_K = 100.0

RAW = "tlp.raw"
CSV = "tlp.csv"

Level = collections.namedtuple("Level", "open_v rail_v current_a rise_k release_a")


def targets():
    """Target currents of the ladder, highest first, in the order the deck runs them."""
    base = np.geomspace(LADDER_LOW, LADDER_HIGH, LADDER_STEPS + 1)
    middles = [np.sqrt(lower * upper) for lower, upper in zip(base[:-1], base[1:]) if lower >= DENSE_FROM]
    return sorted(list(base) + middles, reverse=True)


def deck(hold_v):
    """The whole ladder as one deck, one level after another."""
    devices = " ".join(sweeps.DEVICES)
    thermal = " ".join(f"v({_thermal_node(device)})" for device in sweeps.DEVICES)
    ladder = " ".join(f"{target:.6g}" for target in targets())
    return f"""
.param vopen = {TOP_RAIL_V + SOURCE_OHMS * LADDER_HIGH}

* pulse source
VPULSE PULSE 0 PULSE(0 {{vopen}} 0 2n 2n 100n 10u)
RPULSE PULSE VDD {SOURCE_OHMS}
CDEC VDD 0 100p

* rail supply
* A relay closes on the pulse's fall, swept on a log scale from 1 nS to 1 kS, so that the supply
* sinks as well as sources and takes the rail straight from the clamp's level to its own.
VHOLD HOLD 0 {hold_v}
VCLOSE CLOSE 0 PWL(0 -9 {PULSE_END:.6g} -9 {PULSE_END + 2e-9:.6g} 3)
BHOLD VDD HOLD I = v(vdd, hold) * pow(10, v(close))

XDUT VDD 0 katydid

* time grid through both edges
* Breakpoints every 10 ps for 5 ns from each edge, as in the discharge bench, because a 2 A level
* can otherwise step into the array's turn-on and stop.
VRISE RISE 0 PULSE(0 1 0 10p 10p 10p 40p 125)
RRISE RISE 0 1k
VFALL FALL 0 PULSE(0 1 {PULSE_END:.6g} 10p 10p 10p 40p 125)
RFALL FALL 0 1k

.control
set appendwrite
set devices = ( {devices} )
set thermal = ( {thermal} )

* open-circuit levels
* Each level is set for its target current on the chord through the last two levels. Below a few
* milliamperes the rail moves far more than the 50 Ohm drop, so no fixed table reaches 0.1 mA at
* every corner. Because the curve is concave, the chord may overshoot a target but never sets a
* level below the clamp's own rail.
set rail = {TOP_RAIL_V}
set current = 0
set ohms = 0
foreach target {ladder}
  let level = $rail + $ohms * ($target - $current) + {SOURCE_OHMS} * $target
  alterparam vopen = $&level
  reset

  * a reset drops the save list
  save v(vdd) v(pulse) i(vpulse)
  foreach device $devices
    save @{{$device}}[ic]
  end
  foreach node $thermal
    save $node
  end
  * 1 ns steps at most, because 0.2 ns moved no quasi-static point by more than 0.1 mV
  tran 0.1n {RUN_END:.6g} 0 1n

  * line current, clamp current and self-heating
  let iline = -i(vpulse)
  let iclamp = 0
  foreach device $devices
    let iclamp = iclamp + @{{$device}}[ic]
  end
  let tjrise = 0
  foreach node $thermal
    let tjrise = tjrise + (($node - tjrise) * ($node gt tjrise))
  end
  write {RAW} v(vdd) v(pulse) iline iclamp tjrise

  * the chord for the next level
  meas tran qsrail avg v(vdd) from={WINDOW[0]:.6g} to={WINDOW[1]:.6g}
  meas tran qscurrent avg iline from={WINDOW[0]:.6g} to={WINDOW[1]:.6g}
  if $current > 0
    let step = qscurrent - $current
    if abs(step) > 0.05 * $current
      let ohms = (qsrail - $rail) / step
      set ohms = "$&ohms"
    end
  end
  set rail = "$&qsrail"
  set current = "$&qscurrent"
end
.endc
"""


def _thermal_node(device):
    # q.xdut.xarray.xq2_1.xq.qnpn13g2 heats xdut.xarray.xq2_1.xq.t
    return device[2:].rsplit(".", 1)[0] + ".t"


def level_of(plot):
    """One level's quasi-static point, hottest rise and release current."""
    time = plot.scale
    if time[-1] < RUN_END * (1 - 1e-9):
        raise figures.MeasureError(f"a level stopped at {1e9 * time[-1]:.4g} ns, before its end at "
                                   f"{1e9 * RUN_END:.4g} ns")
    return Level(
        open_v=figures.window_mean(time, plot["v(pulse)"], *WINDOW),
        rail_v=figures.window_mean(time, plot["v(vdd)"], *WINDOW),
        current_a=figures.window_mean(time, plot["iline"], *WINDOW),
        rise_k=figures.window_max(time, plot["tjrise"], time[0], time[-1]),
        release_a=figures.window_max(time, np.abs(plot["iclamp"]), RELEASE_FROM, time[-1]),
    )


def ladder(plots):
    """Every level of a run, in rising quasi-static current."""
    count = len(targets())
    if len(plots) != count:
        raise figures.MeasureError(f"{len(plots)} levels ran, {count} expected")
    levels = sorted((level_of(plot) for plot in plots), key=lambda level: level.current_a)
    currents = np.array([level.current_a for level in levels])
    if currents[0] <= 0:
        raise figures.MeasureError(f"a level carries {currents[0]:.3g} A, no current into the rail")
    if np.any(np.diff(currents) <= 0):
        raise figures.MeasureError("two levels carry the same current")
    return levels


def read(folder):
    return ladder(raw.read(os.path.join(folder, RAW)))


def rail_at(levels, current):
    """Quasi-static rail at a current, interpolated along log current."""
    currents = np.array([level.current_a for level in levels])
    if not currents[0] <= current <= currents[-1]:
        raise figures.MeasureError(f"the ladder runs from {currents[0]:.3g} to {currents[-1]:.3g} A, "
                                   f"not through {current:g} A")
    return float(np.interp(np.log(current), np.log(currents), [level.rail_v for level in levels]))


def on_resistance(levels):
    """Least-squares slope of the rail against the current over ON_RANGE."""
    inside = [level for level in levels if ON_RANGE[0] <= level.current_a <= ON_RANGE[1]]
    if len(inside) < ON_LEVELS:
        raise figures.MeasureError(f"{len(inside)} levels lie from {ON_RANGE[0]:g} to {ON_RANGE[1]:g} A, "
                                   f"fewer than {ON_LEVELS}")
    slope, _ = np.polyfit([level.current_a for level in inside], [level.rail_v for level in inside], 1)
    return float(slope)


def rise_crossing(levels, limit=RISE_LIMIT_K):
    """Current at which the hottest device first rises by limit, interpolated on log-log axes."""
    rises = np.array([level.rise_k for level in levels])
    currents = np.array([level.current_a for level in levels])
    above = np.nonzero(rises >= limit)[0]
    if len(above) == 0:
        raise figures.MeasureError(f"no level rises {limit:g} K (largest {rises.max():.3g} K)")
    upper = above[0]
    if upper == 0:
        raise figures.MeasureError(f"the lowest level already rises {rises[0]:.3g} K")
    lower = upper - 1
    if rises[lower] > 0:
        share = np.log(limit / rises[lower]) / np.log(rises[upper] / rises[lower])
        return float(currents[lower] * (currents[upper] / currents[lower]) ** share)
    share = (limit - rises[lower]) / (rises[upper] - rises[lower])
    return float(currents[lower] + share * (currents[upper] - currents[lower]))


def figures_of(levels):
    values = {name: rail_at(levels, current) for name, current in RAIL_AT}
    values["on_resistance_ohm"] = on_resistance(levels)
    values["current_100k_a"] = rise_crossing(levels)
    values["release_ua"] = 1e6 * max(level.release_a for level in levels)
    values["current_low_ma"] = 1e3 * levels[0].current_a
    values["current_high_a"] = levels[-1].current_a
    return values


def write_csv(levels, path):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(Level._fields)
        for level in levels:
            writer.writerow([f"{value:.6g}" for value in level])


def read_csv(path):
    with open(path, newline="") as stream:
        rows = list(csv.reader(stream))
    if not rows or tuple(rows[0]) != Level._fields:
        raise figures.MeasureError(f"{path} does not start with the ladder's columns")
    return [Level(*(float(value) for value in row)) for row in rows[1:]]


def main():
    folder = os.environ["SIGNOFF_DIR"]
    run = sweeps.Run(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], os.getcwd(), "tlp")
    levels = ladder(run.simulate("tlp", "pulsed I-V ladder from 50 Ohm", deck(float(os.environ["SIGNOFF_VDD"]))))
    write_csv(levels, os.path.join(folder, CSV))
    for name, value in figures_of(levels).items():
        print(f"{name} = {value:.6g}")
    return 0


def run_main():
    try:
        return main()
    except (figures.MeasureError, raw.RawError, sweeps.SimulationError, OSError, KeyError) as error:
        print(f"tlp bench failed: {error}", file=sys.stderr)
        return 1
