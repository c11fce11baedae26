#!/usr/bin/env python3
# ----------------------------------------------------------------------
# budget.py  phase-noise and jitter budget of the injection-locked ring
# ----------------------------------------------------------------------
"""Jitter estimate from simulated impulse sensitivities and device noise.
ngspice devices are silent in transient, so no jitter here is measured.

Reads a run folder written by noise::jitter and prints name = value lines.
Spectra are one-sided: S_i in A^2/Hz, S_phi in rad^2/Hz."""

import sys
from pathlib import Path

import numpy as np
from scipy.integrate import simpson
from scipy.optimize import nnls

BOLTZMANN = 1.380649e-23
F_LOW, F_HIGH = 10e3, 25e6
REFERENCE_FLOOR_DBC = -150.0
GRID = 256

# Pump noise is a hand estimate: both current sources of a side on for
# the reset overlap and its edges, gm/I of 10 /V, gamma of 1.
PUMP_ON_S = 300e-12
PUMP_GM_PER_A = 10.0
PUMP_GAMMA = 1.0


class BudgetError(Exception):
    pass


# ======================================================================
# Inputs
# ======================================================================

def read_pairs(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, separator, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise BudgetError(f"{path}:{number}: not a name = value line") from None
        if not separator:
            raise BudgetError(f"{path}:{number}: not a name = value line")
    return values


def read_spectrum(path):
    """wrdata file: frequency and a noise amplitude in units/sqrt(Hz)"""
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (ValueError, OSError) as error:
        raise BudgetError(f"{path}: unreadable spectrum ({error})") from None
    if data.shape[1] != 2 or data.shape[0] < 3 or not np.all(np.isfinite(data)) or np.any(data[:, 0] <= 0):
        raise BudgetError(f"{path}: expected frequency and amplitude columns")
    return data[:, 0], data[:, 1] ** 2


def read_isf(path):
    table = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#") or not line.strip():
            continue
        fields = line.split()
        try:
            kind, node, phase, value = fields[0], fields[1], float(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise BudgetError(f"{path}:{number}: expected kind node phase sensitivity") from None
        if len(fields) != 4 or not np.isfinite(value):
            raise BudgetError(f"{path}:{number}: expected kind node phase sensitivity")
        table.setdefault(node, (kind, []))[1].append((phase, value))
    return {node: (kind, np.array(sorted(rows))) for node, (kind, rows) in table.items()}


# ======================================================================
# Device noise and sensitivity over the cycle
# ======================================================================

def fit_spectrum(frequency, density, top=100e6):
    """S_i(f) = white + flicker / f, fitted in relative error below top.
    Printed as a summary only; the sums below use the spectrum itself."""
    keep = frequency <= top
    f, s = frequency[keep], density[keep]
    if np.any(s <= 0):
        raise BudgetError("noise density not positive")
    design = np.column_stack([1.0 / s, 1.0 / (f * s)])
    (white, flicker), _ = nnls(design, np.ones_like(s))
    return white, flicker


def periodic(phases, values, grid):
    """Linear interpolation of samples over one cycle, wrapping at 1"""
    order = np.argsort(phases)
    p, v = np.asarray(phases)[order], np.asarray(values)[order]
    return np.interp(grid % 1.0, np.r_[p[-1] - 1, p, p[0] + 1], np.r_[v[-1], v, v[0]])


def at_frequency(frequency, density, f):
    """Log-log interpolation of node by phase spectra, last axis frequency"""
    logs = np.log(density)
    shape = logs.shape[:-1]
    flat = logs.reshape(-1, logs.shape[-1])
    values = np.array([np.interp(np.log(f), np.log(frequency), row) for row in flat])
    return np.exp(values).reshape(shape + np.shape(f))


def upconversion(h, baseband, carrier):
    """Effective density of dphi/dt (or of an edge error per unit time) from
    cyclostationary sources, arrays node by phase (by frequency for the
    baseband). The cycle's mean of h sqrt(S) carries the noise at the
    offset itself, flicker included; the rest of h^2 S, which takes noise
    from around the harmonics, uses the density at the carrier.
        S = sum_nodes mean(h sqrt(S_f))^2 + mean(h^2 S_c) - mean(h sqrt(S_c))^2
    For white noise this is sum_nodes mean(h^2 S), Hajimiri's Gamma_rms form."""
    direct = np.mean(h[:, :, None] * np.sqrt(baseband), axis=1) ** 2
    rest = np.mean(h ** 2 * carrier, axis=1) - np.mean(h * np.sqrt(carrier), axis=1) ** 2
    return np.sum(direct + rest[:, None], axis=0)


# ======================================================================
# Transfer functions
# ======================================================================

def injection_highpass(f, correction, fref):
    """Ring phase to output: each injection removes a share of the error"""
    z = np.exp(2j * np.pi * f / fref)
    return np.abs((1 - 1 / z) / (1 - (1 - correction) / z))


def injection_lowpass(f, correction, fref):
    z = np.exp(2j * np.pi * f / fref)
    return np.abs(correction / (1 - (1 - correction) / z))


def bandwidth(correction, fref):
    f = np.logspace(3, np.log10(fref / 2), 4000)
    above = np.nonzero(injection_highpass(f, correction, fref) >= 1 / np.sqrt(2))[0]
    return f[above[0]] if len(above) else np.nan


# ======================================================================
# Sources
# ======================================================================

def ring_free(f, h, baseband, carrier):
    """Free-running ring, h in rad/C: S_phi = S_dphi / (2 pi f)^2"""
    return upconversion(h, baseband, carrier) / (2 * np.pi * f) ** 2


def buffer_edges(f, period, h, baseband, carrier):
    """clk_out edge error, h in s/C, one sample a cycle: the edge error
    has density T^2 times the upconverted density, and S_phi is
    (2 pi / T)^2 times that"""
    return (2 * np.pi) ** 2 * upconversion(h, baseband, carrier) * np.ones_like(f)


def reference(f, n, correction, fref, floor_dbc=REFERENCE_FLOOR_DBC):
    return 2 * 10 ** (floor_dbc / 10) * n ** 2 * injection_lowpass(f, correction, fref) ** 2


def control(f, gain, control_density):
    """vcn moves against vcp, so the ring sees half the differential"""
    return (gain / 2) ** 2 * control_density / f ** 2


def pump_density(current, fref, impedance):
    side = 2 * 4 * BOLTZMANN * 300 * PUMP_GAMMA * PUMP_GM_PER_A * current * PUMP_ON_S * fref
    return impedance ** 2 / 2 * side


def jitter_ps(f, phase_density, f_out):
    return np.sqrt(simpson(phase_density, x=f)) / (2 * np.pi * f_out) * 1e12


# ======================================================================
# Run folder
# ======================================================================

def node_spectra(folder, names, phases):
    """Noise density of every held node at every bias point"""
    spectra = []
    for name in names:
        rows = []
        for k in range(phases):
            frequency, density = read_spectrum(folder / f"noise_{k:02d}_{name.replace('.', '_')}.txt")
            if np.any(density <= 0):
                raise BudgetError(f"{name}: noise density not positive at bias point {k}")
            rows.append(density)
        spectra.append(rows)
    try:
        return frequency, np.array(spectra)
    except ValueError:
        raise BudgetError("noise spectra differ in length") from None


def sensitivities(names, isf, extracted, grid):
    """h of every held node on the phase grid. Ring nodes that were not
    kicked take the kicked stage node's h, moved by their own delay."""
    rows = {"ring": [], "buffer": []}
    for name in ("xring.s2p", "xring.vsr", "xring.vdr"):
        if name not in isf or name not in names:
            raise BudgetError(f"no kicks or no bias points on {name}")
    stage = isf["xring.s2p"][1]
    for index, name in enumerate(names):
        if name in isf:
            kind, samples = isf[name]
            h = periodic(samples[:, 0], samples[:, 1], grid)
        elif f"delay_{name}" in extracted:
            kind = "ring"
            shift = extracted[f"delay_{name}"] - extracted["delay_xring.s2p"]
            h = periodic(stage[:, 0], stage[:, 1], grid - shift)
        else:
            continue
        rows[kind].append((index, h))
    if not rows["buffer"]:
        raise BudgetError("no output-buffer kicks")
    return rows


def main(folder, plot=True):
    folder = Path(folder)
    settings = read_pairs(folder / "settings.txt")
    extracted = read_pairs(folder / "extract.txt")
    n, fref = settings["n"], settings["fref"]
    f_out = n * fref
    period = 1 / f_out
    correction = settings["correction"]
    if not 0 < correction <= 1.5:
        raise BudgetError(f"correction per injection {correction} outside (0, 1.5]")

    lines = (folder / "bias_points.txt").read_text().splitlines()
    names = lines[0].split()[1:]
    phases = sum(1 for line in lines[1:] if line.strip())
    frequency, spectra = node_spectra(folder, names, phases)
    isf = read_isf(folder / "isf_table.txt")

    # sources and sensitivities on one fine phase grid
    grid = np.arange(GRID) / GRID
    coarse = np.arange(phases) / phases
    fine = np.array([[periodic(coarse, spectra[node, :, k], grid) for k in range(len(frequency))]
                     for node in range(len(names))]).transpose(0, 2, 1)
    rows = sensitivities(names, isf, extracted, grid)

    f = np.logspace(np.log10(F_LOW), np.log10(F_HIGH), 400)

    def group(kind, nodes=None):
        chosen = [(index, h) for index, h in rows[kind] if nodes is None or names[index] in nodes]
        h = np.array([h for _, h in chosen])
        density = fine[[index for index, _ in chosen]]
        return h, at_frequency(frequency, density, f), at_frequency(frequency, density, f_out)

    # free-running ring, its tails apart for the summary
    tails = ("xring.vsr", "xring.vdr")
    free = ring_free(f, *group("ring"))
    free_tails = ring_free(f, *group("ring", tails))

    # shaping and the other sources
    highpass = injection_highpass(f, correction, fref) ** 2
    filter_f, filter_s = read_spectrum(folder / "filter_noise.txt")
    z_f, z_squared = read_spectrum(folder / "filter_z.txt")
    control_density = np.interp(f, filter_f, filter_s) + pump_density(
        settings.get("icp", 200e-6), fref, np.sqrt(np.interp(f, z_f, z_squared)))
    sources = {
        "ring": free * highpass,
        "reference": reference(f, n, correction, fref),
        "loop": control(f, settings["kvco"], control_density) * highpass,
        "outbuf": buffer_edges(f, period, *group("buffer")),
    }
    total = sum(sources.values())

    results = {f"{name}_ps": jitter_ps(f, density, f_out) for name, density in sources.items()}
    results["jitter_ps"] = jitter_ps(f, total, f_out)
    results["ring_tail_ps"] = jitter_ps(f, free_tails * highpass, f_out)
    results["correction"] = correction
    results["injection_bandwidth_mhz"] = bandwidth(correction, fref) / 1e6
    at_1mhz = np.argmin(np.abs(f - 1e6))
    results["free_ring_dbc_1mhz"] = 10 * np.log10(free[at_1mhz] / 2)
    results["locked_dbc_1mhz"] = 10 * np.log10(total[at_1mhz] / 2)
    stage = names.index("xring.s2p")
    white, flicker = fit_spectrum(frequency, spectra[stage].mean(axis=0))
    results["stage_white_pa"] = np.sqrt(white) * 1e12
    results["stage_flicker_corner_mhz"] = flicker / white / 1e6 if white > 0 else np.inf
    if plot:
        draw(folder / "noise_budget.png", f, sources, total, free, settings)
    return results


def draw(path, f, sources, total, free, settings):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    axes.semilogx(f, 10 * np.log10(free / 2), ":", color="grey", label="ring, free running")
    for name, density in sources.items():
        axes.semilogx(f, 10 * np.log10(density / 2), label=name)
    axes.semilogx(f, 10 * np.log10(total / 2), "k", linewidth=2, label="total")
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Estimate from simulated sensitivities and device noise\n"
                   f"{settings['n'] * settings['fref'] / 1e6:.0f} MHz, {settings['vdd']:g} V, "
                   f"{settings['temp']:g} C", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: budget.py RUN_FOLDER")
    try:
        for name, value in main(sys.argv[1]).items():
            print(f"{name} = {value:.4g}")
    except (BudgetError, KeyError, OSError) as error:
        sys.exit(f"budget.py: {error}")
