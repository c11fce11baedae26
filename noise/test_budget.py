#!/usr/bin/env python3
# ----------------------------------------------------------------------
# test_budget.py  known-answer tests of the jitter budget
# ----------------------------------------------------------------------

import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np
from scipy.integrate import quad

sys.path.insert(0, str(Path(__file__).resolve().parent))
import budget  # noqa: E402
import extract  # noqa: E402

FREF = 50e6
N = 16
F_OUT = N * FREF
H0 = 3e12        # rad/C
WHITE = 1e-22    # A^2/Hz
H_EDGE = 50.0    # s/C


# ======================================================================
# Synthetic run folder
# ======================================================================

def write_spectrum(path, frequency, amplitude):
    rows = "\n".join(f"{f:.6e} {a:.6e}" for f, a in zip(frequency, amplitude))
    path.write_text(" frequency onoise_spectrum\n" + rows + "\n")


def make_run(folder, scale=1.0, correction=1.0, phases=8):
    """One ring node with a constant h and one output node, both fed by
    white noise; filter noise far below the rest"""
    folder = Path(folder)
    frequency = np.logspace(3, 9.3, 26)
    (folder / "settings.txt").write_text(
        f"n = {N}\nfref = {FREF}\nvdd = 1.8\ntemp = 27\nkvco = 3e8\ncorrection = {correction}\n")
    (folder / "extract.txt").write_text("delay_xring.s2p = 0.0\nperiod = 1.25e-9\n")
    (folder / "bias_points.txt").write_text(
        "phase xring.s2p xring.vsr xring.vdr clk_out\n"
        + "".join(f"{k / phases} 0.9 0.3 1.5 0.9\n" for k in range(phases)))
    isf = ["# synthetic"]
    for k in range(phases):
        isf.append(f"ring xring.s2p {k / phases} {scale * H0:.6e}")
        isf.append(f"buffer clk_out {k / phases} {H_EDGE:.6e}")
        isf.append(f"ring xring.vsr {k / phases} 0")
        isf.append(f"ring xring.vdr {k / phases} 0")
    (folder / "isf_table.txt").write_text("\n".join(isf) + "\n")
    for k in range(phases):
        for name in ("xring_s2p", "xring_vsr", "xring_vdr", "clk_out"):
            write_spectrum(folder / f"noise_{k:02d}_{name}.txt", frequency, np.full(26, np.sqrt(WHITE)))
    filter_f = np.logspace(3, 8, 51)
    write_spectrum(folder / "filter_noise.txt", filter_f, np.full(51, 1e-15))
    write_spectrum(folder / "filter_z.txt", filter_f, np.full(51, 1.0))
    return folder


def expected_ring_ps(scale, correction):
    def density(f):
        shaping = budget.injection_highpass(f, correction, FREF) ** 2
        return (scale * H0) ** 2 * WHITE / (2 * np.pi * f) ** 2 * shaping
    variance, _ = quad(density, budget.F_LOW, budget.F_HIGH, limit=400)
    return np.sqrt(variance) / (2 * np.pi * F_OUT) * 1e12


# ======================================================================
# Tests
# ======================================================================

class Equations(unittest.TestCase):

    def test_white_free_running_closed_form(self):
        # Constant h, white noise, no shaping:
        # sigma^2 = h^2 S / (4 pi^2) (1/f1 - 1/f2)
        f = np.logspace(np.log10(budget.F_LOW), np.log10(budget.F_HIGH), 400)
        h = np.full((1, 16), H0)
        density = np.full((1, 16, len(f)), WHITE)
        free = budget.ring_free(f, h, density, density[:, :, 0])
        expected = np.sqrt(H0 ** 2 * WHITE / (4 * np.pi ** 2) * (1 / budget.F_LOW - 1 / budget.F_HIGH))
        self.assertAlmostEqual(budget.jitter_ps(f, free, F_OUT) / (expected / (2 * np.pi * F_OUT) * 1e12), 1, delta=2e-3)

    def test_sine_isf_uses_its_rms(self):
        # h = H0 cos: white noise sees mean(h^2) = H0^2 / 2
        grid = np.arange(64) / 64
        h = (H0 * np.cos(2 * np.pi * grid))[None, :]
        value = budget.upconversion(h, np.full((1, 64, 3), WHITE), np.full((1, 64), WHITE))
        np.testing.assert_allclose(value, H0 ** 2 / 2 * WHITE, rtol=1e-9)

    def test_flicker_reaches_only_through_the_mean(self):
        # A zero-mean h leaves baseband flicker out; a constant h keeps it
        grid = np.arange(64) / 64
        f = np.array([1e4, 1e6])
        flicker = np.broadcast_to(1e-18 / f, (1, 64, 2))
        carrier = np.full((1, 64), 0.0)
        odd = budget.upconversion((H0 * np.cos(2 * np.pi * grid))[None, :], flicker, carrier)
        even = budget.upconversion(np.full((1, 64), H0), flicker, carrier)
        np.testing.assert_allclose(odd, 0, atol=1e-12 * even[0])
        np.testing.assert_allclose(even, H0 ** 2 * 1e-18 / f, rtol=1e-9)

    def test_injection_shaping(self):
        beta = 0.6
        self.assertAlmostEqual(budget.injection_highpass(FREF / 2, beta, FREF), 2 / (2 - beta), places=9)
        self.assertAlmostEqual(budget.injection_lowpass(1.0, beta, FREF), 1.0, places=6)
        self.assertLess(budget.injection_highpass(1e3, beta, FREF), 1e-3)
        # full correction: |1 - 1/z| = 2 sin(pi f / fref) reaches 1/sqrt(2)
        expected = FREF / np.pi * np.arcsin(1 / (2 * np.sqrt(2)))
        self.assertAlmostEqual(budget.bandwidth(1.0, FREF) / expected, 1.0, delta=0.005)

    def test_reference_multiplied_by_n(self):
        # -150 dBc/Hz times 16 squared, flat with full correction: 0.7117 ps
        f = np.logspace(np.log10(budget.F_LOW), np.log10(budget.F_HIGH), 400)
        value = budget.jitter_ps(f, budget.reference(f, N, 1.0, FREF), F_OUT)
        self.assertAlmostEqual(value, 0.7117, delta=0.001)


class RunFolder(unittest.TestCase):

    def run_budget(self, **options):
        with tempfile.TemporaryDirectory() as folder:
            return budget.main(make_run(folder, **options), plot=False)

    def test_ring_and_buffer_known_answers(self):
        results = self.run_budget(correction=0.5)
        self.assertAlmostEqual(results["ring_ps"] / expected_ring_ps(1.0, 0.5), 1, delta=0.01)
        edge = np.sqrt(4 * np.pi ** 2 * H_EDGE ** 2 * WHITE * (budget.F_HIGH - budget.F_LOW)) / (2 * np.pi * F_OUT)
        self.assertAlmostEqual(results["outbuf_ps"] / (edge * 1e12), 1, delta=0.01)

    def test_factor_two_in_the_isf_shows(self):
        single = self.run_budget(correction=0.5)["ring_ps"]
        double = self.run_budget(scale=2.0, correction=0.5)["ring_ps"]
        self.assertAlmostEqual(double / single, 2.0, delta=0.01)

    def test_weaker_injection_gives_more_ring_jitter(self):
        strong = self.run_budget(correction=0.9)["ring_ps"]
        weak = self.run_budget(correction=0.3)["ring_ps"]
        # white 1/f^2 noise above the injection bandwidth: roughly sqrt(0.9 / 0.3)
        self.assertGreater(weak, 1.4 * strong)

    def test_garbled_spectrum_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder)
            (Path(folder) / "noise_03_xring_s2p.txt").write_text(" frequency onoise_spectrum\n1e3 nan\n1e4 x\n")
            with self.assertRaises(budget.BudgetError):
                budget.main(folder, plot=False)

    def test_missing_spectrum_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder)
            (Path(folder) / "noise_05_clk_out.txt").unlink()
            with self.assertRaises(budget.BudgetError):
                budget.main(folder, plot=False)

    def test_garbled_isf_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            make_run(folder)
            (Path(folder) / "isf_table.txt").write_text("ring xring.s2p 0.1\n")
            with self.assertRaises(budget.BudgetError):
                budget.main(folder, plot=False)

    def test_correction_out_of_range_fails(self):
        with self.assertRaises(budget.BudgetError):
            self.run_budget(correction=0.0)


class Extraction(unittest.TestCase):

    def test_step_sign_and_size(self):
        # Edges 3 ps late after the kick give +3 ps; early gives -3 ps
        period = 1.25e-9
        edges = np.arange(40) * period / 2 + 1e-9
        for shift in (3e-12, -3e-12):
            moved = edges + np.where(edges > 10e-9, shift, 0.0)
            self.assertAlmostEqual(extract.step_at(moved, period, 10e-9) / shift, 1.0, places=6)

    def test_crossings_direction(self):
        time = np.linspace(0.1e-9, 1.9e-9, 1801)
        wave = np.sin(2 * np.pi * time / 1e-9)
        rising = extract.crossings(time, wave, 0.0, 1)
        falling = extract.crossings(time, wave, 0.0, -1)
        np.testing.assert_allclose(rising, [1e-9], atol=1e-13)
        np.testing.assert_allclose(falling, [0.5e-9, 1.5e-9], atol=1e-13)

    def test_garbled_waveform_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "isf.txt"
            path.write_text(" time v(s1p)\n0 1\n1e-12 x\n")
            with self.assertRaises(extract.ExtractError):
                extract.read_columns(path)

    def test_kick_too_close_fails(self):
        period = 1.25e-9
        edges = np.arange(40) * period / 2
        with self.assertRaises(extract.ExtractError):
            extract.step_at(edges, period, 10e-9, following=10.5e-9)


if __name__ == "__main__":
    unittest.main()
