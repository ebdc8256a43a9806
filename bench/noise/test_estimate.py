import math
import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import estimate  # noqa: E402

VDD = 1.8
PERIOD = 1.3e-9


def square(edges, period=PERIOD):
    """Rising edges at the given instants, falling half a period later, 2 ps ramps."""
    time, value = [0.0], [0.0]
    for edge in edges:
        time += [edge - 1e-12, edge + 1e-12, edge + period / 2 - 1e-12, edge + period / 2 + 1e-12]
        value += [0.0, VDD, VDD, 0.0]
    return {"time": np.array(time), "v(dco_out)": np.array(value)}


def shape(phase):
    return 3e12 * np.sin(2 * math.pi * phase) + 1e12 * np.cos(4 * math.pi * phase) + 0.5e12


class Edges(unittest.TestCase):
    def test_sine_crossings(self):
        time = np.linspace(0, 10e-9, 20001)
        wave = 0.9 + 0.9 * np.sin(2 * math.pi * 1e9 * time - 0.3)
        edges = estimate.rising_edges(time, wave, 0.9)
        expected = (0.3 / (2 * math.pi) + np.arange(10)) * 1e-9
        np.testing.assert_allclose(edges, expected, atol=1e-14)

    def test_falling_edges_ignored(self):
        wave = square([1e-9, 2.3e-9])
        self.assertEqual(len(estimate.rising_edges(wave["time"], wave["v(dco_out)"], VDD / 2)), 2)


class Sensitivity(unittest.TestCase):
    def run_kicks(self, scale=1.0, large_scale=2.0):
        kicks = estimate.kick_schedule(PERIOD)
        count = int((kicks[-1][0] + (estimate.TAIL_CYCLES + 3) * PERIOD) / PERIOD)
        base = (np.arange(count) + 0.37) * PERIOD
        moved = base.copy()
        for start, charge in kicks:
            first = np.searchsorted(base, start)
            phase = ((start + estimate.KICK_WIDTH / 2 - moved[first - 1]) / PERIOD) % 1.0
            gain = scale if abs(charge) == estimate.KICK_CHARGE else large_scale / 2
            step = -shape(phase) * gain * charge * PERIOD / (2 * math.pi)
            moved[first:] += step
        return estimate.impulse_sensitivity(kicks, square(moved), VDD)

    def test_known_shape(self):
        isf = self.run_kicks()
        np.testing.assert_allclose(isf["g"], shape(isf["phase"]), rtol=1e-3, atol=1e9)
        self.assertAlmostEqual(isf["linearity_gain"], 1.0, delta=0.02)

    def test_delay_is_negative(self):
        kicks = estimate.kick_schedule(PERIOD)
        count = int((kicks[-1][0] + (estimate.TAIL_CYCLES + 3) * PERIOD) / PERIOD)
        base = (np.arange(count) + 0.37) * PERIOD
        moved = base.copy()
        for start, charge in kicks:
            moved[np.searchsorted(base, start):] += 1e-12 * np.sign(charge)
        isf = estimate.impulse_sensitivity(kicks, square(moved), VDD)
        self.assertTrue(np.all(isf["g"] < 0))

    def test_nonlinear_kicks_flagged(self):
        isf = self.run_kicks(large_scale=1.0)
        self.assertAlmostEqual(isf["linearity_gain"], 0.5, delta=0.02)

    def test_missing_edges_fail(self):
        kicks = estimate.kick_schedule(PERIOD)
        base = (np.arange(20) + 0.37) * PERIOD
        with self.assertRaises(estimate.Failure):
            estimate.impulse_sensitivity(kicks, square(base), VDD)


class PhaseNoise(unittest.TestCase):
    def setUp(self):
        self.offsets = np.array([1e4, 1e5, 1e6, 1e7])
        phases = np.arange(8) / 8
        self.isf = {"phase": phases, "g": np.full(8, 2e12)}
        self.held = {"phase": phases, "frequency": self.offsets,
                     "white": {"xs3_n": np.full((8, 4), 4e-24), "xs3_p": np.zeros((8, 4))},
                     "flicker": {"xs3_n": np.tile(1e-19 / self.offsets, (8, 1)),
                                 "xs3_p": np.zeros((8, 4))}}
        self.stage = {"switching": ["xs3_n", "xs3_p"], "starving": ["xs3_ns", "xs3_ps"]}

    def starve(self, down, up):
        return {"pull_down": {"frequency": self.offsets, "devices": down, "current": 4e-5},
                "pull_up": {"frequency": self.offsets, "devices": up, "current": 2e-5}}

    def test_stage_devices(self):
        _, white, flicker, _ = estimate.phase_noise(self.isf, self.held, self.starve({}, {}),
                                                    self.stage, 0.8, 7.5e8)
        omega2 = (2 * math.pi * self.offsets) ** 2
        np.testing.assert_allclose(white, 5 * 4e24 * 4e-24 / omega2, rtol=1e-9)
        np.testing.assert_allclose(flicker, 5 * 4e24 * 1e-19 / self.offsets / omega2, rtol=1e-9)

    def test_bias_device_on_both_halves(self):
        source = (np.full(4, 9e-24), np.zeros(4))
        down = {"m.xbias.xn1.msky130_fd_pr__nfet_01v8": source}
        up = {"m.xbias.xn1.msky130_fd_pr__nfet_01v8": source}
        self.held["white"]["xs3_n"][:] = 0
        self.held["flicker"]["xs3_n"][:] = 0
        _, white, _, parts = estimate.phase_noise(self.isf, self.held, self.starve(down, up),
                                                  self.stage, 0.8, 7.5e8)
        fraction = 0.5 * (3e-12 / 4e-5 + 3e-12 / 2e-5)
        np.testing.assert_allclose(white, (7.5e8 * 0.8 * fraction) ** 2 / self.offsets ** 2, rtol=1e-9)
        self.assertTrue(np.all(parts["starving_white"] == 0))

    def test_own_starving_device(self):
        source = (np.full(4, 9e-24), np.zeros(4))
        down = {"m.xdco.xs3_ns.msky130_fd_pr__nfet_01v8": source}
        self.held["white"]["xs3_n"][:] = 0
        self.held["flicker"]["xs3_n"][:] = 0
        _, white, _, parts = estimate.phase_noise(self.isf, self.held, self.starve(down, {}),
                                                  self.stage, 1.0, 7.5e8)
        expected = 5 * (1 / 10) ** 2 * 9e-24 / 4e-5 ** 2 * 7.5e8 ** 2 / self.offsets ** 2
        np.testing.assert_allclose(white, expected, rtol=1e-9)
        self.assertTrue(np.all(parts["bias_white"] == 0))


class Spectra(unittest.TestCase):
    def test_resistors_counted(self):
        ones = np.ones(3)
        raw = {"frequency": np.array([1e4, 1e5, 1e6]),
               "onoise_spectrum": np.sqrt(ones * (25e-24 + 4e-24 + 1e-24)),
               "onoise.m.xbias.xn1.msky130_fd_pr__nfet_01v8": 5e-12 * ones,
               "onoise.m.xbias.xn1.msky130_fd_pr__nfet_01v8.1overf": 3e-12 * ones,
               "onoise.m.xbias.xn1.msky130_fd_pr__nfet_01v8.id": 4e-12 * ones,
               "onoise_r.xbias.xr1.x0.rbody": 2e-12 * ones,
               "onoise_r.xbias.xr1.x0.rbody_1overf": 0 * ones,
               "onoise_r.xbias.xr1.x0.rbody_thermal": 2e-12 * ones,
               "onoise_r.xbias.xr1.x0.rhead": 1e-12 * ones,
               "onoise_r.xbias.xr1.x0.rhead_1overf": 0.6e-12 * ones,
               "onoise_r.xbias.xr1.x0.rhead_thermal": 0.8e-12 * ones}
        devices = estimate.device_spectra(raw)
        self.assertEqual(sorted(devices), ["m.xbias.xn1.msky130_fd_pr__nfet_01v8",
                                           "r.xbias.xr1.x0.rbody", "r.xbias.xr1.x0.rhead"])
        np.testing.assert_allclose(sum(total for total, _ in devices.values()),
                                   raw["onoise_spectrum"] ** 2, rtol=1e-12)
        np.testing.assert_allclose(devices["r.xbias.xr1.x0.rhead"][1], 0.36e-24 * ones, rtol=1e-12)
        np.testing.assert_allclose(devices["r.xbias.xr1.x0.rbody"][1], 0 * ones)

    def test_resistor_is_a_shared_source(self):
        offsets = np.array([1e4, 1e5, 1e6, 1e7])
        phases = np.arange(8) / 8
        isf = {"phase": phases, "g": np.full(8, 2e12)}
        held = {"phase": phases, "frequency": offsets,
                "white": {"xs3_n": np.zeros((8, 4)), "xs3_p": np.zeros((8, 4))},
                "flicker": {"xs3_n": np.zeros((8, 4)), "xs3_p": np.zeros((8, 4))}}
        stage = {"switching": ["xs3_n", "xs3_p"], "starving": ["xs3_ns", "xs3_ps"]}
        source = (np.full(4, 9e-24), np.zeros(4))
        side = {"frequency": offsets, "devices": {"r.xbias.xr1.x0.rbody": source}, "current": 3e-5}
        _, white, _, parts = estimate.phase_noise(isf, held, {"pull_down": side, "pull_up": side},
                                                  stage, 0.8, 7.5e8)
        np.testing.assert_allclose(white, (7.5e8 * 0.8 * 3e-12 / 3e-5) ** 2 / offsets ** 2, rtol=1e-9)
        np.testing.assert_allclose(parts["bias_white"], white, rtol=1e-12)


class Helpers(unittest.TestCase):
    def test_crossing(self):
        offsets = np.logspace(3, 8, 51)
        self.assertAlmostEqual(estimate.crossing(offsets, 1e9 / offsets ** 3, 1e4 / offsets ** 2) / 1e5,
                               1.0, places=6)
        self.assertIsNone(estimate.crossing(offsets, 1e4 / offsets ** 2, 1e9 / offsets ** 3))

    def test_highpass_jitter(self):
        offsets = np.logspace(4, math.log10(25e6), 40)
        level = 1e4
        corner = 1e6
        expected = math.sqrt(level / corner * (math.atan(25e6 / corner) - math.atan(1e4 / corner)))
        jitter = estimate.highpass_jitter(offsets, level / offsets ** 2, 7.5e8, corner)
        self.assertAlmostEqual(jitter * 2 * math.pi * 7.5e8 / expected, 1.0, places=3)

    def test_tables_fail_when_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "table.txt")
            with self.assertRaises(estimate.Failure):
                estimate.read_table(path)
            with open(path, "w") as handle:
                handle.write("time v(x)\n1e-9 0.1\n2e-9\n")
            with self.assertRaises(estimate.Failure):
                estimate.read_table(path)
            with open(path, "w") as handle:
                handle.write("Title: x\nNo. Variables: 2\nNo. Points: 2\nVariables:\n"
                             "\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage\nValues:\n"
                             " 0\t1e4\n\t2e-9\n 1\t1e5\n")
            with self.assertRaises(estimate.Failure):
                estimate.read_raw(path)

    def test_echoed_values(self):
        values = estimate.echoed("FREQ 0 7.5E+08\nnoise\nFREQ 1 -1\n", "FREQ")
        self.assertEqual(values, {"0": 7.5e8, "1": -1.0})


if __name__ == "__main__":
    unittest.main()
