#!/usr/bin/env python3
# ----------------------------------------------------------------------
# extract.py  impulse sensitivity and bias points from the kick run
# ----------------------------------------------------------------------
"""Reads the kick transient (isf.txt) and its schedule (kicks.txt) in a run
folder and writes isf_table.txt, bias_points.txt and extract.txt there."""

import sys
from pathlib import Path

import numpy as np

RING_NODES = ["s1p", "s1n", "xring.s2p", "xring.s2n", "outp", "outn", "xring.s4p", "xring.s4n"]
PHASES = 16


class ExtractError(Exception):
    pass


# ======================================================================
# Reading
# ======================================================================

def read_columns(path):
    """wrdata file with vector names, one time column"""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ExtractError(f"{path}: no vector names in the first line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ExtractError(f"{path}: unreadable data ({error})") from error
    if data.shape[1] != len(header) or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise ExtractError(f"{path}: ragged, short or non-finite data")
    names = [name[2:-1] if name.startswith("v(") else name for name in header]
    return {name: data[:, index] for index, name in enumerate(names)}


def read_settings(path):
    settings = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, separator, value = line.partition("=")
        if not separator:
            raise ExtractError(f"{path}:{number}: not a name = value line")
        settings[name.strip()] = float(value)
    return settings


def read_schedule(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 4 or fields[3] not in ("ring", "buffer", "injection"):
            raise ExtractError(f"{path}:{number}: expected node time charge kind")
        rows.append((fields[0], float(fields[1]), float(fields[2]), fields[3]))
    if not rows:
        raise ExtractError(f"{path}: no kicks")
    return rows


# ======================================================================
# Edges
# ======================================================================

def crossings(time, signal, level, direction):
    """Linearly interpolated crossings, direction +1 rising or -1 falling"""
    above = signal > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def step_at(edges, period, when, previous=-np.inf, following=np.inf, settle=2.0, span=1.9):
    """Edge-time step across one kick, from the settled edges on each side
    with one common period. Positive is a delay."""
    first = max(when - span * period, previous + settle * period)
    last = min(when + (settle + span) * period, following - 0.05 * period)
    before = edges[(edges > first) & (edges < when - 0.05 * period)]
    after = edges[(edges > when + settle * period) & (edges < last)]
    if len(before) < 2 or len(after) < 2:
        raise ExtractError(f"too few settled edges around the kick at {when:.4e} s")
    times = np.concatenate([before, after])
    index = np.round((times - before[0]) / (period / 2))
    design = np.column_stack([np.ones_like(times), index, np.r_[np.zeros(len(before)), np.ones(len(after))]])
    solution, *_ = np.linalg.lstsq(design, times, rcond=None)
    residual = times - design @ solution
    if np.max(np.abs(residual)) > 0.05 * period:
        raise ExtractError(f"edges around the kick at {when:.4e} s do not fit one period")
    return solution[2]


def ring_steps(wave, schedule, period, kind):
    """Step of the ring's edges across each kick of one kind. Buffer kicks
    leave the ring alone, so only ring kicks and injections bound the
    settled windows."""
    time = wave["time"]
    differential = wave["outp"] - wave["outn"]
    edges = np.sort(np.r_[crossings(time, differential, 0.0, 1), crossings(time, differential, 0.0, -1)])
    moving = sorted(row[1] for row in schedule if row[3] in ("ring", "injection"))
    steps = []
    for node, when, charge, row_kind in schedule:
        if row_kind != kind:
            continue
        index = moving.index(when)
        previous = moving[index - 1] if index > 0 else -np.inf
        following = moving[index + 1] if index + 1 < len(moving) else np.inf
        steps.append((node, when, charge, step_at(edges, period, when, previous, following)))
    return edges, steps


def phase_of(when, references, period):
    previous = references[references <= when]
    if len(previous) == 0:
        raise ExtractError(f"no reference edge before {when:.4e} s")
    return ((when - previous[-1]) / period) % 1.0


# ======================================================================
# Sensitivities
# ======================================================================

def ring_sensitivity(wave, schedule, period):
    """h(phase) in rad/C for each ring-kicked node, phase against the
    rising crossing of s2p"""
    reference = reference_edges(wave)
    _, steps = ring_steps(wave, schedule, period, "ring")
    return [(node, phase_of(when, reference, period), -2 * np.pi * delay / period / charge)
            for node, when, charge, delay in steps]


def buffer_sensitivity(wave, schedule, period):
    """Shift of the next rising clk_out edge per unit charge, s/C"""
    time = wave["time"]
    clock = crossings(time, wave["clk_out"], 0.5 * (wave["clk_out"].max() + wave["clk_out"].min()), 1)
    ring = crossings(time, wave["outp"] - wave["outn"], 0.0, 1)
    reference = reference_edges(wave)
    kicks = [row for row in schedule if row[3] == "buffer"]
    if not kicks:
        return []
    start, stop = kicks[0][1], kicks[-1][1] + 2 * period
    chosen = clock[(clock > start) & (clock < stop)]
    delays = np.array([edge - ring[ring < edge][-1] for edge in chosen])
    baseline = np.median(delays)
    rows = []
    for node, when, charge, kind in kicks:
        later = np.nonzero(chosen > when)[0]
        if len(later) == 0:
            raise ExtractError(f"no clk_out edge after the kick at {when:.4e} s")
        shift = delays[later[0]] - baseline
        rows.append((node, phase_of(when, reference, period), shift / charge))
    return rows


def injection_correction(wave, schedule, period):
    """Correction per injection: slope of the ring's pull against the
    offset of the reference edge, at the stable zero of the pull"""
    edges, steps = ring_steps(wave, schedule, period, "injection")
    pulls = [delay for _, _, _, delay in steps]
    offsets = [phase_of(when, edges, period / 2) * period / 2 for _, when, _, _ in steps]
    if len(pulls) < 8:
        raise ExtractError("fewer than 8 injections in the schedule")
    offsets, pulls = np.array(offsets), np.array(pulls)
    order = np.argsort(offsets)
    offsets, pulls = offsets[order], pulls[order]

    # stable zero: the pull rises through zero as the reference moves later
    half = period / 2
    following = np.r_[pulls[1:], pulls[0]]
    rising = np.nonzero((pulls <= 0) & (following > 0))[0]
    if len(rising) != 1:
        raise ExtractError(f"injection pull has {len(rising)} stable points in half a period")
    k = rising[0]
    zero = offsets[k] - pulls[k] * ((offsets[(k + 1) % len(offsets)] - offsets[k]) % half) / (following[k] - pulls[k])
    distance = (offsets - zero + half / 2) % half - half / 2
    near = np.abs(distance) < 0.08 * period + 1e-15
    if np.count_nonzero(near) < 3:
        raise ExtractError("fewer than 3 injections near the stable point")
    slope = np.polyfit(distance[near], pulls[near], 1)[0]
    return slope, offsets, pulls


def reference_edges(wave):
    node = wave["xring.s2p"]
    return crossings(wave["time"], node, 0.5 * (node.max() + node.min()), 1)


# ======================================================================
# Bias points
# ======================================================================

def bias_points(wave, schedule, period):
    """Node voltages at PHASES points of the last settled cycle before the
    first kick, and each ring node's delay against s2p"""
    time = wave["time"]
    reference = reference_edges(wave)
    start_candidates = reference[reference < schedule[0][1] - period]
    if len(start_candidates) == 0:
        raise ExtractError("no settled cycle before the first kick")
    start = start_candidates[-1]
    moments = start + period * np.arange(PHASES) / PHASES
    held = [name for name in wave if name not in ("time", "ref")]
    table = np.column_stack([np.arange(PHASES) / PHASES] + [np.interp(moments, time, wave[name]) for name in held])

    window = (time > start - period) & (time < start + 2 * period)
    delays = {}
    for node in RING_NODES:
        signal = wave[node][window]
        rising = crossings(time[window], signal, 0.5 * (signal.max() + signal.min()), 1)
        rising = rising[rising >= start]
        if len(rising) == 0:
            raise ExtractError(f"no rising edge of {node} in the bias cycle")
        delays[node] = ((rising[0] - start) / period) % 1.0
    return held, table, delays


# ======================================================================
# Main
# ======================================================================

def main(folder):
    folder = Path(folder)
    settings = read_settings(folder / "settings.txt")
    period = 1.0 / (settings["n"] * settings["fref"])
    wave = read_columns(folder / "isf.txt")
    schedule = read_schedule(folder / "kicks.txt")

    rows = ring_sensitivity(wave, schedule, period) + buffer_sensitivity(wave, schedule, period)
    with open(folder / "isf_table.txt", "w") as out:
        out.write("# node phase sensitivity (ring: rad/C, buffer: s/C), from extract.py\n")
        for node, phase, value in rows:
            kind = "buffer" if node.startswith("xout.") or node == "clk_out" else "ring"
            out.write(f"{kind} {node} {phase:.6f} {value:.6e}\n")

    held, table, delays = bias_points(wave, schedule, period)
    with open(folder / "bias_points.txt", "w") as out:
        out.write("phase " + " ".join(held) + "\n")
        for row in table:
            out.write(" ".join(f"{value:.6f}" for value in row) + "\n")

    lines = [f"delay_{node} = {delay:.6f}" for node, delay in delays.items()]
    lines.append(f"period = {period:.6e}")
    if any(row[3] == "injection" for row in schedule):
        slope, offsets, pulls = injection_correction(wave, schedule, period)
        lines.append(f"correction = {slope:.6f}")
        with open(folder / "injection_pull.txt", "w") as out:
            out.write("# offset_s pulled_s, from extract.py\n")
            for offset, pull in zip(offsets, pulls):
                out.write(f"{offset:.6e} {pull:.6e}\n")
    (folder / "extract.txt").write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: extract.py RUN_FOLDER")
    try:
        main(sys.argv[1])
    except (ExtractError, KeyError, OSError) as error:
        sys.exit(f"extract.py: {error}")
