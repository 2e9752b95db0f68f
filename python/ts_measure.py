#!/usr/bin/env python3
"""Figures of the tinfoil-steer benches from ngspice wrdata waveforms."""

import argparse
import csv
import io
import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

CODES = 256
FULL_CODE = CODES - 1
UPDATE_NS = 5.0
TAIL = 0.2
FUNCTION_CODES = (0, 255, 31, 32, 127, 128, 223, 224)
FUNCTION_SEQUENCE = FUNCTION_CODES + FUNCTION_CODES[::-1]
MEANS_COLUMNS = ("update", "outp", "outn")
TONE_UPDATES = 4096
TONE_CYCLES = 205


class MeasureError(Exception):
    pass


# Reading

def read_wave(path, needed_columns=None, scale="time"):
    lines, header = _read_lines(path)
    names = lines[header].split()
    if names[0].lower() != scale:
        raise MeasureError(f"{path}: the first column is {names[0]!r}, not {scale} "
                           "(write it with wr_singlescale and wr_vecnames set)")

    data = _parse_rows(path, lines, header)
    if data.shape[0] < 2:
        raise MeasureError(f"{path} holds a single {scale} point")

    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path}: data row {bad[0] + 1} is not finite")
    time = data[:, 0]
    bad = np.flatnonzero(np.diff(time) <= 0)
    if bad.size:
        unit = "s" if scale == "time" else "Hz"
        raise MeasureError(f"{path}: {scale} does not increase after {time[bad[0]]:.6g} {unit} (data row {bad[0] + 1})")

    index = {}
    for column, name in enumerate(names):
        index.setdefault(name.lower(), column)
    wanted = names if needed_columns is None else [scale, *needed_columns]
    missing = [name for name in wanted if name.lower() not in index]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (it has {' '.join(names)})")
    return {name: data[:, index[name.lower()]].copy() for name in wanted}


def read_means(path):
    """Columns update, outp and outn of a file of per-update mean outputs."""
    lines, header = _read_lines(path)
    names = lines[header].split()
    index = {}
    for column, name in enumerate(names):
        index.setdefault(name.lower(), column)
    missing = [name for name in MEANS_COLUMNS if name not in index]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (it has {' '.join(names)})")

    data = _parse_rows(path, lines, header)
    numbers = [header + 1 + n for n, line in enumerate(lines[header:]) if line.strip()][1:]
    bad = np.flatnonzero(~np.isfinite(data).all(axis=1))
    if bad.size:
        raise MeasureError(f"{path} line {numbers[bad[0]]}: a value is not finite")
    update = data[:, index["update"]]
    bad = np.flatnonzero(update != np.round(update))
    if bad.size:
        raise MeasureError(f"{path} line {numbers[bad[0]]}: update {update[bad[0]]:.6g} is not a whole number")
    bad = np.flatnonzero(np.diff(update) != 1)
    if bad.size:
        k = bad[0] + 1
        raise MeasureError(f"{path} line {numbers[k]}: update {update[k]:.0f} follows {update[k - 1]:.0f}, "
                           "the updates must count up by one")
    return {name: data[:, index[name]].copy() for name in MEANS_COLUMNS}


def _read_lines(path):
    """Lines of a text file and the index of its header, the first line that is not blank."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    lines = text.splitlines()
    header = next((n for n, line in enumerate(lines) if line.strip()), None)
    if header is None:
        raise MeasureError(f"{path} is empty")
    return lines, header


def _parse_rows(path, lines, header):
    width = len(lines[header].split())
    body = lines[header + 1:]
    if not any(line.strip() for line in body):
        raise MeasureError(f"{path} has a header but no data rows")
    try:
        data = np.loadtxt(io.StringIO("\n".join(body)), dtype=float, ndmin=2, comments=None)
    except ValueError:
        raise MeasureError(_first_bad_row(path, body, width, header + 2)) from None
    if data.shape[1] != width:
        raise MeasureError(f"{path}: rows have {data.shape[1]} fields but the header names {width}")
    return data


def _first_bad_row(path, body, width, first_line):
    for offset, line in enumerate(body):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            return f"{path} line {first_line + offset}: {len(fields)} fields, expected {width}"
        try:
            [float(field) for field in fields]
        except ValueError:
            return f"{path} line {first_line + offset}: not a number in {line.strip()[:60]!r}"
    return f"{path}: unreadable data"


# Crossings and window means

def crossings(t, y, level=0.0, direction="both"):
    """Times where y crosses level, linearly interpolated between samples."""
    t = np.asarray(t, dtype=float)
    offset = np.asarray(y, dtype=float) - level
    below = offset < 0
    rising = below[:-1] & ~below[1:]
    falling = ~below[:-1] & below[1:]
    if direction == "rise":
        mask = rising
    elif direction == "fall":
        mask = falling
    elif direction == "both":
        mask = rising | falling
    else:
        raise ValueError(f"direction must be rise, fall or both, not {direction!r}")
    i = np.flatnonzero(mask)
    fraction = offset[i] / (offset[i] - offset[i + 1])
    return t[i] + fraction * (t[i + 1] - t[i])


def cross_pair(t, a, b, direction="both"):
    """Times where a crosses b; rise means a passes above b."""
    return crossings(t, np.asarray(a, dtype=float) - np.asarray(b, dtype=float), 0.0, direction)


def window_means(t, y, starts, ends):
    """Time-weighted mean of the piecewise-linear y over each [start, end]."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    starts = np.atleast_1d(np.asarray(starts, dtype=float))
    ends = np.atleast_1d(np.asarray(ends, dtype=float))
    if np.any(ends <= starts):
        raise MeasureError("a measurement window has no length")
    if starts.min() < t[0] or ends.max() > t[-1]:
        raise MeasureError(f"a measurement window ({starts.min() * 1e9:.4g} to {ends.max() * 1e9:.4g} ns) "
                           f"runs outside the data ({t[0] * 1e9:.4g} to {t[-1] * 1e9:.4g} ns)")
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (y[1:] + y[:-1]) / 2)))

    def integral(x):
        j = np.clip(np.searchsorted(t, x, side="right") - 1, 0, len(t) - 2)
        at_x = y[j] + (y[j + 1] - y[j]) * (x - t[j]) / (t[j + 1] - t[j])
        return area[j] + (x - t[j]) * (y[j] + at_x) / 2

    return (integral(ends) - integral(starts)) / (ends - starts)


def worst_abs(values):
    """Index and magnitude of the value farthest from zero."""
    magnitudes = np.abs(np.asarray(values, dtype=float))
    if magnitudes.size == 0:
        raise MeasureError("no figures to pick the worst from")
    if not np.isfinite(magnitudes).all():
        raise MeasureError("a figure is not finite")
    index = int(np.argmax(magnitudes))
    return index, float(magnitudes[index])


# Linearity

@dataclass
class Linearity:
    values: np.ndarray
    settled: np.ndarray
    dnl: np.ndarray
    inl: np.ndarray
    settled_dnl: np.ndarray
    lsb: float
    instants: np.ndarray
    clock_edges: np.ndarray

    def figures(self):
        dnl_code, dnl = worst_abs(self.dnl)
        inl_code, inl = worst_abs(self.inl)
        return [("dnl_lsb", dnl), ("dnl_code", dnl_code), ("inl_lsb", inl), ("inl_code", inl_code),
                ("settled_dnl_lsb", worst_abs(self.settled_dnl)[1]), ("lsb_mv", self.lsb * 1e3)]

    def table(self):
        header = ("code", "value_v", "settled_v", "dnl_lsb", "inl_lsb")
        rows = zip(range(CODES), self.values, self.settled, self.dnl, self.inl)
        return header, rows


def dnl_inl(values):
    """End-point LSB, DNL and INL of code values 0 .. n-1 (DNL of code 0 is 0)."""
    values = np.asarray(values, dtype=float)
    lsb = (values[-1] - values[0]) / (len(values) - 1)
    if not math.isfinite(lsb) or lsb == 0:
        raise MeasureError("the first and last codes give the same output, so there is no LSB")
    dnl = np.zeros_like(values)
    dnl[1:] = np.diff(values) / lsb - 1
    inl = (values - values[0]) / lsb - np.arange(len(values))
    return lsb, dnl, inl


def switching_instants(t, q, qb, start, count, period=UPDATE_NS * 1e-9):
    """The first count crossings of q and qb at or after start."""
    found = cross_pair(t, q, qb)
    found = found[found >= start]
    if len(found) < count:
        raise MeasureError(f"found {len(found)} switching instants after {start * 1e9:.4g} ns, need {count} "
                           "(waveform truncated, or wrong --start-ns or driver columns)")
    instants = found[:count]
    gaps = np.diff(instants)
    bad = np.flatnonzero((gaps < 0.5 * period) | (gaps > 1.5 * period))
    if bad.size:
        k = bad[0]
        raise MeasureError(f"switching instants {k} and {k + 1} ({instants[k] * 1e9:.4f} ns) are "
                           f"{gaps[k] * 1e9:.4g} ns apart, not about {period * 1e9:.4g} ns "
                           "(the driver outputs must cross exactly once an update)")
    return instants


def code_values(t, v, instants, tail=None):
    """Mean of v in each window between successive instants, or over the last tail of it."""
    instants = np.asarray(instants, dtype=float)
    starts, ends = instants[:-1], instants[1:]
    if tail is not None:
        starts = ends - tail * (ends - starts)
    return window_means(t, v, starts, ends)


def closing_edges(instants, clock_edges, period=UPDATE_NS * 1e-9):
    """The rising clock edge inside each window between successive instants.

    That edge launches the next code, and the instant that closes the window follows it by the
    drivers' delay, which must be under half a period.
    """
    instants = np.asarray(instants, dtype=float)
    clock_edges = np.asarray(clock_edges, dtype=float)
    first = np.searchsorted(clock_edges, instants[:-1], side="right")
    after = np.searchsorted(clock_edges, instants[1:], side="left")
    bad = np.flatnonzero(after - first != 1)
    if bad.size:
        k = bad[0]
        raise MeasureError(f"the clock rises {after[k] - first[k]} times in the window from "
                           f"{instants[k] * 1e9:.4f} ns to {instants[k + 1] * 1e9:.4f} ns, not once "
                           "(wrong or truncated clock column)")
    edges = clock_edges[first]
    delay = instants[1:] - edges
    bad = np.flatnonzero(delay >= 0.5 * period)
    if bad.size:
        k = bad[0]
        raise MeasureError(f"the LSB driver crosses {delay[k] * 1e9:.4g} ns after the rising clock edge at "
                           f"{edges[k] * 1e9:.4f} ns, more than half a period (clock inverted?)")
    return edges


def measure_linearity(t, vdiff, q, qb, clock, start, first_code=0, period=UPDATE_NS * 1e-9, threshold=None):
    """DNL and INL from a full-rate ramp.

    The code values are window means between the LSB driver's crossings. The settled values
    take the last fifth of a period before the clock edge that launches the next code, because
    the window itself runs on into the next transition.
    """
    if not 0 <= first_code < CODES:
        raise MeasureError(f"first code {first_code} is outside 0 .. {FULL_CODE}")
    instants = switching_instants(t, q, qb, start, CODES + 1, period)
    clock = np.asarray(clock, dtype=float)
    if threshold is None:
        threshold = 0.5 * (np.min(clock) + np.max(clock))
    edges = closing_edges(instants, crossings(t, clock, threshold, "rise"), period)

    # window k holds code first_code + k, wrapping past 255
    order = (first_code + np.arange(CODES)) % CODES
    values = np.empty(CODES)
    settled = np.empty(CODES)
    values[order] = code_values(t, vdiff, instants)
    settled[order] = window_means(t, vdiff, edges - TAIL * period, edges)

    lsb, dnl, inl = dnl_inl(values)
    settled_dnl = dnl_inl(settled)[1]
    return Linearity(values, settled, dnl, inl, settled_dnl, lsb, instants, edges)


# Settling

@dataclass
class Steps:
    rise: list
    fall: list
    feedthrough: list
    lsb: float

    def figures(self):
        settle_rise = max(self.rise)
        settle_fall = max(self.fall)
        return [("settle_rise_ns", settle_rise * 1e9), ("settle_fall_ns", settle_fall * 1e9),
                ("settle_ns", worst_abs([settle_rise, settle_fall])[1] * 1e9),
                ("feedthrough_lsb", worst_abs(self.feedthrough)[1]), ("lsb_mv", self.lsb * 1e3)]


def settle_time(t, v, edge, end, band, final=None):
    """Time from edge to the last instant before end at which |v - final| exceeds band."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if final is None:
        final = window_means(t, v, end - TAIL * (end - edge), end)[0]
    inside = (t > edge) & (t <= end)
    times = np.concatenate(([edge], t[inside]))
    deviation = np.concatenate(([np.interp(edge, t, v)], v[inside])) - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return 0.0
    i = outside[-1]
    if i == len(times) - 1:
        print(f"ts_measure: the step at {edge * 1e9:.4g} ns never settles within its hold", file=sys.stderr)
        return end - edge
    limit = math.copysign(band, deviation[i])
    fraction = (deviation[i] - limit) / (deviation[i] - deviation[i + 1])
    return times[i] + fraction * (times[i + 1] - times[i]) - edge


def largest_excursion(t, v, start, end, level):
    """Largest |v - level| over [start, end], the window's ends interpolated."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t > start) & (t < end)
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)]))
    return float(np.max(np.abs(values - level)))


def find_step_edges(t, clock, vdiff, threshold=None):
    """Rising clock edges that launch a rising or falling full-scale step of vdiff."""
    if threshold is None:
        threshold = 0.5 * (np.min(clock) + np.max(clock))
    clock_edges = crossings(t, clock, threshold, "rise")
    middle = 0.5 * (np.min(vdiff) + np.max(vdiff))
    passes = sorted([(when, 1) for when in crossings(t, vdiff, middle, "rise")]
                    + [(when, -1) for when in crossings(t, vdiff, middle, "fall")])

    rises, falls, used = [], [], set()
    for when, sign in passes:
        k = int(np.searchsorted(clock_edges, when, side="right")) - 1
        if k < 0:
            raise MeasureError(f"the output steps at {when * 1e9:.4g} ns, before any rising clock edge")
        if k in used:
            continue
        used.add(k)
        (rises if sign > 0 else falls).append(float(clock_edges[k]))
    return rises, falls


def measure_steps(t, vdiff, rises, falls, hold=None, lsb=None, final=None):
    """Settling of each step within its hold, against the settled value of its final window.

    final gives the settled value's window as offsets from each edge. It must lie in a quiet part
    of the code's hold, after the calibration pulse of the step's own update has ended. Without it
    the last fifth of the hold is taken. The largest excursion from the settled value inside that
    window is the clock feedthrough, since no data moves there.
    """
    if not rises or not falls:
        raise MeasureError(f"need a rising and a falling step, found {len(rises)} rising and {len(falls)} falling")
    edges = sorted([(float(edge), 1) for edge in rises] + [(float(edge), -1) for edge in falls])
    if final is not None and not 0 <= final[0] < final[1]:
        raise MeasureError("the settled-value window must start at or after the edge and have a length")

    spans = []
    for n, (edge, sign) in enumerate(edges):
        if hold is not None:
            end = edge + hold
        elif n + 1 < len(edges):
            end = edges[n + 1][0]
        else:
            end = t[-1]
        if edge < t[0] or end > t[-1] or end <= edge:
            raise MeasureError(f"the hold after the edge at {edge * 1e9:.4g} ns is not inside the data")
        if final is None:
            window = (end - TAIL * (end - edge), end)
        else:
            window = (edge + final[0], edge + final[1])
            if n + 1 < len(edges) and window[1] > edges[n + 1][0]:
                raise MeasureError(f"the settled-value window of the edge at {edge * 1e9:.4g} ns "
                                   "runs past the next step")
        spans.append((edge, end, sign, window))
    finals = [window_means(t, vdiff, *window)[0] for *_, window in spans]

    high = [final for final, span in zip(finals, spans) if span[2] > 0]
    low = [final for final, span in zip(finals, spans) if span[2] < 0]
    if min(high) <= max(low):
        raise MeasureError("the output does not settle higher after the rising edges than after the falling ones "
                           "(edges or outputs swapped?)")
    if lsb is None:
        lsb = (np.mean(high) - np.mean(low)) / FULL_CODE
    band = 0.5 * lsb

    rise, fall, feedthrough = [], [], []
    for (edge, end, sign, window), level in zip(spans, finals):
        (rise if sign > 0 else fall).append(settle_time(t, vdiff, edge, end, band, level))
        feedthrough.append(largest_excursion(t, vdiff, *window, level) / lsb)
    return Steps(rise, fall, feedthrough, lsb)


# Supply bounce

def peak_to_peak(t, high, low, start=None, end=None):
    """Peak-to-peak of high - low over [start, end], the whole record by default."""
    t = np.asarray(t, dtype=float)
    difference = np.asarray(high, dtype=float) - np.asarray(low, dtype=float)
    start = t[0] if start is None else start
    end = t[-1] if end is None else end
    if not t[0] <= start < end <= t[-1]:
        raise MeasureError(f"the bounce window {start * 1e9:.4g} to {end * 1e9:.4g} ns is not inside the data")
    inside = (t > start) & (t < end)
    values = np.concatenate(([np.interp(start, t, difference)], difference[inside],
                             [np.interp(end, t, difference)]))
    return float(values.max() - values.min())


def parse_bounce(spec):
    """NAME=HIGH,LOW from the command line, such as vddd=v(vddd),v(xh.vssd)."""
    name, _, columns = spec.partition("=")
    high, _, low = columns.partition(",")
    if not name or not high or not low or not re.fullmatch(r"\w+", name):
        raise MeasureError(f"--bounce takes NAME=HIGH,LOW, not {spec!r}")
    return name, high, low


# Function

@dataclass
class Function:
    codes: np.ndarray
    settled: np.ndarray
    error: np.ndarray
    lsb: float

    def figures(self):
        index, error = worst_abs(self.error)
        return [("error_lsb", error), ("error_code", int(self.codes[index])), ("lsb_mv", self.lsb * 1e3)]

    def table(self):
        header = ("hold", "code", "settled_v", "error_lsb")
        return header, zip(range(len(self.codes)), self.codes, self.settled, self.error)


def measure_function(t, vdiff, start, codes=FUNCTION_SEQUENCE, hold=2 * UPDATE_NS * 1e-9):
    codes = np.asarray(codes, dtype=int)
    if codes.size == 0 or codes.min() < 0 or codes.max() > FULL_CODE:
        raise MeasureError(f"codes must lie in 0 .. {FULL_CODE}")
    if not (np.any(codes == 0) and np.any(codes == FULL_CODE)):
        raise MeasureError(f"the sequence must hold codes 0 and {FULL_CODE} for the end-point line")
    ends = start + hold * (np.arange(len(codes)) + 1)
    settled = window_means(t, vdiff, ends - TAIL * hold, ends)

    zero = settled[codes == 0].mean()
    lsb = (settled[codes == FULL_CODE].mean() - zero) / FULL_CODE
    if lsb == 0:
        raise MeasureError("codes 0 and 255 give the same output, so there is no LSB")
    error = (settled - zero) / lsb - codes
    return Function(codes, settled, error, lsb)


# Spectrum

@dataclass
class Spectrum:
    amplitude: np.ndarray
    cycles: int
    spur_bin: int
    period: float

    @property
    def frequency(self):
        return np.arange(len(self.amplitude)) / (2 * (len(self.amplitude) - 1) * self.period)

    @property
    def sfdr_db(self):
        return 20 * math.log10(self.amplitude[self.cycles] / self.amplitude[self.spur_bin])

    @property
    def spur_mhz(self):
        return self.frequency[self.spur_bin] * 1e-6

    @property
    def fundamental_mv(self):
        return self.amplitude[self.cycles] * 1e3

    @property
    def updates(self):
        return 2 * (len(self.amplitude) - 1)

    def harmonic_dbc(self, order):
        return 20 * math.log10(self.amplitude[harmonic_bin(self.cycles, order, self.updates)]
                               / self.amplitude[self.cycles])

    def figures(self):
        return [("sfdr_db", self.sfdr_db), ("hd2_dbc", self.harmonic_dbc(2)), ("hd3_dbc", self.harmonic_dbc(3)),
                ("spur_bin", self.spur_bin), ("spur_mhz", self.spur_mhz), ("fundamental_mv", self.fundamental_mv)]

    def table(self):
        header = ("bin", "frequency_mhz", "magnitude_dbc")
        with np.errstate(divide="ignore"):
            relative = 20 * np.log10(self.amplitude / self.amplitude[self.cycles])
        return header, zip(range(len(self.amplitude)), self.frequency * 1e-6, relative)


def check_tone(updates, cycles):
    if updates < 16 or updates % 2:
        raise MeasureError(f"the record must hold an even number of at least 16 updates, not {updates}")
    if not 0 < cycles < updates // 2:
        raise MeasureError(f"the tone must have 1 .. {updates // 2 - 1} cycles in {updates} updates, not {cycles}")


def harmonic_bin(cycles, order, updates):
    """Bin of a harmonic of the tone, folded into DC .. half the update rate."""
    folded = order * cycles % updates
    return min(folded, updates - folded)


def amplitude_spectrum(samples):
    """Amplitude of each bin from DC to half the update rate, so that a sine of amplitude A reads A."""
    samples = np.asarray(samples, dtype=float)
    amplitude = np.abs(np.fft.rfft(samples)) * 2 / len(samples)
    # DC and the half-rate bin have no mirror image in the upper half of the spectrum
    amplitude[0] /= 2
    amplitude[-1] /= 2
    return amplitude


def sfdr(samples, cycles, period=UPDATE_NS * 1e-9):
    """Spur-free dynamic range of a coherent tone of cycles periods over the samples, with no window."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise MeasureError("the samples must be a single record")
    check_tone(len(samples), cycles)
    if not np.isfinite(samples).all():
        raise MeasureError("a sample is not finite")
    if not period > 0:
        raise MeasureError(f"the update period must be positive, not {period:.6g} s")
    amplitude = amplitude_spectrum(samples)

    others = amplitude.copy()
    others[[0, cycles]] = 0
    spur_bin = int(np.argmax(others))
    if not amplitude[cycles] > others[spur_bin]:
        raise MeasureError(f"the largest bin is {spur_bin}, not the tone at bin {cycles} "
                           "(wrong stimulus, or wrong --cycles)")
    if others[spur_bin] == 0:
        raise MeasureError("the spectrum has no spur to compare the tone with")
    for order in (2, 3):
        harmonic = harmonic_bin(cycles, order, len(samples))
        if harmonic == cycles:
            raise MeasureError(f"harmonic {order} of {cycles} cycles in {len(samples)} updates folds onto "
                               f"bin {harmonic}, so it cannot be told apart")
        if amplitude[harmonic] == 0:
            raise MeasureError(f"harmonic {order} (bin {harmonic}) holds nothing to compare the tone with")
    return Spectrum(amplitude, cycles, spur_bin, period)


def means_record(means, first, updates):
    """Differential output of the updates numbered first .. first + updates - 1."""
    update = means["update"]
    start = int(first - update[0])
    if start < 0 or start + updates > len(update):
        raise MeasureError(f"the means hold updates {update[0]:.0f} .. {update[-1]:.0f}, "
                           f"the record needs {first} .. {first + updates - 1}")
    chosen = slice(start, start + updates)
    return means["outp"][chosen] - means["outn"][chosen]


# Supply resonance

@dataclass
class Resonance:
    frequency: float
    q: float
    peak_ohm: float
    peak_frequency: float

    def figures(self, name=None):
        suffix = f"_{name}" if name else ""
        return [(f"resonance{suffix}_mhz", self.frequency / 1e6), (f"q{suffix}", self.q),
                (f"impedance_peak{suffix}_ohm", self.peak_ohm),
                (f"impedance_peak{suffix}_mhz", self.peak_frequency / 1e6)]


def fit_impedance(freq, z, order, passes=20):
    """Poles, residues and worst relative error of a rational fit of z over freq.

    The fit is linear in the coefficients once z is multiplied by the denominator, and each pass
    weights the rows by the last denominator (Sanathanan and Koerner), so the error that is
    minimised tends to the true relative error.
    """
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if len(freq) < 4 * order:
        raise MeasureError(f"{len(freq)} points are too few for a fit of order {order}")
    scale = 2 * np.pi * np.sqrt(freq[0] * freq[-1])
    s = 2j * np.pi * freq / scale
    weight = np.ones(len(s))
    for _ in range(passes):
        matrix = np.column_stack([-z * s**k for k in range(1, order + 1)] + [s**k for k in range(order + 1)])
        matrix = matrix / weight[:, None]
        target = z / weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        denominator = np.concatenate([[1.0], solution[:order]])[::-1]
        numerator = solution[order:][::-1]
        weight = np.abs(np.polyval(denominator, s))
    poles = np.roots(denominator)
    residues = np.polyval(numerator, poles) / np.polyval(np.polyder(denominator), poles)
    error = np.max(np.abs(np.polyval(numerator, s) / np.polyval(denominator, s) - z) / np.abs(z))
    return poles * scale, residues * scale, error


def dominant_resonance(freq, z, highest_order=8, highest=1e9, tolerance=0.005, share=0.25):
    """Frequency and Q of the complex pole pair that raises the largest impedance peak.

    The fit takes the lowest order that meets the tolerance, because a larger one adds pole and
    zero pairs that fit nothing. A pair's own peak is its residue over its damping. A pair whose
    peak is under share of the largest impedance (the board's decoupling ringing with its own
    inductance, seen through the pins) raises no peak of its own, and with no other pair the
    network is overdamped: Q is given as 0.5 at the frequency of the largest impedance.
    """
    freq = np.asarray(freq, dtype=float)
    z = np.asarray(z, dtype=complex)
    if np.any(freq <= 0) or np.any(np.abs(z) == 0):
        raise MeasureError("the impedance needs positive frequencies and no zero values")
    for order in range(2, highest_order + 1):
        poles, residues, error = fit_impedance(freq, z, order)
        if error <= tolerance:
            break
    else:
        raise MeasureError(f"a fit of order {highest_order} still misses the impedance by {error:.2%}")
    peak = int(np.argmax(np.abs(z)))
    largest = float(abs(z[peak]))
    pairs = [(abs(r) / -p.real, p) for p, r in zip(poles, residues)
             if p.imag > 0 and p.real < 0 and abs(p) <= 2 * np.pi * highest and abs(r) / -p.real >= share * largest]
    if not pairs:
        return Resonance(float(freq[peak]), 0.5, largest, float(freq[peak]))
    _, pole = max(pairs, key=lambda pair: pair[0])
    return Resonance(abs(pole) / (2 * np.pi), abs(pole) / (-2 * pole.real), largest, float(freq[peak]))


def parse_impedance(spec):
    """NAME=REAL,IMAGINARY from the command line, such as vddd=zre_d,zim_d."""
    name, _, columns = spec.partition("=")
    real, _, imaginary = columns.partition(",")
    if not real or not imaginary or not re.fullmatch(r"\w*", name):
        raise MeasureError(f"--impedance takes NAME=REAL,IMAGINARY, not {spec!r}")
    return name, real, imaginary


# Tone on the clock

def clock_edges(t, clock, start, count, period=UPDATE_NS * 1e-9, threshold=None):
    """The first count rising clock edges at or after start, which must come one a period."""
    clock = np.asarray(clock, dtype=float)
    if threshold is None:
        threshold = 0.5 * (np.min(clock) + np.max(clock))
    found = crossings(t, clock, threshold, "rise")
    found = found[found >= start]
    if len(found) < count:
        raise MeasureError(f"found {len(found)} rising clock edges after {start * 1e9:.4g} ns, need {count} "
                           "(waveform truncated, or wrong clock column)")
    edges = found[:count]
    gaps = np.diff(edges)
    bad = np.flatnonzero(np.abs(gaps - period) > 0.1 * period)
    if bad.size:
        k = bad[0]
        raise MeasureError(f"rising clock edges {k} and {k + 1} ({edges[k] * 1e9:.4f} ns) are "
                           f"{gaps[k] * 1e9:.4g} ns apart, not {period * 1e9:.4g} ns")
    return edges


def clocked_means(t, y, edges, offset):
    """Mean of y in each update, from offset after one rising clock edge to offset after the next.

    A tone leaves its LSB unmoved in about half of its updates, so its windows cannot come from
    the LSB driver's crossings as a ramp's do.
    """
    starts = np.asarray(edges, dtype=float) + offset
    return window_means(t, y, starts[:-1], starts[1:])


def tone_comparison(transistors, model, cycles, lsb, period=UPDATE_NS * 1e-9):
    """Spectral figures of the transistors' and the model's records of one tone, and their differences."""
    transistors = np.asarray(transistors, dtype=float)
    model = np.asarray(model, dtype=float)
    if transistors.shape != model.shape:
        raise MeasureError(f"the transistors give {transistors.size} updates and the model {model.size}")
    if not lsb > 0:
        raise MeasureError(f"the LSB must be positive, not {lsb:.6g} V")
    measured = sfdr(transistors, cycles, period)
    modelled = sfdr(model, cycles, period)
    update, error = worst_abs((model - transistors) / lsb)
    figures = [("sfdr_db", measured.sfdr_db), ("hd2_dbc", measured.harmonic_dbc(2)),
               ("hd3_dbc", measured.harmonic_dbc(3)), ("spur_bin", measured.spur_bin),
               ("model_sfdr_db", modelled.sfdr_db), ("model_hd2_dbc", modelled.harmonic_dbc(2)),
               ("model_hd3_dbc", modelled.harmonic_dbc(3)), ("model_spur_bin", modelled.spur_bin)]
    figures += [("hd2_error_db", modelled.harmonic_dbc(2) - measured.harmonic_dbc(2)),
                ("hd3_error_db", modelled.harmonic_dbc(3) - measured.harmonic_dbc(3)),
                ("update_error_lsb", error), ("update_error_index", update)]
    return figures


# Run checks

# d_cosim reports its faults as warnings, or stops the logic without any message that says Error
COSIM_FAULTS = re.compile(r"co-simulator|d_cosim failed|Icarus shim|Cannot open|Unable to open|"
                          r"no entry function|in the past|impossible delay|behind vtime", re.IGNORECASE)


def check_cosim_log(path):
    """Refuse a run whose ngspice log shows a fault of the cosimulated logic."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror or error}") from None
    found = COSIM_FAULTS.search(text)
    if found:
        line = text[text.rfind("\n", 0, found.start()) + 1:].splitlines()[0].strip()
        raise MeasureError(f"{path} shows a fault of the cosimulated logic: {line}")


def calibrated_from(t, cal_done, half):
    """Time at which cal_done last rises above half and stays there to the end."""
    t = np.asarray(t, dtype=float)
    level = np.asarray(cal_done, dtype=float) - np.asarray(half, dtype=float)
    high = level > 0
    if not high[-1]:
        raise MeasureError("cal_done is low at the end of the run")
    low = np.flatnonzero(~high)
    if low.size == 0:
        return float(t[0])
    k = low[-1]
    return float(t[k] + level[k] / (level[k] - level[k + 1]) * (t[k + 1] - t[k]))


def check_calibrated(t, cal_done, half, by):
    done = calibrated_from(t, cal_done, half)
    if done > by:
        raise MeasureError(f"cal_done rises at {done * 1e9:.4g} ns, after {by * 1e9:.4g} ns")
    return done


# Command line

def _run_path(path):
    run = os.environ.get("SIGNOFF_DIR")
    if run and not os.path.isabs(path):
        return os.path.join(run, path)
    return path


def _differential(wave, args):
    return wave[args.outp] - wave[args.outn]


def _write_csv(path, header, rows):
    try:
        with open(_run_path(path), "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(header)
            for row in rows:
                writer.writerow([f"{value:.9g}" if isinstance(value, float) else value for value in row])
    except OSError as error:
        raise MeasureError(f"cannot write {path}: {error.strerror or error}") from None


def _linearity(args):
    wave = read_wave(_run_path(args.wave), [args.outp, args.outn, args.q, args.qb, args.clk])
    threshold = None if args.vdd is None else args.vdd / 2
    result = measure_linearity(wave["time"], _differential(wave, args), wave[args.q], wave[args.qb],
                               wave[args.clk], args.start_ns * 1e-9, args.first_code, args.period_ns * 1e-9,
                               threshold)
    if args.csv:
        _write_csv(args.csv, *result.table())
    return result.figures()


def _run_checks(args, wave):
    if args.log:
        check_cosim_log(_run_path(args.log))
    if args.cal_done:
        # the wave may start after cal_done, so it must be high from its first point on
        by = wave["time"][0] if args.cal_done_ns is None else args.cal_done_ns * 1e-9
        return check_calibrated(wave["time"], wave[args.cal_done], wave[args.half], by)
    return None


def _check_columns(args):
    return [args.cal_done, args.half] if args.cal_done else []


def _step(args):
    explicit = bool(args.rise_ns or args.fall_ns)
    bounces = [parse_bounce(spec) for spec in args.bounce or []]
    columns = [args.outp, args.outn] + ([] if explicit else [args.clk]) + _check_columns(args)
    columns += [column for _, high, low in bounces for column in (high, low)]
    wave = read_wave(_run_path(args.wave), columns)
    _run_checks(args, wave)
    vdiff = _differential(wave, args)
    if explicit:
        rises = [edge * 1e-9 for edge in args.rise_ns or []]
        falls = [edge * 1e-9 for edge in args.fall_ns or []]
    else:
        threshold = None if args.vdd is None else args.vdd / 2
        rises, falls = find_step_edges(wave["time"], wave[args.clk], vdiff, threshold)
    hold = None if args.hold_ns is None else args.hold_ns * 1e-9
    lsb = None if args.lsb_mv is None else args.lsb_mv * 1e-3
    final = None if args.final_ns is None else tuple(offset * 1e-9 for offset in args.final_ns)
    figures = measure_steps(wave["time"], vdiff, rises, falls, hold, lsb, final).figures()
    for name, high, low in bounces:
        figures.append((f"bounce_{name}_mv", 1e3 * peak_to_peak(wave["time"], wave[high], wave[low])))
    return figures


def _calibrated(args):
    if not args.cal_done:
        raise MeasureError("calibrated needs --cal-done")
    wave = read_wave(_run_path(args.wave), _check_columns(args))
    done = _run_checks(args, wave)
    return [("cal_done_ns", done * 1e9)]


def _function(args):
    try:
        codes = [int(code) for code in args.codes.split(",")]
    except ValueError:
        raise MeasureError(f"--codes must be a comma-separated list of integers, not {args.codes!r}") from None
    wave = read_wave(_run_path(args.wave), [args.outp, args.outn])
    result = measure_function(wave["time"], _differential(wave, args), args.start_ns * 1e-9, codes,
                              args.hold_updates * args.period_ns * 1e-9)
    if args.csv:
        _write_csv(args.csv, *result.table())
    return result.figures()


def _sfdr(args):
    check_tone(args.updates, args.cycles)
    means = read_means(_run_path(args.means))
    samples = means_record(means, args.first, args.updates)
    result = sfdr(samples, args.cycles, args.period_ns * 1e-9)
    if args.csv:
        _write_csv(args.csv, *result.table())
    return result.figures()


def _resonance(args):
    impedances = [parse_impedance(spec) for spec in args.impedance or ["=zre,zim"]]
    columns = [column for _, real, imaginary in impedances for column in (real, imaginary)]
    sweep = read_wave(_run_path(args.wave), columns, scale="frequency")
    figures = []
    for name, real, imaginary in impedances:
        impedance = sweep[real] + 1j * sweep[imaginary]
        result = dominant_resonance(sweep["frequency"], impedance, args.highest_order, args.highest_mhz * 1e6)
        figures += result.figures(name)
    return figures


def _parser():
    parser = argparse.ArgumentParser(prog="ts_measure", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    common = argparse.ArgumentParser(add_help=False)
    common.add_argument("--wave", default="wave.txt",
                        help="wrdata file; a relative path is taken in $SIGNOFF_DIR when that is set")
    common.add_argument("--outp", default="v(outp)", help="positive output column")
    common.add_argument("--outn", default="v(outn)", help="negative output column")

    checks = argparse.ArgumentParser(add_help=False)
    checks.add_argument("--log", help="ngspice log to search for faults of the cosimulated logic")
    checks.add_argument("--cal-done", help="cal_done column, which must be high from --cal-done-ns to the end")
    checks.add_argument("--half", default="v(xh.half)", help="column at half the supply")
    checks.add_argument("--cal-done-ns", type=float,
                        help="latest time for cal_done to rise (default: the wave's first point)")

    linearity = commands.add_parser("linearity", parents=[common], help="DNL and INL from a full-rate ramp")
    linearity.add_argument("--q", required=True, help="LSB driver output column")
    linearity.add_argument("--qb", required=True, help="LSB driver complementary output column")
    linearity.add_argument("--clk", required=True, help="clock column, whose rising edges close the settled values")
    linearity.add_argument("--vdd", type=float, help="clock threshold is vdd/2 (default: the clock's mid-swing)")
    linearity.add_argument("--start-ns", type=float, required=True,
                           help="the first q/qb crossing at or after this time starts the first code")
    linearity.add_argument("--first-code", type=int, default=0, help="code held in the first window")
    linearity.add_argument("--period-ns", type=float, default=UPDATE_NS, help="update period")
    linearity.add_argument("--csv", help="per-code table")
    linearity.set_defaults(run=_linearity)

    step = commands.add_parser("step", parents=[common, checks], help="settling of full-scale steps")
    step.add_argument("--clk", default="v(clk)", help="clock column, read when no edges are given")
    step.add_argument("--vdd", type=float, help="clock threshold is vdd/2 (default: the clock's mid-swing)")
    step.add_argument("--rise-ns", type=float, action="append", help="clock edge of a rising step (repeat for more)")
    step.add_argument("--fall-ns", type=float, action="append", help="clock edge of a falling step (repeat for more)")
    step.add_argument("--hold-ns", type=float, help="hold after each edge (default: to the next edge)")
    step.add_argument("--lsb-mv", type=float, help="LSB for the band (default: measured swing / 255)")
    step.add_argument("--final-ns", type=float, nargs=2, metavar=("START", "END"),
                      help="window of the settled value, after each edge (default: the last fifth of the hold)")
    step.add_argument("--bounce", action="append", metavar="NAME=HIGH,LOW",
                      help="print the peak-to-peak of column HIGH less column LOW over the record as bounce_NAME_mv")
    step.set_defaults(run=_step)

    calibrated = commands.add_parser("calibrated", parents=[common, checks],
                                     help="time at which cal_done rose, and the run checks")
    calibrated.set_defaults(run=_calibrated)

    function = commands.add_parser("function", parents=[common], help="settled error of held codes")
    function.add_argument("--start-ns", type=float, required=True, help="start of the first hold")
    function.add_argument("--codes", default=",".join(map(str, FUNCTION_SEQUENCE)), help="held codes in order")
    function.add_argument("--hold-updates", type=int, default=2, help="updates each code is held")
    function.add_argument("--period-ns", type=float, default=UPDATE_NS, help="update period")
    function.add_argument("--csv", help="per-hold table")
    function.set_defaults(run=_function)

    spectrum = commands.add_parser("sfdr", help="spur-free dynamic range of a coherent tone")
    spectrum.add_argument("--means", required=True,
                          help="per-update mean outputs; a relative path is taken in $SIGNOFF_DIR when that is set")
    spectrum.add_argument("--first", type=int, default=0, help="update that starts the record")
    spectrum.add_argument("--updates", type=int, default=TONE_UPDATES, help="updates in the record")
    spectrum.add_argument("--cycles", type=int, default=TONE_CYCLES, help="tone periods in the record")
    spectrum.add_argument("--period-ns", type=float, default=UPDATE_NS, help="update period")
    spectrum.add_argument("--csv", help="per-bin table")
    spectrum.set_defaults(run=_sfdr)

    resonance = commands.add_parser("resonance", help="resonance and Q of a supply impedance from an .ac sweep")
    resonance.add_argument("--wave", default="impedance.txt",
                           help="wrdata file of the sweep; a relative path is taken in $SIGNOFF_DIR when that is set")
    resonance.add_argument("--impedance", action="append", metavar="NAME=REAL,IMAGINARY",
                           help="columns of one impedance, whose figures end in _NAME (default: =zre,zim, no name)")
    resonance.add_argument("--highest-order", type=int, default=8, help="highest order of the rational fit")
    resonance.add_argument("--highest-mhz", type=float, default=1000.0, help="highest resonance counted")
    resonance.set_defaults(run=_resonance)
    return parser


def _format(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{value:.6g}"


def main(argv=None):
    args = _parser().parse_args(argv)
    try:
        figures = args.run(args)
        bad = [name for name, value in figures if not math.isfinite(value)]
        if bad:
            raise MeasureError(f"{', '.join(bad)} came out non-finite")
    except MeasureError as error:
        print(f"ts_measure {args.command}: {error}", file=sys.stderr)
        return 2
    for name, value in figures:
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
