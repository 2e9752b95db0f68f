"""Tests of the post-processing module on synthetic waveforms."""

import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "python"))

import ts_measure as tm  # noqa: E402

NS = 1e-9
PS = 1e-12
LSB = 0.2 / 255
VDD = 1.8
Q = "v(xdut.xcore.xdrv0.q)"
QB = "v(xdut.xcore.xdrv0.qb)"
CLK = "v(xh.clk)"


# Synthetic waveforms

def time_grid(end, shortest, longest, seed=1):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(shortest, longest, int(end / shortest) + 2)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= end]


def write_wave(path, t, columns):
    names = ["time", *columns]
    data = np.column_stack([t, *columns.values()])
    np.savetxt(path, data, fmt="%.15e", header=" ".join(names), comments="")
    return path


def output_columns(vdiff):
    return {"v(outp)": 0.05 + vdiff / 2, "v(outn)": 0.05 - vdiff / 2}


def driver_outputs(t, instants, edge=40 * PS):
    """LSB driver outputs that cross exactly at each instant."""
    k = np.clip(np.rint((t - instants[0]) / (5 * NS)).astype(int), 0, len(instants) - 1)
    direction = np.where(k % 2 == 0, 1.0, -1.0)
    q = VDD / 2 + VDD / 2 * direction * np.clip((t - instants[k]) / edge, -1, 1)
    return q, VDD - q


def half_sine(t, begin, width, area):
    phase = (t - begin) / width
    inside = (phase > 0) & (phase < 1)
    return np.where(inside, area * math.pi / (2 * width) * np.sin(math.pi * phase), 0.0)


def clock_wave(t, first_edge, edge=50 * PS):
    """Clock of 5 ns period rising through mid-swing at first_edge and every 5 ns from there."""
    phase = np.mod(t - first_edge + 1.25 * NS, 5 * NS) - 1.25 * NS
    return VDD * np.clip(np.minimum(phase, 2.5 * NS - phase) / edge + 0.5, 0, 1)


def ramp_wave(planted=None, shift=0.0, glitch=0.0, tau=40 * PS, first=10 * NS, first_code=0, skew=0.0,
              delay=0.7 * NS, kicks=None):
    """Ideal ramp with planted DNL, optionally with a carry glitch and its calibration pulse.

    The LSB driver crosses delay after each rising clock edge, moved by shift and skew. kicks
    plants a 0.4 ns bump right after each clock edge, of that many LSB peak.
    """
    instants = first + shift + skew + 5 * NS * np.arange(257)
    clock_edges = first - delay + 5 * NS * np.arange(-1, 259)
    # the simulator takes short steps at every switching and clock edge, and so does this grid
    edges = (instants[:, None] + np.array([0, 2, 5, 10, 20]) * PS).ravel()
    ticks = (clock_edges[:, None] + np.array([-25, 0, 25]) * PS).ravel()
    t = time_grid(first + 258 * 5 * NS, 4 * PS, 25 * PS)
    t = np.union1d(t, np.concatenate((edges, ticks[(ticks > 0) & (ticks < t[-1])])))

    steps = np.full(256, LSB)
    for code, dnl in (planted or {}).items():
        steps[code] *= 1 + dnl
    steps[0] = 0.0
    levels = np.cumsum(steps) - 0.1
    held = levels[(first_code - 1 + np.arange(258)) % 256]
    held[0] = held[1]

    # held[k] is the level after instant k - 1, and held[0] the level before the ramp
    k = np.searchsorted(instants, t, side="right")
    since = np.clip(t - instants[np.clip(k - 1, 0, 256)], 0, None)
    vdiff = held[np.maximum(k - 1, 0)] + (held[k] - held[np.maximum(k - 1, 0)]) * (1 - np.exp(-since / tau))
    vdiff = np.where(k == 0, held[0], vdiff)

    # the carry into 128 dumps charge right after switching, the calibration pulse takes it back 2 ns later
    carry = instants[(128 - first_code) % 256]
    vdiff = vdiff + half_sine(t, carry, 0.2 * NS, glitch) - half_sine(t, carry + 2 * NS, 0.5 * NS, glitch)

    if kicks is not None:
        for edge, size in zip(clock_edges, np.broadcast_to(kicks, clock_edges.shape)):
            vdiff = vdiff + half_sine(t, edge + 20 * PS, 0.4 * NS, size * LSB * 0.8 * NS / math.pi)

    q, qb = driver_outputs(t, instants)
    return t, vdiff, q, qb, clock_wave(t, clock_edges[0]), levels


def endpoint(levels):
    lsb = (levels[-1] - levels[0]) / 255
    codes = np.arange(256)
    return np.diff(levels) / lsb - 1, (levels - levels[0]) / lsb - codes


def first_order_steps(order, tau_rise, tau_fall, delay=0.4 * NS):
    """Full-scale steps launched by the clock at 10 ns and 50 ns, with a 5 ns clock."""
    t = time_grid(90 * NS, 2 * PS, 10 * PS, seed=2)
    low, high = -0.1, 0.1
    edges = (10 * NS, 50 * NS)
    if order == "rise first":
        levels, taus = (low, high, low), (tau_rise, tau_fall)
    else:
        levels, taus = (high, low, high), (tau_fall, tau_rise)

    vdiff = np.full_like(t, levels[0])
    for n, edge in enumerate(edges):
        moving = t > edge + delay
        response = levels[n] + (levels[n + 1] - levels[n]) * (1 - np.exp(-(t - edge - delay) / taus[n]))
        vdiff = np.where(moving, response, vdiff)

    phase = np.mod(t + 1.25 * NS, 5 * NS) - 1.25 * NS
    clock = VDD * np.clip(np.minimum(phase, 2.5 * NS - phase) / (25 * PS) + 0.5, 0, 1)
    return t, vdiff, clock, edges


def analytic_settle(tau, delay=0.4 * NS):
    return delay + tau * math.log(255 / 0.5)


def held_codes(codes, planted, start=20 * NS, hold=10 * NS, tau=0.3 * NS):
    t = time_grid(start + hold * (len(codes) + 1), 10 * PS, 50 * PS, seed=3)
    targets = np.array([-0.1 + LSB * (code + planted.get(code, 0.0)) for code in codes])
    vdiff = np.full_like(t, targets[-1])
    for n, target in enumerate(targets):
        begin = start + n * hold + 0.5 * NS
        previous = targets[n - 1] if n else targets[-1]
        moving = t > begin
        vdiff = np.where(moving, target + (previous - target) * np.exp(-(t - begin) / tau), vdiff)
    return t, vdiff


def figures(text):
    found = {}
    for line in text.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    return found


# Helpers

@pytest.mark.parametrize("values, index", [([0.1, -0.3], 1), ([-0.3, 0.1], 0),
                                           ([0.3, -0.1], 0), ([-0.1, 0.3], 1)])
def test_worst_abs_picks_the_largest_magnitude(values, index):
    assert tm.worst_abs(values) == (index, pytest.approx(0.3))


def test_crossings_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 2.0, -2.0, -1.0])
    assert tm.crossings(t, y, 1.0, "rise") == pytest.approx([0.5])
    assert tm.crossings(t, y, 1.0, "fall") == pytest.approx([2.25])
    assert tm.crossings(t, y, 1.0) == pytest.approx([0.5, 2.25])
    assert tm.cross_pair(t, y, -y, "fall") == pytest.approx([2.5])
    assert tm.cross_pair(t, y, -y, "rise") == pytest.approx([])


def test_window_means_follow_uneven_samples():
    t = np.array([0.0, 1.0, 1.5, 4.0])
    y = 3 * t
    assert tm.window_means(t, y, [0.25, 1.2], [0.75, 3.2]) == pytest.approx([1.5, 6.6])
    with pytest.raises(tm.MeasureError):
        tm.window_means(t, y, [0.5], [4.5])


# Linearity

PLANTED = {128: 0.3, 64: -0.2}


def test_ramp_gives_the_planted_dnl_and_inl():
    t, vdiff, q, qb, clock, levels = ramp_wave(PLANTED)
    result = tm.measure_linearity(t, vdiff, q, qb, clock, start=8 * NS)
    dnl, inl = endpoint(levels)

    assert result.dnl[1:] == pytest.approx(dnl, abs=0.01)
    assert result.inl == pytest.approx(inl, abs=0.01)
    assert result.dnl[128] == pytest.approx(0.3, abs=0.01)
    assert result.dnl[64] == pytest.approx(-0.2, abs=0.01)
    assert result.inl[127] == pytest.approx(-0.25, abs=0.01)
    assert result.lsb == pytest.approx(LSB * 255.1 / 255, rel=1e-3)

    found = dict(result.figures())
    assert found["dnl_lsb"] == pytest.approx(0.3, abs=0.01)
    assert found["dnl_code"] == 128
    assert found["inl_lsb"] == pytest.approx(0.25, abs=0.01)
    assert found["inl_code"] == 127
    assert found["settled_dnl_lsb"] == pytest.approx(0.3, abs=0.01)


def test_ramp_cli_prints_figures_and_table(tmp_path, capsys):
    t, vdiff, q, qb, clock, _ = ramp_wave(PLANTED)
    write_wave(tmp_path / "wave.txt", t, {**output_columns(vdiff), Q: q, QB: qb, CLK: clock})
    table = tmp_path / "codes.csv"
    status = tm.main(["linearity", "--wave", str(tmp_path / "wave.txt"), "--q", Q, "--qb", QB, "--clk", CLK,
                      "--start-ns", "8", "--csv", str(table)])
    assert status == 0
    found = figures(capsys.readouterr().out)
    assert found["dnl_lsb"] == pytest.approx(0.3, abs=0.01)
    assert found["dnl_code"] == 128
    assert found["inl_code"] == 127

    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 256
    assert float(rows[64]["dnl_lsb"]) == pytest.approx(-0.2, abs=0.01)


def test_ramp_starting_mid_sequence_wraps_codes():
    t, vdiff, q, qb, clock, levels = ramp_wave(PLANTED, first_code=200)
    result = tm.measure_linearity(t, vdiff, q, qb, clock, start=8 * NS, first_code=200)
    # code 0 now follows the full-scale drop from 255, so only the settled values stay clean
    assert result.settled_dnl[1:] == pytest.approx(endpoint(levels)[0], abs=0.01)
    assert result.settled_dnl[128] == pytest.approx(0.3, abs=0.01)
    assert result.dnl[1] < -1


def test_carry_glitch_stays_with_its_code_when_switching_moves():
    nominal = tm.measure_linearity(*ramp_wave(glitch=2 * NS * LSB)[:5], start=8 * NS)
    t, vdiff, q, qb, clock, _ = ramp_wave(glitch=2 * NS * LSB, shift=-0.15 * NS)
    fast = tm.measure_linearity(t, vdiff, q, qb, clock, start=8 * NS)

    assert abs(nominal.dnl[128]) < 0.01
    assert fast.dnl[128] == pytest.approx(nominal.dnl[128], abs=0.01)
    assert fast.instants[0] == pytest.approx(nominal.instants[0] - 0.15 * NS, abs=1 * PS)

    # windows held at the nominal instants split the glitch from its calibration pulse
    fixed = tm.dnl_inl(tm.code_values(t, vdiff, nominal.instants))[1]
    assert abs(fixed[128] - nominal.dnl[128]) > 0.3


def test_carry_glitch_follows_an_uneven_switching_instant():
    nominal = tm.measure_linearity(*ramp_wave(glitch=2 * NS * LSB)[:5], start=8 * NS)
    skew = np.random.default_rng(4).uniform(-20 * PS, 20 * PS, 257)
    skew[128] = -0.12 * NS
    t, vdiff, q, qb, clock, _ = ramp_wave(glitch=2 * NS * LSB, skew=skew)
    uneven = tm.measure_linearity(t, vdiff, q, qb, clock, start=8 * NS)
    assert uneven.dnl[128] == pytest.approx(nominal.dnl[128], abs=0.01)

    # a window grid laid from the first measured instant would not follow the early carry
    grid = uneven.instants[0] + 5 * NS * np.arange(257)
    fixed = tm.dnl_inl(tm.code_values(t, vdiff, grid))[1]
    assert abs(fixed[128] - nominal.dnl[128]) > 0.3


def test_truncated_ramp_is_refused(tmp_path, capsys):
    t, vdiff, q, qb, clock, _ = ramp_wave()
    keep = t < 1200 * NS
    write_wave(tmp_path / "wave.txt", t[keep], {**output_columns(vdiff[keep]), Q: q[keep], QB: qb[keep],
                                                CLK: clock[keep]})
    with pytest.raises(tm.MeasureError, match="switching instants"):
        tm.measure_linearity(t[keep], vdiff[keep], q[keep], qb[keep], clock[keep], start=8 * NS)
    status = tm.main(["linearity", "--wave", str(tmp_path / "wave.txt"), "--q", Q, "--qb", QB, "--clk", CLK,
                      "--start-ns", "8"])
    captured = capsys.readouterr()
    assert status != 0
    assert " = " not in captured.out
    assert "switching instants" in captured.err


# Settled values

KICKS = np.random.default_rng(5).uniform(-3, 3, 260)


@pytest.mark.parametrize("delay", [0.6 * NS, 0.9 * NS])
def test_settled_dnl_ignores_a_kick_after_each_clock_edge(delay):
    clean = tm.measure_linearity(*ramp_wave(PLANTED, delay=delay)[:5], start=8 * NS)
    t, vdiff, q, qb, clock, levels = ramp_wave(PLANTED, delay=delay, kicks=KICKS)
    kicked = tm.measure_linearity(t, vdiff, q, qb, clock, start=8 * NS)

    assert kicked.settled_dnl[1:] == pytest.approx(endpoint(levels)[0], abs=0.005)
    assert kicked.settled_dnl == pytest.approx(clean.settled_dnl, abs=0.005)
    assert kicked.clock_edges == pytest.approx(kicked.instants[1:] - delay, abs=1 * PS)
    found = dict(kicked.figures())
    assert found["settled_dnl_lsb"] == pytest.approx(0.3, abs=0.01)

    # the last fifth of each window ends after the next clock edge and takes the kick in
    old = tm.dnl_inl(tm.code_values(t, vdiff, kicked.instants, tail=tm.TAIL))[1]
    assert np.abs(old - kicked.settled_dnl).max() > 0.3


def test_window_values_keep_the_whole_window():
    t, vdiff, q, qb, clock, _ = ramp_wave(PLANTED, kicks=KICKS)
    result = tm.measure_linearity(t, vdiff, q, qb, clock, start=8 * NS)
    values = tm.code_values(t, vdiff, result.instants)
    assert np.array_equal(result.values, values)
    lsb, dnl, inl = tm.dnl_inl(values)
    assert np.array_equal(result.dnl, dnl) and np.array_equal(result.inl, inl)
    # the kicks land in the windows, so the window DNL moves with them
    assert np.abs(result.dnl[1:] - endpoint(ramp_wave(PLANTED)[5])[0]).max() > 0.1


def test_settled_window_follows_the_clock_column(tmp_path, capsys):
    t, vdiff, q, qb, clock, _ = ramp_wave(PLANTED, kicks=KICKS)
    columns = {**output_columns(vdiff), Q: q, QB: qb, CLK: clock}
    write_wave(tmp_path / "wave.txt", t, columns)
    command = ["linearity", "--wave", str(tmp_path / "wave.txt"), "--q", Q, "--qb", QB, "--clk", CLK,
               "--start-ns", "8"]
    assert tm.main(command) == 0
    assert figures(capsys.readouterr().out)["settled_dnl_lsb"] == pytest.approx(0.3, abs=0.01)
    assert tm.main([*command, "--vdd", "1.8"]) == 0
    assert figures(capsys.readouterr().out)["settled_dnl_lsb"] == pytest.approx(0.3, abs=0.01)

    # an inverted clock puts its rising edges 2.5 ns early
    with pytest.raises(tm.MeasureError, match="clock inverted"):
        tm.measure_linearity(t, vdiff, q, qb, VDD - clock, start=8 * NS)
    write_wave(tmp_path / "wave.txt", t, {**columns, CLK: VDD - clock})
    assert tm.main(command) == 2

    # a clock that stops part way, or a missing clock column
    stopped = np.where(t > 600 * NS, 0.0, clock)
    with pytest.raises(tm.MeasureError, match="rises 0 times"):
        tm.measure_linearity(t, vdiff, q, qb, stopped, start=8 * NS)
    del columns[CLK]
    write_wave(tmp_path / "wave.txt", t, columns)
    assert tm.main(command) == 2
    captured = capsys.readouterr()
    assert " = " not in captured.out
    assert CLK in captured.err


# Settling

@pytest.mark.parametrize("order", ["rise first", "fall first"])
@pytest.mark.parametrize("tau_rise, tau_fall", [(0.25 * NS, 0.4 * NS), (0.4 * NS, 0.25 * NS)])
def test_settling_matches_first_order_steps(order, tau_rise, tau_fall):
    t, vdiff, clock, edges = first_order_steps(order, tau_rise, tau_fall)
    rises, falls = tm.find_step_edges(t, clock, vdiff)
    if order == "rise first":
        assert (rises, falls) == (pytest.approx([edges[0]], abs=1 * PS), pytest.approx([edges[1]], abs=1 * PS))
    else:
        assert (rises, falls) == (pytest.approx([edges[1]], abs=1 * PS), pytest.approx([edges[0]], abs=1 * PS))

    found = dict(tm.measure_steps(t, vdiff, rises, falls).figures())
    assert found["settle_rise_ns"] == pytest.approx(analytic_settle(tau_rise) / NS, abs=0.003)
    assert found["settle_fall_ns"] == pytest.approx(analytic_settle(tau_fall) / NS, abs=0.003)
    assert found["settle_ns"] == pytest.approx(analytic_settle(max(tau_rise, tau_fall)) / NS, abs=0.003)
    assert found["lsb_mv"] == pytest.approx(LSB * 1e3, rel=1e-6)


def test_settling_cli_with_stated_edges(tmp_path, capsys):
    t, vdiff, clock, edges = first_order_steps("rise first", 0.25 * NS, 0.4 * NS)
    wave = write_wave(tmp_path / "wave.txt", t, {**output_columns(vdiff), "v(clk)": clock})

    assert tm.main(["step", "--wave", str(wave), "--rise-ns", "10", "--fall-ns", "50"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["settle_ns"] == pytest.approx(analytic_settle(0.4 * NS) / NS, abs=0.003)

    # edges or outputs swapped must not give a figure
    assert tm.main(["step", "--wave", str(wave), "--rise-ns", "50", "--fall-ns", "10"]) == 2
    assert tm.main(["step", "--wave", str(wave), "--outp", "v(outn)", "--outn", "v(outp)",
                    "--rise-ns", "10", "--fall-ns", "50"]) == 2
    assert " = " not in capsys.readouterr().out


def test_step_already_in_band_at_the_edge_settles_at_zero():
    t, vdiff, _, _ = first_order_steps("rise first", 0.25 * NS, 0.4 * NS)
    found = dict(tm.measure_steps(t, vdiff, [13 * NS], [50 * NS]).figures())
    assert found["settle_rise_ns"] == 0.0
    assert found["settle_fall_ns"] > 2.5

def pulse_and_tail_steps(pulse=0.25, tail=0.35, tau=1.5 * NS, feedthrough=(0.0, 0.0)):
    """The worked case of a step that settles late behind its calibration pulse.

    The rising step at 10 ns carries a step of pulse LSB below its final value until the next
    edge at 15 ns, and a tail of tail LSB at 4 ns after the edge that decays with tau. The falling
    step at 50 ns settles at once. Each feedthrough entry plants a 0.3 ns glitch of that many LSB
    at 12.5 ns into the hold of its step, where no data moves.
    """
    t = time_grid(90 * NS, 2 * PS, 10 * PS, seed=4)
    low, high = -0.1, -0.1 + 255 * LSB
    rise, fall = 10 * NS, 50 * NS
    since = t - rise
    during = (t > rise) & (t < fall)
    vdiff = np.where(during, high - tail * LSB * np.exp(-(since - 4 * NS) / tau), low)
    vdiff = np.where(during & (since < 5 * NS), vdiff - pulse * LSB, vdiff)
    for edge, size in zip((rise, fall), feedthrough):
        vdiff = vdiff + size * LSB * (half_sine(t, edge + 12.5 * NS, 0.3 * NS, 1.0) * 0.3 * NS * 2 / math.pi)
    return t, vdiff, [rise], [fall]


def test_settled_value_after_the_pulse_finds_the_late_step():
    t, vdiff, rises, falls = pulse_and_tail_steps()
    found = dict(tm.measure_steps(t, vdiff, rises, falls, hold=5 * NS, final=(10 * NS, 15 * NS)).figures())
    # 0.25 + 0.35 exp(-x / 1.5 ns) = 0.5 at x = 0.505 ns after the 4 ns point
    assert found["settle_rise_ns"] == pytest.approx(4.0 + 1.5 * math.log(0.35 / 0.25), abs=0.02)
    assert found["settle_ns"] == pytest.approx(4.505, abs=0.02)
    assert found["settle_fall_ns"] < 0.01

    # the settled value read while the pulse still flows hides the late step
    early = dict(tm.measure_steps(t, vdiff, rises, falls, hold=5 * NS).figures())
    assert early["settle_rise_ns"] == pytest.approx(2.86, abs=0.05)


@pytest.mark.parametrize("sizes", [(0.3, 0.12), (0.12, 0.3)])
def test_feedthrough_is_the_largest_glitch_of_a_quiet_window(sizes):
    t, vdiff, rises, falls = pulse_and_tail_steps(pulse=0.0, tail=0.0, feedthrough=sizes)
    found = dict(tm.measure_steps(t, vdiff, rises, falls, hold=5 * NS, final=(10 * NS, 15 * NS)).figures())
    assert found["feedthrough_lsb"] == pytest.approx(max(sizes), rel=0.05)
    quiet = dict(tm.measure_steps(t, vdiff, rises, falls, hold=5 * NS, final=(5 * NS, 10 * NS)).figures())
    assert quiet["feedthrough_lsb"] < 0.01


def test_settled_value_window_is_checked(tmp_path, capsys):
    t, vdiff, rises, falls = pulse_and_tail_steps()
    with pytest.raises(tm.MeasureError):
        tm.measure_steps(t, vdiff, rises, falls, final=(15 * NS, 10 * NS))
    with pytest.raises(tm.MeasureError):
        tm.measure_steps(t, vdiff, rises, falls, final=(30 * NS, 45 * NS))
    wave = write_wave(tmp_path / "wave.txt", t, output_columns(vdiff))
    assert tm.main(["step", "--wave", str(wave), "--rise-ns", "10", "--fall-ns", "50", "--hold-ns", "5",
                    "--final-ns", "10", "15"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["settle_ns"] == pytest.approx(4.505, abs=0.02)
    with pytest.raises(SystemExit):
        tm.main(["step", "--wave", str(wave), "--rise-ns", "10", "--fall-ns", "50", "--final-ns", "10"])




# Run checks

def calibration_wave(tmp_path, rise_ns, end_ns=20.0):
    t = np.linspace(0, end_ns * NS, 401)
    cal_done = VDD / (1 + np.exp(-(t - rise_ns * NS) / (50 * PS)))
    vdiff = np.zeros_like(t)
    return write_wave(tmp_path / "wave.txt", t, {**output_columns(vdiff), "v(cal_done)": cal_done,
                                                 "v(xh.half)": np.full_like(t, VDD / 2)})


def test_calibrated_reports_when_cal_done_rose(tmp_path, capsys):
    wave = calibration_wave(tmp_path, 7.0)
    assert tm.main(["calibrated", "--wave", str(wave), "--cal-done", "v(cal_done)", "--cal-done-ns", "8"]) == 0
    assert figures(capsys.readouterr().out)["cal_done_ns"] == pytest.approx(7.0, abs=0.01)
    # too late for the first code, and the default bound is the wave's first point
    assert tm.main(["calibrated", "--wave", str(wave), "--cal-done", "v(cal_done)", "--cal-done-ns", "6"]) == 2
    assert tm.main(["calibrated", "--wave", str(wave), "--cal-done", "v(cal_done)"]) == 2
    # the half-supply column read as cal_done and the other way round
    assert tm.main(["calibrated", "--wave", str(wave), "--cal-done", "v(xh.half)", "--half", "v(cal_done)",
                    "--cal-done-ns", "8"]) == 2
    assert " = " not in capsys.readouterr().out


def test_cal_done_that_falls_again_is_refused(tmp_path):
    t = np.linspace(0, 20 * NS, 401)
    cal_done = np.where((t > 5 * NS) & (t < 12 * NS), VDD, 0.0)
    with pytest.raises(tm.MeasureError):
        tm.check_calibrated(t, cal_done, np.full_like(t, VDD / 2), 15 * NS)
    # high again before the end: the last rise counts
    cal_done = np.where(t > 5 * NS, VDD, 0.0) - np.where((t > 9 * NS) & (t < 10 * NS), VDD, 0.0)
    assert tm.check_calibrated(t, cal_done, np.full_like(t, VDD / 2), 15 * NS) == pytest.approx(10 * NS, abs=0.06 * NS)


@pytest.mark.parametrize("fault", ["Warning: d_cosim failed to load the vvp file",
                                   "Error: Icarus shim: Cannot open /nokit/ts_cal_logic_cosim.vvp",
                                   "event at 1.2e-07 is in the past"])
def test_cosim_fault_in_the_log_fails_the_step(tmp_path, capsys, fault):
    t, vdiff, clock, edges = first_order_steps("rise first", 0.25 * NS, 0.4 * NS)
    columns = {**output_columns(vdiff), "v(cal_done)": np.full_like(t, VDD), "v(xh.half)": np.full_like(t, VDD / 2)}
    wave = write_wave(tmp_path / "wave.txt", t, columns)
    log = tmp_path / "run.log"
    command = ["step", "--wave", str(wave), "--rise-ns", "10", "--fall-ns", "50", "--log", str(log),
               "--cal-done", "v(cal_done)"]
    log.write_text("Circuit: step\nNote: d_cosim loaded\n")
    assert tm.main(command) == 0
    assert figures(capsys.readouterr().out)["settle_ns"] == pytest.approx(analytic_settle(0.4 * NS) / NS, abs=0.003)
    log.write_text(f"Circuit: step\n{fault}\n")
    assert tm.main(command) == 2
    log.unlink()
    assert tm.main(command) == 2
    # cal_done low through the steps
    columns["v(cal_done)"] = np.zeros_like(t)
    write_wave(tmp_path / "wave.txt", t, columns)
    log.write_text("Circuit: step\n")
    assert tm.main(command) == 2
    assert " = " not in capsys.readouterr().out


# Function

def test_function_finds_the_planted_error(tmp_path, capsys):
    planted = {128: 0.3, 31: -0.2}
    t, vdiff = held_codes(tm.FUNCTION_SEQUENCE, planted)
    result = tm.measure_function(t, vdiff, 20 * NS)
    assert dict(result.figures())["error_lsb"] == pytest.approx(0.3, abs=0.005)
    assert dict(result.figures())["error_code"] == 128
    expected = [planted.get(code, 0.0) for code in tm.FUNCTION_SEQUENCE]
    assert result.error == pytest.approx(expected, abs=0.005)

    wave = write_wave(tmp_path / "wave.txt", t, output_columns(vdiff))
    table = tmp_path / "holds.csv"
    assert tm.main(["function", "--wave", str(wave), "--start-ns", "20", "--csv", str(table)]) == 0
    found = figures(capsys.readouterr().out)
    assert found["error_lsb"] == pytest.approx(0.3, abs=0.005)
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    assert [int(row["code"]) for row in rows] == list(tm.FUNCTION_SEQUENCE)
    assert float(rows[2]["error_lsb"]) == pytest.approx(-0.2, abs=0.005)


def test_function_with_own_sequence_and_hold():
    codes = (0, 100, 255)
    t, vdiff = held_codes(codes, {100: -0.4}, hold=15 * NS)
    result = tm.measure_function(t, vdiff, 20 * NS, codes, hold=15 * NS)
    assert dict(result.figures())["error_lsb"] == pytest.approx(0.4, abs=0.005)
    assert result.error[1] == pytest.approx(-0.4, abs=0.005)


def test_function_run_as_script_in_run_folder(tmp_path):
    t, vdiff = held_codes(tm.FUNCTION_SEQUENCE, {223: 0.1})
    write_wave(tmp_path / "wave.txt", t, output_columns(vdiff))
    done = subprocess.run([sys.executable, str(ROOT / "python" / "ts_measure.py"), "function", "--start-ns", "20"],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          cwd=ROOT)
    assert done.returncode == 0, done.stderr
    found = figures(done.stdout)
    assert found["error_lsb"] == pytest.approx(0.1, abs=0.005)
    assert found["error_code"] == 223


# Spectrum

FULL_MV = 100.0
BIN_MHZ = 200.0 / 4096


def tone(spurs=(), dc=0.0, updates=4096, cycles=205):
    """A 100 mV differential sine with spurs given as (bin, dBc) pairs."""
    n = np.arange(updates)
    vdiff = FULL_MV * 1e-3 * np.sin(2 * math.pi * cycles * n / updates + 0.4) + dc
    for spur_bin, level in spurs:
        # a cosine, so a spur at half the update rate keeps its whole amplitude
        vdiff = vdiff + FULL_MV * 1e-3 * 10 ** (level / 20) * np.cos(2 * math.pi * spur_bin * n / updates)
    return vdiff


def write_means(path, vdiff, start=0, extra=False):
    columns = {"update": start + np.arange(len(vdiff)), "outn": 0.05 - vdiff / 2, "outp": 0.05 + vdiff / 2}
    if extra:
        columns["code"] = np.zeros(len(vdiff))
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(f"{row[0]:d} " + " ".join(f"{value:.9e}" for value in row[1:]) + "\n")
    return path


def test_sfdr_of_a_tone_with_one_spur():
    found = dict(tm.sfdr(tone([(615, -50.0)]), 205).figures())
    assert found["sfdr_db"] == pytest.approx(50.0, abs=0.01)
    assert found["spur_bin"] == 615
    assert found["spur_mhz"] == pytest.approx(615 * BIN_MHZ, rel=1e-9)
    assert found["fundamental_mv"] == pytest.approx(FULL_MV, rel=1e-6)

    # twice the spur is 6.02 dB less range
    doubled = tm.sfdr(tone([(615, -50.0 + 20 * math.log10(2))]), 205)
    assert doubled.sfdr_db == pytest.approx(43.98, abs=0.01)
    assert tm.sfdr(tone([(615, -50.0)]), 205, period=10 * NS).spur_mhz == pytest.approx(615 * BIN_MHZ / 2)


@pytest.mark.parametrize("below, above", [(-42.0, -55.0), (-55.0, -42.0)])
def test_sfdr_takes_the_larger_spur_either_side_of_the_tone(below, above):
    result = tm.sfdr(tone([(100, below), (1000, above)]), 205)
    assert result.sfdr_db == pytest.approx(42.0, abs=0.01)
    assert result.spur_bin == (100 if below > above else 1000)


def test_spur_at_half_the_update_rate_reads_its_amplitude():
    result = tm.sfdr(tone([(2048, -40.0), (1000, -60.0)]), 205)
    assert result.spur_bin == 2048
    assert result.sfdr_db == pytest.approx(40.0, abs=0.01)
    assert result.spur_mhz == pytest.approx(100.0)


def test_dc_offset_is_not_a_spur():
    result = tm.sfdr(tone([(615, -50.0)], dc=1.0), 205)
    assert result.amplitude[0] == pytest.approx(1.0, rel=1e-9)
    assert result.spur_bin == 615
    assert result.sfdr_db == pytest.approx(50.0, abs=0.01)


def test_tone_that_is_not_the_largest_bin_is_refused():
    with pytest.raises(tm.MeasureError, match="largest bin is 615"):
        tm.sfdr(tone([(615, 3.0)]), 205)
    with pytest.raises(tm.MeasureError, match="largest bin is 205"):
        tm.sfdr(tone(), 204)


@pytest.mark.parametrize("updates, cycles", [(4095, 205), (8, 3), (4096, 0), (4096, 2048)])
def test_record_and_tone_are_checked(tmp_path, updates, cycles):
    with pytest.raises(tm.MeasureError):
        tm.sfdr(tone(updates=updates), cycles)
    means = write_means(tmp_path / "means.txt", tone())
    assert tm.main(["sfdr", "--means", str(means), "--updates", str(updates), "--cycles", str(cycles)]) == 2


def test_record_starts_at_the_first_update(tmp_path, capsys):
    vdiff = np.concatenate((np.full(100, 0.2), tone([(615, -50.0)])))
    means = write_means(tmp_path / "means.txt", vdiff, start=10, extra=True)
    assert tm.main(["sfdr", "--means", str(means), "--first", "110"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["sfdr_db"] == pytest.approx(50.0, abs=0.01)
    assert found["spur_bin"] == 615

    # the held prefix read as part of the tone leaks into the lowest bins
    assert tm.main(["sfdr", "--means", str(means), "--first", "10"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["spur_bin"] == 1
    assert found["sfdr_db"] < 25
    assert tm.main(["sfdr", "--means", str(means), "--first", "111"]) == 2
    assert tm.main(["sfdr", "--means", str(means), "--first", "9"]) == 2


def test_sfdr_run_as_script_writes_figures_and_table(tmp_path):
    write_means(tmp_path / "means.txt", tone([(615, -50.0), (1000, -70.0)]))
    done = subprocess.run([sys.executable, str(ROOT / "python" / "ts_measure.py"), "sfdr", "--means", "means.txt",
                           "--csv", "bins.csv"],
                          capture_output=True, text=True, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                          cwd=ROOT)
    assert done.returncode == 0, done.stderr
    assert [line.split(" = ")[0] for line in done.stdout.splitlines()] == [
        "sfdr_db", "hd2_dbc", "hd3_dbc", "spur_bin", "spur_mhz", "fundamental_mv"]
    found = figures(done.stdout)
    assert found["sfdr_db"] == pytest.approx(50.0, abs=0.01)
    assert found["spur_bin"] == 615
    assert found["spur_mhz"] == pytest.approx(30.0293, abs=1e-4)
    assert found["fundamental_mv"] == pytest.approx(FULL_MV, rel=1e-5)
    assert found["hd3_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert found["hd2_dbc"] < -200

    with open(tmp_path / "bins.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 2049
    assert float(rows[205]["magnitude_dbc"]) == pytest.approx(0.0, abs=1e-6)
    assert float(rows[615]["magnitude_dbc"]) == pytest.approx(-50.0, abs=0.01)
    assert float(rows[1000]["magnitude_dbc"]) == pytest.approx(-70.0, abs=0.01)
    assert float(rows[2048]["frequency_mhz"]) == pytest.approx(100.0)


# Harmonics

@pytest.mark.parametrize("hd2, hd3", [(-60.0, -72.0), (-72.0, -60.0)])
def test_harmonics_read_their_planted_levels(hd2, hd3):
    result = tm.sfdr(tone([(410, hd2), (615, hd3), (1000, -90.0)]), 205)
    found = dict(result.figures())
    assert found["hd2_dbc"] == pytest.approx(hd2, abs=0.01)
    assert found["hd3_dbc"] == pytest.approx(hd3, abs=0.01)
    assert found["sfdr_db"] == pytest.approx(-max(hd2, hd3), abs=0.01)
    assert found["spur_bin"] == (410 if hd2 > hd3 else 615)

    # twice the second harmonic is 6.02 dB more
    doubled = tm.sfdr(tone([(410, hd2 + 20 * math.log10(2)), (615, hd3)]), 205)
    assert doubled.harmonic_dbc(2) == pytest.approx(hd2 + 6.02, abs=0.01)
    assert doubled.harmonic_dbc(3) == pytest.approx(hd3, abs=0.01)


@pytest.mark.parametrize("cycles, bins", [(205, (410, 615)), (1500, (1096, 404)), (683, (1366, 2047)),
                                          (1365, (1366, 1)), (1024, (2048, None))])
def test_harmonics_fold_past_half_the_update_rate(cycles, bins):
    assert tm.harmonic_bin(cycles, 2, 4096) == bins[0]
    if bins[1] is None:
        # the third harmonic of a quarter-rate tone folds onto the tone itself
        with pytest.raises(tm.MeasureError, match="harmonic 3"):
            tm.sfdr(tone([(2048, -55.0)], cycles=cycles), cycles)
        return
    assert tm.harmonic_bin(cycles, 3, 4096) == bins[1]
    result = tm.sfdr(tone([(bins[0], -55.0), (bins[1], -65.0)], cycles=cycles), cycles)
    assert result.harmonic_dbc(2) == pytest.approx(-55.0, abs=0.01)
    assert result.harmonic_dbc(3) == pytest.approx(-65.0, abs=0.01)


def test_harmonic_on_the_tone_is_refused():
    with pytest.raises(tm.MeasureError, match="harmonic 2 of 32 cycles in 96 updates folds onto bin 32"):
        tm.sfdr(tone([(40, -50.0)], updates=96, cycles=32), 32)


def test_garbled_tone_gives_no_harmonics(tmp_path, capsys):
    samples = tone([(410, -60.0)])
    samples[100] = np.nan
    with pytest.raises(tm.MeasureError, match="not finite"):
        tm.sfdr(samples, 205)
    means = write_means(tmp_path / "means.txt", tone([(410, -60.0)]))
    text = means.read_text().splitlines()
    text[50] = text[50].replace("e-", "x-", 1)
    means.write_text("\n".join(text) + "\n")
    assert tm.main(["sfdr", "--means", str(means)]) == 2
    write_means(tmp_path / "means.txt", tone([(410, -60.0)])[:4000])
    assert tm.main(["sfdr", "--means", str(means)]) == 2
    captured = capsys.readouterr()
    assert "hd2_dbc" not in captured.out and " = " not in captured.out


# Bad input

GOOD = "time v(outp) v(outn)\n0 0.1 0.0\n1e-9 0.1 0.0\n2e-9 0.1 0.0\n"
BAD_FILES = {
    "empty": "",
    "header only": "time v(outp) v(outn)\n",
    "garbled row": GOOD + "3e-9 0.1 zz\n",
    "short row": GOOD + "3e-9 0.1\n",
    "truncated number": GOOD + "3e-9 0.1 1.0e-\n",
    "not a number": GOOD.replace("0.1 0.0\n2e-9", "nan 0.0\n2e-9"),
    "time going back": GOOD + "1.5e-9 0.1 0.0\n",
    "no header": GOOD.split("\n", 1)[1],
    "missing column": "time v(outp)\n0 0.1\n1e-9 0.1\n",
}


@pytest.mark.parametrize("case", sorted(BAD_FILES))
def test_bad_wave_is_refused(case, tmp_path, capsys):
    path = tmp_path / "wave.txt"
    path.write_text(BAD_FILES[case])
    with pytest.raises(tm.MeasureError):
        tm.read_wave(path, ["v(outp)", "v(outn)"])
    assert tm.main(["function", "--wave", str(path), "--start-ns", "0"]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert str(path) in captured.err


def test_missing_file_is_refused(tmp_path, capsys):
    with pytest.raises(tm.MeasureError, match="cannot read"):
        tm.read_wave(tmp_path / "absent.txt", ["v(outp)"])
    for command in (["function", "--start-ns", "0"], ["step"],
                    ["linearity", "--q", Q, "--qb", QB, "--clk", CLK, "--start-ns", "0"]):
        assert tm.main([*command, "--wave", str(tmp_path / "absent.txt")]) == 2
    assert capsys.readouterr().out == ""


def test_missing_column_fails_the_script(tmp_path):
    write_wave(tmp_path / "wave.txt", np.arange(4) * NS, {"v(outp)": np.zeros(4), "v(outn)": np.zeros(4)})
    done = subprocess.run([sys.executable, str(ROOT / "python" / "ts_measure.py"), "linearity",
                           "--wave", str(tmp_path / "wave.txt"), "--q", Q, "--qb", QB, "--clk", CLK,
                           "--start-ns", "0"],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert done.stdout == ""
    assert Q in done.stderr


def test_read_wave_matches_columns_without_case(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(GOOD.replace("v(outn)", "V(OUTN)") + "\n")
    wave = tm.read_wave(path, ["v(outn)"])
    assert sorted(wave) == ["time", "v(outn)"]
    assert wave["time"] == pytest.approx([0, 1e-9, 2e-9])


def means_text(rows=20):
    return "update outp outn\n" + "".join(f"{n} 0.05{n % 10} 0.04{n % 10}\n" for n in range(rows))


BAD_MEANS = {
    "empty": ("", "is empty"),
    "header only": ("update outp outn\n", "no data rows"),
    "garbled row": (means_text().replace("7 0.057", "7 0.0x7"), "line 9: not a number"),
    "short row": (means_text().replace("12 0.052 0.042", "12 0.052"), "line 14: 2 fields"),
    "missing column": (means_text().replace(" outn", " code"), "no column outn"),
    "not a number": (means_text().replace("15 0.055", "15 nan"), "line 17: a value is not finite"),
    "skipped update": (means_text().replace("\n5 ", "\n6 ", 1), "line 7: update 6 follows 4"),
    "too few rows": (means_text(4095), "updates 0 .. 4094"),
}


@pytest.mark.parametrize("case", sorted(BAD_MEANS))
def test_bad_means_are_refused(case, tmp_path, capsys):
    text, message = BAD_MEANS[case]
    path = tmp_path / "means.txt"
    path.write_text(text)
    if case != "too few rows":
        with pytest.raises(tm.MeasureError, match=message):
            tm.read_means(path)
    assert tm.main(["sfdr", "--means", str(path)]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err
    assert case == "too few rows" or str(path) in captured.err


def test_missing_means_file_is_refused(tmp_path, capsys):
    with pytest.raises(tm.MeasureError, match="cannot read"):
        tm.read_means(tmp_path / "absent.txt")
    assert tm.main(["sfdr", "--means", str(tmp_path / "absent.txt")]) == 2
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "absent.txt" in captured.err


# Supply bounce

def bounce_columns(t, rail=8e-3, ground=3e-3):
    """A supply ringing by rail and its ground by ground, in antiphase: the difference swings
    2 * (rail + ground) peak to peak."""
    ring = np.where((t > 20 * NS) & (t < 40 * NS), np.sin(2 * np.pi * t / (5 * NS)), 0.0)
    return {"v(vddd)": VDD + rail * ring, "v(xh.vssd)": -ground * ring,
            "v(vdda)": VDD + 0.5 * rail * ring, "v(xh.vssa)": 0.5 * ground * ring}


def test_bounce_is_the_peak_to_peak_of_supply_less_ground():
    t = np.linspace(0, 60 * NS, 60001)
    columns = bounce_columns(t)
    swing = tm.peak_to_peak(t, columns["v(vddd)"], columns["v(xh.vssd)"])
    assert swing == pytest.approx(2 * 11e-3, rel=2e-3)
    # a ground that moves with its supply is no bounce
    assert tm.peak_to_peak(t, columns["v(vdda)"], columns["v(xh.vssa)"]) == pytest.approx(2 * 2.5e-3, rel=2e-3)


def test_bounce_window_excludes_what_lies_outside():
    t = np.linspace(0, 60 * NS, 60001)
    high = np.where((t > 40 * NS) & (t < 41 * NS), VDD + 0.1, VDD)
    assert tm.peak_to_peak(t, high, 0 * t, 0, 30 * NS) == 0.0
    assert tm.peak_to_peak(t, high, 0 * t) == pytest.approx(0.1)
    with pytest.raises(tm.MeasureError, match="not inside"):
        tm.peak_to_peak(t, high, 0 * t, 10 * NS, 70 * NS)


def test_step_prints_each_bounce(tmp_path, capsys):
    t, vdiff, clock, _ = first_order_steps("rise first", 0.25 * NS, 0.4 * NS)
    columns = {**output_columns(vdiff), "v(clk)": clock, **bounce_columns(t, 8e-3, 3e-3)}
    wave = write_wave(tmp_path / "wave.txt", t, columns)
    assert tm.main(["step", "--wave", str(wave), "--rise-ns", "10", "--fall-ns", "50",
                    "--bounce", "vddd=v(vddd),v(xh.vssd)", "--bounce", "vdda=v(vdda),v(xh.vssa)"]) == 0
    found = figures(capsys.readouterr().out)
    assert found["bounce_vddd_mv"] == pytest.approx(22.0, rel=0.01)
    assert found["bounce_vdda_mv"] == pytest.approx(5.0, rel=0.01)


@pytest.mark.parametrize("spec", ["vddd=v(vddd),v(nowhere)", "vddd=v(vddd)", "=v(vddd),v(xh.vssd)"])
def test_bad_bounce_is_refused(spec, tmp_path, capsys):
    t, vdiff, clock, _ = first_order_steps("rise first", 0.25 * NS, 0.4 * NS)
    wave = write_wave(tmp_path / "wave.txt", t, {**output_columns(vdiff), **bounce_columns(t)})
    assert tm.main(["step", "--wave", str(wave), "--rise-ns", "10", "--fall-ns", "50", "--bounce", spec]) == 2
    assert " = " not in capsys.readouterr().out


# Supply resonance

PINS_NH = 2.0


def sweep(points=300):
    return np.logspace(6, np.log10(3e9), points)


def tank(freq, capacitance, series=0.2, inductance=PINS_NH * 1e-9):
    """Pins (L and R in series) across a plain capacitor: Q = sqrt(L / C) / R exactly."""
    s = 2j * np.pi * freq
    return 1 / (1 / (s * inductance + series) + s * capacitance)


def write_sweep(path, freq, z):
    data = np.column_stack([freq, z.real, z.imag])
    np.savetxt(path, data, fmt="%.15e", header="frequency zre zim", comments="")
    return path


def test_resonance_of_a_plain_tank():
    result = tm.dominant_resonance(sweep(), tank(sweep(), 1e-9))
    assert result.frequency == pytest.approx(1 / (2 * np.pi * np.sqrt(2e-9 * 1e-9)), rel=1e-3)
    assert result.q == pytest.approx(np.sqrt(2e-9 / 1e-9) / 0.2, rel=1e-3)
    assert result.peak_ohm == pytest.approx(abs(tank(sweep(), 1e-9)).max())


def test_resonance_of_a_damped_decap_matches_its_poles():
    # 200 pF direct and 800 pF through 2.5 ohm: the poles are the roots of
    # (sL + r)(s C1 (1 + s R C2) + s C2) + 1 + s R C2
    freq = sweep()
    s = 2j * np.pi * freq
    direct, damped, series = 200e-12, 800e-12, 2.5
    z = 1 / (1 / (s * 2e-9 + 0.2) + s * direct + 1 / (series + 1 / (s * damped)))
    roots = np.roots(np.polyadd(np.polymul([2e-9, 0.2], [series * direct * damped, direct + damped, 0]),
                                [series * damped, 1]))
    pole = roots[np.argmax(roots.imag)]
    result = tm.dominant_resonance(freq, z)
    assert result.frequency == pytest.approx(abs(pole) / (2 * np.pi), rel=1e-3)
    assert result.q == pytest.approx(abs(pole) / (-2 * pole.real), rel=1e-3)
    assert 0.65 < result.q < 0.8


@pytest.mark.parametrize("larger", ["low", "high"])
def test_the_larger_peak_is_the_resonance(larger):
    # Two tanks in series: 1 nF at 0.1 ohm peaks at 20 ohm near 113 MHz, 100 pF at 0.5 ohm at
    # 40 ohm near 356 MHz. Scaling one tank by four makes its peak the larger one.
    freq = sweep(400)
    low, high = tank(freq, 1e-9, 0.1), tank(freq, 100e-12, 0.5)
    z = 4 * low + high if larger == "low" else low + 4 * high
    result = tm.dominant_resonance(freq, z)
    expected = 1e-9 if larger == "low" else 100e-12
    assert result.frequency == pytest.approx(1 / (2 * np.pi * np.sqrt(2e-9 * expected)), rel=1e-3)


def test_overdamped_network_reads_half():
    freq = sweep()
    s = 2j * np.pi * freq
    z = 1 / (1 / (s * 2e-9 + 0.2) + 1 / (5.0 + 1 / (s * 1e-9)))
    result = tm.dominant_resonance(freq, z)
    assert result.q == 0.5
    assert result.peak_ohm == pytest.approx(abs(z).max())


def test_board_ringing_seen_through_the_pins_is_no_resonance():
    # 244 pF direct and 1826 pF through 1.4 ohm are overdamped with the pins, while the board's
    # 200 pF rings with its own 0.5 nH through 0.5 ohm near 500 MHz at Q near 3
    freq = sweep(400)
    s = 2j * np.pi * freq
    board = 1 / (1 / (s * 0.5e-9 + 0.1 + 1 / (s * 200e-12)) + 1 / 0.5)
    decap = 1 / (s * 244e-12 + 1 / (1.4 + 1 / (s * 1826e-12)))
    z = 1 / (1 / (s * 2e-9 + 0.2 + board) + 1 / decap)
    result = tm.dominant_resonance(freq, z)
    assert result.q == 0.5
    assert result.frequency == pytest.approx(freq[np.argmax(abs(z))])
    assert result.frequency < 300e6


def test_resonance_cli_prints_figures(tmp_path, capsys):
    write_sweep(tmp_path / "impedance.txt", sweep(), tank(sweep(), 500e-12, 0.5))
    assert tm.main(["resonance", "--wave", str(tmp_path / "impedance.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["resonance_mhz"]) == pytest.approx(159.15, rel=1e-3)
    assert float(printed["q"]) == pytest.approx(4.0, rel=1e-3)


def test_resonance_cli_names_each_impedance(tmp_path, capsys):
    freq = sweep()
    low, high = tank(freq, 1e-9, 0.5), tank(freq, 250e-12, 0.5)
    data = np.column_stack([freq, low.real, low.imag, high.real, high.imag])
    np.savetxt(tmp_path / "impedance.txt", data, fmt="%.15e", header="frequency zre_d zim_d zre_a zim_a", comments="")
    assert tm.main(["resonance", "--wave", str(tmp_path / "impedance.txt"),
                    "--impedance", "vddd=zre_d,zim_d", "--impedance", "vdda=zre_a,zim_a"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["resonance_vddd_mhz"]) == pytest.approx(112.54, rel=1e-3)
    assert float(printed["resonance_vdda_mhz"]) == pytest.approx(225.08, rel=1e-3)
    assert float(printed["q_vddd"]) == pytest.approx(np.sqrt(2) / 0.5, rel=1e-3)
    assert float(printed["q_vdda"]) == pytest.approx(np.sqrt(8) / 0.5, rel=1e-3)
    assert tm.main(["resonance", "--wave", str(tmp_path / "impedance.txt"), "--impedance", "vddd=zre_d"]) == 2
    assert tm.main(["resonance", "--wave", str(tmp_path / "impedance.txt"), "--impedance", "vddd=zre_x,zim_d"]) == 2


@pytest.mark.parametrize("case", ["missing", "time scale", "garbled", "zero"])
def test_bad_sweep_is_refused(case, tmp_path, capsys):
    path = tmp_path / "impedance.txt"
    if case == "time scale":
        path.write_text("time zre zim\n0 1 0\n1e-9 1 0\n")
    elif case == "garbled":
        write_sweep(path, sweep(), tank(sweep(), 1e-9))
        path.write_text(path.read_text().replace("e+06", "e+0x", 1))
    elif case == "zero":
        write_sweep(path, sweep(), 0 * tank(sweep(), 1e-9))
    assert tm.main(["resonance", "--wave", str(path)]) == 2
    assert capsys.readouterr().out == ""


def test_a_fit_that_misses_is_refused():
    freq = sweep()
    rng = np.random.default_rng(3)
    z = tank(freq, 1e-9) * (1 + 0.2 * rng.standard_normal(len(freq)))
    with pytest.raises(tm.MeasureError, match="misses"):
        tm.dominant_resonance(freq, z)
