"""Reciprocal counter of the oscillator's output against the bench clock"""

from dataclasses import dataclass

import numpy as np

from .measure import rising_crossings

CLOCK_TOLERANCE = 0.01
MIN_CLOCK_SWING_V = 0.1
HYSTERESIS_V = 0.01


class CounterError(ValueError):
    """A clock or an output that the counter cannot time."""


@dataclass
class Count:
    frequency_hz: float
    periods: int
    count: int
    clock_hz: float
    gate_open_s: float
    gate_close_s: float

    @property
    def lsb_pct(self):
        """One clock count in percent of the result: the counter's quantisation, plus or minus."""
        return 100.0 / self.count

    def __str__(self):
        return (f"{self.frequency_hz / 1e3:.4f} kHz +-{self.lsb_pct:.3f} % ({self.periods} periods in "
                f"{self.count} counts of {self.clock_hz / 1e6:g} MHz, gate {1e3 * self.gate_open_s:.4f} to "
                f"{1e3 * self.gate_close_s:.4f} ms)")


def clock_edges(time, clock, clock_hz):
    """Rising crossings of the clock's half swing, checked against its nominal frequency."""
    time, clock = np.asarray(time, float), np.asarray(clock, float)
    if time.shape != clock.shape or time.size < 2:
        raise CounterError("time and clock differ in length, or hold fewer than two points")
    if clock_hz <= 0:
        raise CounterError(f"a nominal clock of {clock_hz:g} Hz")
    swing = float(np.ptp(clock))
    if swing < MIN_CLOCK_SWING_V:
        raise CounterError(f"no clock edges: the clock swings {1e3 * swing:.1f} mV")
    edges = rising_crossings(time, clock, float(np.min(clock)) + swing / 2)
    if edges.size < 3:
        raise CounterError(f"no clock edges: {edges.size} rising crossings of the clock's half swing")

    # Period: the mean over the record, and no missed or extra edge
    intervals = np.diff(edges)
    period = (edges[-1] - edges[0]) / intervals.size
    if abs(period * clock_hz - 1) > CLOCK_TOLERANCE:
        raise CounterError(f"the clock's period is {1e9 * period:.2f} ns, {100 * (period * clock_hz - 1):+.2f} % "
                           f"from the nominal {1e9 / clock_hz:.2f} ns")
    odd = np.nonzero(np.abs(intervals * clock_hz - 1) > 0.5)[0]
    if odd.size:
        raise CounterError(f"{odd.size} clock intervals are more than half a period off nominal, the first "
                           f"{1e9 * intervals[odd[0]]:.1f} ns at {1e3 * edges[odd[0]]:.4f} ms")
    return edges


def count(time, clock, output, clock_hz, periods, start_s, hysteresis=HYSTERESIS_V):
    """Time periods whole output periods against the clock; the gate opens after start_s.

    The output's sign is sampled at each rising clock edge through a trigger with hysteresis; the gate opens at
    the first sampled minus-to-plus change after start_s and closes at the periods-th one after it.
    """
    time, output = np.asarray(time, float), np.asarray(output, float)
    if time.shape != output.shape:
        raise CounterError("time and output differ in length")
    if periods < 1:
        raise CounterError(f"a gate of {periods} periods")
    if not time[0] <= start_s < time[-1]:
        raise CounterError(f"the gate's start {1e3 * start_s:g} ms lies outside the run "
                           f"({1e3 * time[0]:g} to {1e3 * time[-1]:g} ms)")
    edges = clock_edges(time, clock, clock_hz)
    samples = np.interp(edges, time, output)

    # Trigger: plus above +hysteresis, minus below -hysteresis, else unchanged
    state = np.zeros(samples.size, dtype=int)
    state[samples > hysteresis] = 1
    state[samples < -hysteresis] = -1
    held = np.maximum.accumulate(np.where(state != 0, np.arange(state.size), 0))
    state = state[held]
    rises = np.nonzero((state[:-1] == -1) & (state[1:] == 1))[0] + 1
    rises = rises[edges[rises] >= start_s]
    if rises.size == 0:
        span = float(np.ptp(output[time >= start_s]))
        raise CounterError(f"the output never triggers after {1e3 * start_s:g} ms: it spans {1e3 * span:.2f} mV "
                           f"against a trigger of +-{1e3 * hysteresis:g} mV")
    if rises.size <= periods:
        raise CounterError(f"{rises.size - 1} whole output periods between {1e3 * edges[rises[0]]:.4f} ms and the end "
                           f"of the run at {1e3 * time[-1]:.4f} ms; the gate needs {periods}")

    # Gate: clock counts between the opening and the closing edge
    opening, closing = rises[0], rises[periods]
    counts = int(closing - opening)
    return Count(periods * clock_hz / counts, periods, counts, clock_hz, float(edges[opening]),
                 float(edges[closing]))


def periods_for(frequency_hz, clock_hz, lsb_pct):
    """Whole output periods whose gate holds enough clock counts for a quantisation of lsb_pct."""
    if frequency_hz <= 0 or clock_hz <= 0 or lsb_pct <= 0:
        raise CounterError("a gate needs a positive frequency, clock and quantisation")
    return int(np.ceil(100.0 / lsb_pct * frequency_hz / clock_hz)) + 1
