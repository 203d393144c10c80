"""Waveform measurements shared by the generator's benches."""

import math
import sys

import numpy


class MeasureError(Exception):
    """A waveform that can't give the figure asked of it."""


def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames, as {name: array}.
    The first column is the scale (time, or frequency for a noise record)."""
    try:
        with open(path) as stream:
            header = stream.readline().split()
            rows = [line.split() for line in stream if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file: {error}") from None
    if not header or header[0] != scale:
        raise MeasureError(f"{path}: the first column is not {scale}")
    try:
        table = numpy.array(rows, dtype=float)
    except ValueError:
        raise MeasureError(f"{path}: a row is not numeric or is cut short") from None
    if table.ndim != 2 or table.shape[1] != len(header) or len(table) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows do not fill {len(header)} columns")
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in [scale, *names] if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    if numpy.any(numpy.diff(columns[scale]) <= 0):
        raise MeasureError(f"{path}: {scale} does not increase")
    return {name: columns[name.lower()] for name in [scale, *names]}


def _window(time, value, start, stop):
    if not (time[0] <= start < stop <= time[-1] * (1 + 1e-12)):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time >= start) & (time <= stop)
    return time[inside], value[inside]


def rising_crossings(time, value, start, stop, level=0.0):
    """Times where the wave rises through level, interpolated between samples."""
    time, value = _window(time, value, start, stop)
    below = value[:-1] < level
    above = value[1:] >= level
    index = numpy.nonzero(below & above)[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, value, start, stop, least_cycles=4):
    """Mean frequency from the first to the last rising zero crossing in the window."""
    edges = rising_crossings(time, value, start, stop)
    if len(edges) < least_cycles + 1:
        raise MeasureError(f"{len(edges)} rising crossings between {start:.4g} and {stop:.4g} s, fewer than {least_cycles + 1}")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def cycles(time, value, start, stop):
    """Each whole cycle in the window as (start, period, peak to peak), cut at rising zero crossings."""
    edges = rising_crossings(time, value, start, stop)
    found = []
    for first, last in zip(edges[:-1], edges[1:]):
        inside = (time >= first) & (time <= last)
        span = value[inside]
        if len(span) < 4:
            raise MeasureError(f"the cycle at {first:.4g} s has {len(span)} samples; the time step is too coarse")
        found.append((first, last - first, span.max() - span.min()))
    return found


def settled(time, value, start, stop):
    """Mean period and peak to peak of the whole cycles in a settled window."""
    found = cycles(time, value, start, stop)
    if len(found) < 4:
        raise MeasureError(f"{len(found)} whole cycles between {start:.4g} and {stop:.4g} s, fewer than 4")
    return numpy.mean([period for _, period, _ in found]), numpy.mean([swing for _, _, swing in found])


def cycle_after(time, value, moment, stop):
    """The first whole cycle that starts at or after moment."""
    found = cycles(time, value, moment, stop)
    if not found:
        raise MeasureError(f"no whole cycle starts between {moment:.4g} and {stop:.4g} s")
    return found[0]


def hop_errors(time, value, edge, delay, settle_start, stop):
    """Period and amplitude errors in percent of the cycle that starts delay after the select edge,
    against the same band's settled cycles between settle_start and stop."""
    period, swing = settled(time, value, settle_start, stop)
    _, cycle_period, cycle_swing = cycle_after(time, value, edge + delay, stop)
    return 100 * abs(cycle_period - period) / period, 100 * abs(cycle_swing - swing) / swing


def tone(time, value, hertz, start, stop):
    """Amplitude of the sine at hertz in the window, from a Fourier sum at exactly that frequency.

    The wave is resampled onto an even grid first, because ngspice's steps are uneven. A 4-term
    Blackman-Harris window keeps a carrier's leakage 90 dB down four bins away, so a spur 528 MHz
    from it reads true in a 12 ns window.
    """
    time, value = _window(time, value, start, stop)
    if hertz * (stop - start) < 8:
        raise MeasureError(f"the window holds {hertz * (stop - start):.1f} cycles of {hertz:.4g} Hz, fewer than 8")
    step = numpy.min(numpy.diff(time))
    count = int(math.ceil((stop - start) / max(step, (stop - start) / 200000)))
    grid = numpy.linspace(start, stop, count + 1)
    samples = numpy.interp(grid, time, value)
    phase = 2 * math.pi * numpy.arange(len(grid)) / (len(grid) - 1)
    weight = 0.35875 - 0.48829 * numpy.cos(phase) + 0.14128 * numpy.cos(2 * phase) - 0.01168 * numpy.cos(3 * phase)
    phasor = numpy.sum(samples * weight * numpy.exp(-2j * math.pi * hertz * grid))
    return 2 * abs(phasor) / numpy.sum(weight)


def dbc(spur, carrier):
    if carrier <= 0:
        raise MeasureError("the carrier has no amplitude")
    if spur <= 0:
        raise MeasureError("the spur reads exactly zero, which a simulation never gives")
    return 20 * math.log10(spur / carrier)


def run(main):
    """Runs a bench's measurement, and exits non-zero with an Error line if a waveform can't give its figure."""
    try:
        main()
    except MeasureError as error:
        print(f"Error: {error}")
        sys.exit(1)
