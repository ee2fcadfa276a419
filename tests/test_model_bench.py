import contextlib
import csv
import importlib.util
import io
import math
import os
import shutil
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
import envelope

spec = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

SMALL_SIGNAL_GAIN_DB = bench.read_run(CASES / "coarse_tt.log")[1][0].gain_db
FIGURES = ["code", "small_signal_gain_db", "transistor_p1db_dbm", "p1db_dbm", "p1db_error_db", "gain_error_db",
           "ampm_error_deg", "im3_dbc"]


def tone(pin_dbm, gain_db, phase_deg):
    """A measured level with this gain and phase against a source of zero phase."""
    amplitude = float(envelope.amplitude_of(pin_dbm + gain_db))
    phase = math.radians(phase_deg)
    return bench.Tone(pin_dbm, amplitude * math.sin(phase), amplitude * math.cos(phase), 0.0, 1.0)


class Canned:
    """A bench whose runs are recorded logs, or levels made from a gain curve."""

    def __init__(self, coarse=CASES / "coarse_tt.log", fine=CASES / "fine_tt.log", gain=None, fine_code=None):
        self.coarse_log, self.fine_log, self.gain, self.fine_code = coarse, fine, gain, fine_code
        self.asked = []

    def coarse(self):
        return bench.read_run(self.coarse_log)

    def fine(self, name, levels):
        self.asked.append(list(levels))
        if self.gain:
            return 22, [tone(level, self.gain(level), 0.0) for level in levels]
        code, tones = bench.read_run(self.fine_log)
        if [round(found.pin_dbm, 6) for found in tones] != [round(level, 6) for level in levels]:
            raise AssertionError(f"levels {levels} asked, the log has others")
        return self.fine_code or code, tones


def read_csv(path):
    with open(path, newline="") as handle:
        return list(csv.reader(handle))


class Tones(unittest.TestCase):
    def test_power_of_the_fundamental(self):
        self.assertAlmostEqual(bench.Tone(-10, 1.0, 0.0, 0.0, 1.0).pout_dbm, 10.0, places=12)
        self.assertAlmostEqual(bench.Tone(-10, 0.6, 0.8, 0.0, 1.0).gain_db, 20.0, places=12)

    def test_phase_sign(self):
        # sums of v = a sin(wt + phi) over whole cycles
        wt = 2 * np.pi * np.arange(256) / 64
        for phi in (-10.0, 25.0, 170.0):
            v = 2 * np.sin(wt + math.radians(phi))
            source = 0.1 * np.sin(wt + math.radians(5.0))
            sums = [2 * np.mean(signal * trig(wt)) for signal in (v, source) for trig in (np.cos, np.sin)]
            self.assertAlmostEqual(bench.Tone(-10, *sums).phase_deg, bench.wrap(phi - 5.0), places=9, msg=phi)

    def test_wrap(self):
        for degrees, expected in ((190, -170), (-190, 170), (30, 30), (-30, -30)):
            self.assertAlmostEqual(bench.wrap(degrees), expected, places=12)


class Logs(unittest.TestCase):
    def test_recorded_coarse_run(self):
        code, tones = bench.read_run(CASES / "coarse_tt.log")
        self.assertEqual(code, 22)
        self.assertEqual([found.pin_dbm for found in tones], list(range(-30, 1, 2)))
        table = read_csv(CASES / "sweep_tt.csv")[1:]
        for found, row in zip(tones, table):
            self.assertAlmostEqual(found.gain_db, float(row[2]), delta=1e-4)
            self.assertAlmostEqual(bench.wrap(found.phase_deg - tones[0].phase_deg), float(row[3]), delta=1e-4)

    def test_bad_logs_stop(self):
        cases = {
            "missing.log": "missing",
            "empty.log": "empty",
            "coarse_garbled.log": "line 16 is garbled",
            "coarse_nan.log": "line 19 is garbled",
            "coarse_short_line.log": "line 20 is garbled",
            "coarse_no_code.log": "no single trim code",
            "coarse_aborted.log": "Timestep too small",
            "coarse_two_codes.log": "no single trim code",
            "coarse_no_levels.log": "no measured level",
        }
        for name, said in cases.items():
            with self.subTest(name):
                with self.assertRaisesRegex(bench.ModelError, said):
                    bench.read_run(CASES / name)


class Levels(unittest.TestCase):
    def test_fine_levels_around_the_model(self):
        levels = bench.fine_levels(-2.863, 3, 3)
        self.assertEqual(levels, [-4.25, -3.75, -3.25, -2.75, -2.25, -1.75])

    def test_fine_levels_are_off_the_table(self):
        for center in (-9.3, -2.863, -2.75, -2.0, 0.1):
            levels = bench.fine_levels(center, 3, 3)
            self.assertEqual(len(levels), 6)
            self.assertLessEqual(levels[2], center)
            self.assertGreater(levels[3], center)
            self.assertTrue(np.allclose(np.diff(levels), 0.5))
            for level in levels:
                offset = (level - bench.FIRST_LEVEL_DBM) % 2
                self.assertGreaterEqual(min(offset, 2 - offset), 0.25 - 1e-9, level)


class Sweep(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def test_recorded_run(self):
        figures, model, two_tone = bench.sweep(Canned(), self.folder)
        self.assertEqual(list(figures), FIGURES)
        self.assertEqual(figures["code"], 22)

        # fine gains 18.9411 dB at -2.75 dBm and 18.6367 dB at -2.25 dBm, 19.9298 dB small-signal
        drop_low, drop_high = 19.9298 - 18.9411, 19.9298 - 18.6367
        transistor = -2.75 + 0.5 * (1 - drop_low) / (drop_high - drop_low) + 19.9298 - 1
        self.assertAlmostEqual(figures["transistor_p1db_dbm"], transistor, delta=2e-4)
        self.assertAlmostEqual(figures["p1db_dbm"], 16.0668, delta=1e-4)
        self.assertAlmostEqual(figures["p1db_error_db"], figures["p1db_dbm"] - figures["transistor_p1db_dbm"], places=12)
        self.assertAlmostEqual(figures["gain_error_db"], -0.0763, delta=1e-4)
        self.assertAlmostEqual(figures["ampm_error_deg"], 0.3917, delta=1e-4)
        self.assertAlmostEqual(figures["im3_dbc"], -40.31, delta=0.01)

    def test_files_of_the_datasheet(self):
        bench.sweep(Canned(), self.folder)
        self.assertEqual(read_csv(self.folder / "sweep.csv"), read_csv(CASES / "sweep_tt.csv"))
        fine = read_csv(self.folder / "fine.csv")
        self.assertEqual(fine[0], ["pin_dbm", "pout_dbm", "gain_db", "phase_deg", "model_gain_db", "model_phase_deg"])
        self.assertEqual([row[0] for row in fine[1:]], ["-4.25", "-3.75", "-3.25", "-2.75", "-2.25", "-1.75"])
        spectrum = read_csv(self.folder / "two_tone.csv")
        self.assertEqual(spectrum[0], ["offset_mhz", "pout_dbm"])
        offsets = [float(row[0]) for row in spectrum[1:]]
        self.assertEqual(offsets, [20.0 * offset for offset in range(-11, 12, 2)])
        powers = dict((float(row[0]), float(row[1])) for row in spectrum[1:])
        self.assertEqual(powers[-20.0], powers[20.0])
        self.assertLess(powers[60.0], powers[20.0] - 25)

    def test_fine_levels_widen_toward_the_transistors_p1db(self):
        # transistors that compress 2 dB later than the table says
        canned = Canned(gain=lambda level: SMALL_SIGNAL_GAIN_DB - (0.5 if level < -0.5 else 1.5))
        figures, model, two_tone = bench.sweep(canned, self.folder)
        self.assertEqual(canned.asked, [[-4.25, -3.75, -3.25, -2.75, -2.25, -1.75], [-1.25, -0.75, -0.25]])
        self.assertAlmostEqual(figures["transistor_p1db_dbm"], -0.5 + SMALL_SIGNAL_GAIN_DB - 1, places=9)

    def test_fine_levels_widen_downward(self):
        canned = Canned(gain=lambda level: SMALL_SIGNAL_GAIN_DB - (0.5 if level < -5.0 else 1.5))
        figures, model, two_tone = bench.sweep(canned, self.folder)
        self.assertEqual(canned.asked[1], [-5.75, -5.25, -4.75])
        self.assertAlmostEqual(figures["transistor_p1db_dbm"], -5.0 + SMALL_SIGNAL_GAIN_DB - 1, places=9)

    def test_unbracketed_p1db_stops(self):
        canned = Canned(gain=lambda level: SMALL_SIGNAL_GAIN_DB - 0.5)
        with self.assertRaisesRegex(bench.ModelError, "do not bracket"):
            bench.sweep(canned, self.folder)
        self.assertEqual(len(canned.asked), bench.MOST_FINE_RUNS)

    def test_changed_trim_code_stops(self):
        with self.assertRaisesRegex(bench.ModelError, "code 21"):
            bench.sweep(Canned(fine_code=21), self.folder)

    def test_coarse_run_without_compression_stops(self):
        with self.assertRaisesRegex(bench.ModelError, "never compresses"):
            bench.sweep(Canned(coarse=CASES / "coarse_no_compression.log"), self.folder)


class AmPmErrors(unittest.TestCase):
    def setUp(self):
        code, self.coarse = bench.read_run(CASES / "coarse_tt.log")
        code, self.fine = bench.read_run(CASES / "fine_tt.log")
        self.table = envelope.Table.from_csv(CASES / "sweep_tt.csv")

    def errors(self, phase_deg):
        model = envelope.Envelope(envelope.Table(self.table.pin_dbm, self.table.gain_db, phase_deg))
        rows, gain_errors, phase_errors = bench.compare(model, self.fine, self.coarse[0])
        return envelope.worst_error(gain_errors), envelope.worst_error(phase_errors)

    def test_model_as_built(self):
        gain_error, phase_error = self.errors(self.table.phase_deg)
        self.assertAlmostEqual(gain_error, -0.0763, delta=1e-4)
        self.assertAlmostEqual(phase_error, 0.3917, delta=1e-4)

    def test_zero_ampm_is_caught(self):
        gain_error, phase_error = self.errors(0 * self.table.phase_deg)
        self.assertGreater(abs(phase_error), 3)

    def test_swapped_ampm_is_caught(self):
        gain_error, phase_error = self.errors(-self.table.phase_deg)
        self.assertGreater(abs(phase_error), 3)
        self.assertGreater(phase_error, 0)


class TwoTone(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        self.step = bench.TWO_TONE_PERIOD / bench.TWO_TONE_POINTS

    def write(self, amplitudes, points=bench.TWO_TONE_POINTS + 1, step=None):
        """Tones at 2.42 and 2.46 GHz and products at 2.38 and 2.50 GHz, as ngspice's wrdata writes them."""
        time = bench.TWO_TONE_SETTLE + np.arange(points) * (step or self.step)
        voltage = sum(amplitude * np.sin(2 * np.pi * hertz * time + 0.3)
                      for hertz, amplitude in zip((2.38e9, 2.42e9, 2.46e9, 2.50e9), amplitudes))
        path = self.folder / "two_tone.dat"
        np.savetxt(path, np.column_stack([time, voltage]))
        return path

    def test_known_spectrum(self):
        amplitudes = (0.01, 1.0, 0.8, 0.02)
        spectrum = bench.two_tone_spectrum(self.write(amplitudes), self.step)
        for offset, amplitude in zip((-3, -1, 1, 3), amplitudes):
            self.assertAlmostEqual(spectrum[offset], float(envelope.power_of(amplitude)), delta=1e-6)
        self.assertLess(spectrum[5], -150)

    def test_worse_side_in_both_orders(self):
        lower_worse = bench.two_tone_spectrum(self.write((0.02, 1.0, 1.0, 0.01)), self.step)
        upper_worse = bench.two_tone_spectrum(self.write((0.01, 1.0, 1.0, 0.02)), self.step)
        for spectrum in (lower_worse, upper_worse):
            self.assertAlmostEqual(bench.transistor_im3(spectrum), 20 * math.log10(0.02), delta=1e-6)

    def test_each_product_against_its_own_tone(self):
        spectrum = bench.two_tone_spectrum(self.write((0.01, 1.0, 0.1, 0.01)), self.step)
        self.assertAlmostEqual(bench.transistor_im3(spectrum), 20 * math.log10(0.1), delta=1e-6)

    def test_bad_data_stops(self):
        with self.assertRaisesRegex(bench.ModelError, "missing or empty"):
            bench.two_tone_spectrum(self.folder / "none.dat", self.step)
        with self.assertRaisesRegex(bench.ModelError, "garbled"):
            bench.two_tone_spectrum(CASES / "two_tone_garbled.dat", self.step)
        with self.assertRaisesRegex(bench.ModelError, "values"):
            bench.two_tone_spectrum(self.write((0, 1, 1, 0), points=1000), self.step)
        with self.assertRaisesRegex(bench.ModelError, "grid"):
            bench.two_tone_spectrum(self.write((0, 1, 1, 0), step=1.01 * self.step), self.step)


class Main(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        for name in ("header.spice", "cells.spice"):
            (self.folder / name).write_text("* empty\n")
        self.environment = {"SIGNOFF_DIR": str(self.folder), "SIGNOFF_HEADER": str(self.folder / "header.spice"),
                            "SIGNOFF_NETLIST": str(self.folder / "cells.spice"), "SIGNOFF_CORNER": "tt"}

    def run_main(self, environment, simulate=None, argv=()):
        out, err = io.StringIO(), io.StringIO()
        patches = [mock.patch.dict(os.environ, environment, clear=True)]
        if simulate:
            patches.append(mock.patch.object(bench.Bench, "simulate", lambda _, name, deck: simulate(name, deck)))
        with contextlib.ExitStack() as stack:
            for patch in patches:
                stack.enter_context(patch)
            with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
                status = bench.main(list(argv))
        return status, out.getvalue(), err.getvalue()

    def recorded(self, name, deck):
        log = self.folder / f"{name}.log"
        log.write_text((CASES / f"{'coarse' if name == 'coarse' else 'fine'}_tt.log").read_text())
        (self.folder / f"{name}.sp").write_text(deck)
        return log

    def test_figures_printed(self):
        status, out, err = self.run_main(self.environment, self.recorded)
        self.assertEqual((status, err), (0, ""))
        printed = [line.split(" = ") for line in out.splitlines()]
        self.assertEqual([name for name, value in printed], FIGURES)
        for name, value in printed:
            self.assertTrue(math.isfinite(float(value)), name)

    def test_decks_include_the_signoff_files_by_absolute_path(self):
        self.run_main(self.environment, self.recorded)
        deck = (self.folder / "coarse.sp").read_text()
        includes = [line.split()[1] for line in deck.splitlines() if line.startswith(".include")]
        self.assertEqual(includes[:2], [str(self.folder / "header.spice"), str(self.folder / "cells.spice")])
        self.assertTrue(all(Path(path).is_absolute() for path in includes))
        self.assertFalse([path for path in includes if "/circuit/" in path])
        self.assertIn("set num_threads=1", deck)

    def test_missing_environment_prints_no_figure(self):
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            environment = {key: value for key, value in self.environment.items() if key != name}
            status, out, err = self.run_main(environment)
            self.assertEqual((status, out), (1, ""), name)
            self.assertIn(name, err)

    def test_missing_netlist_prints_no_figure(self):
        (self.folder / "cells.spice").unlink()
        status, out, err = self.run_main(self.environment)
        self.assertEqual((status, out), (1, ""))
        self.assertIn("cells.spice is missing", err)

    def test_garbled_run_prints_no_figure(self):
        def garbled(name, deck):
            log = self.recorded(name, deck)
            if name == "fine":
                log.write_text(log.read_text().replace("tone -2.75 1.97834", "tone -2.75 l.97834"))
            return log

        status, out, err = self.run_main(self.environment, garbled)
        self.assertEqual((status, out), (1, ""))
        self.assertIn("garbled", err)

    def test_failed_simulation_prints_no_figure(self):
        def failed(name, deck):
            raise bench.ModelError(f"ngspice exited 1 on {name}.sp")

        status, out, err = self.run_main(self.environment, failed)
        self.assertEqual((status, out), (1, ""))
        self.assertIn("ngspice exited 1", err)


if __name__ == "__main__":
    unittest.main()
