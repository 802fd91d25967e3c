"""Held samples of the whole circuit, read at each rising edge of CLK."""

import numpy as np

from meas.sampling import MeasurementError, bits_at, crossings, logic_threshold, value_at

CHAN_BITS = ["v(chan3)", "v(chan2)", "v(chan1)", "v(chan0)"]
SOURCES = [f"v(src{k})" for k in range(16)]
COLUMNS = ["v(clk)", "v(out)", "v(cal_done)"] + CHAN_BITS + SOURCES


def held_samples(table):
    """Samples that the SAR takes while CAL_DONE is high.

    Returns (edge, channel, out, vin) arrays; vin is the channel's source
    at the sampling instant, the falling CLK edge before the hold.
    """
    time, clk = table["time"], table["v(clk)"]
    threshold = logic_threshold(table)
    rises = crossings(time, clk, threshold, rising=True)
    falls = crossings(time, clk, threshold, rising=False)
    done = value_at(time, table["v(cal_done)"], rises) > threshold if len(rises) else np.array([], bool)
    edges = rises[done]
    instants = []
    for edge in edges:
        before = falls[falls < edge]
        if len(before) == 0:
            raise MeasurementError(f"no sampling instant before the edge at {edge:.4g} s")
        instants.append(before[-1])
    instants = np.array(instants)
    channel = bits_at(time, [table[name] for name in CHAN_BITS], edges, threshold)
    out = value_at(time, table["v(out)"], edges) if len(edges) else np.array([])
    vin = np.array([value_at(time, table[SOURCES[c]], t)[0] for c, t in zip(channel, instants)])
    return edges, channel, out, vin
