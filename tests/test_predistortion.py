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
CASES = ROOT / "tests" / "cases" / "predistortion"
MODEL_CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
import envelope
import predistortion
from envelope import ModelError

spec = importlib.util.spec_from_file_location("predistortion_bench", ROOT / "model" / "predistortion_bench.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)

GAIN = 10.0
SATURATION_V = 2.0


def rapp(x, smoothness=2.0, ampm_deg=-8.0):
    """Rapp's AM-AM, gain 10 and 2 V saturation, with AM-PM rising as |x|^2 to ampm_deg at the input of saturation."""
    x = np.asarray(x, dtype=complex)
    linear = GAIN * np.abs(x) / SATURATION_V
    magnitude = GAIN * np.abs(x) / (1 + linear ** (2 * smoothness)) ** (1 / (2 * smoothness))
    phase = np.radians(ampm_deg) * np.minimum(linear, 1.5) ** 2
    unit = np.divide(x, np.abs(x), out=np.zeros_like(x), where=np.abs(x) > 0)
    return magnitude * np.exp(1j * phase) * unit


def tanh_curve(x, ampm_deg=5.0):
    """Hyperbolic-tangent AM-AM of gain 10 and 2 V saturation, with AM-PM of positive sign."""
    x = np.asarray(x, dtype=complex)
    linear = GAIN * np.abs(x) / SATURATION_V
    phase = np.radians(ampm_deg) * np.tanh(linear) ** 2
    unit = np.divide(x, np.abs(x), out=np.zeros_like(x), where=np.abs(x) > 0)
    return SATURATION_V * np.tanh(linear) * np.exp(1j * phase) * unit


def table_of(response, first_dbm=-30.0, last_dbm=-1.0, step_db=0.5):
    """Single-tone table of a memoryless envelope response, as the bench's sweep would measure it."""
    pin = np.arange(first_dbm, last_dbm + step_db / 2, step_db)
    y = response(envelope.amplitude_of(pin))
    return envelope.Table(pin, envelope.power_of(y) - pin, np.degrees(np.angle(y)))


class Composed:
    """The model of a table driven through the table's own lookup, at the entries and between them."""

    def __init__(self, response):
        self.table = table_of(response)
        self.model = envelope.Envelope(self.table)
        self.inverse = predistortion.Inverse(self.table)
        self.lookup = predistortion.Lookup.of(self.inverse, "test")
        self.g0 = 10 ** (self.model.small_signal_gain_db / 20)

        # the largest input whose linear target the model reaches
        self.saturation = float(envelope.amplitude_of(self.inverse.pout_dbm[-1])) / self.g0

    def output(self, u):
        return self.model(self.lookup(np.asarray(u, dtype=complex)))


class KnownAnswers(unittest.TestCase):
    def check_linear(self, response):
        composed = Composed(response)
        entries = composed.lookup.step * np.arange(predistortion.ENTRIES)
        linear = entries[(entries > 0) & (entries < composed.saturation)]
        self.assertGreater(len(linear), 35)

        # at the entries, within half a drive word times the steepest slope of the model's AM-AM, which
        # expands little over g0
        word = composed.inverse.full_scale / 2 ** predistortion.FRACTION_BITS
        error = np.abs(np.abs(composed.output(linear)) - composed.g0 * linear)
        self.assertLess(float(np.max(error)), 1.05 * composed.g0 * word / 2)

        # between entries, within 0.05 dB of the linear target
        between = np.linspace(composed.lookup.step / 3, 0.999 * composed.saturation, 500)
        error_db = 20 * np.log10(np.abs(composed.output(between)) / (composed.g0 * between))
        self.assertLess(float(np.max(np.abs(error_db))), 0.05)
        return composed, linear

    def test_rapp_composed_with_its_inverse_is_linear(self):
        self.check_linear(rapp)

    def test_tanh_composed_with_its_inverse_is_linear(self):
        self.check_linear(tanh_curve)

    def test_ampm_comes_back_with_the_opposite_sign(self):
        for response, sign in ((rapp, -1), (tanh_curve, 1)):
            with self.subTest(response.__name__):
                composed, linear = self.check_linear(response)
                words = composed.lookup.phase_word[1:]
                self.assertTrue(np.all(np.sign(words[words != 0]) == -sign))
                self.assertGreater(abs(float(composed.lookup.phase_deg(composed.saturation))), 2)

                # the phase of the model at the drive cancels, to half a phase word and the slope times the drive word
                residual = np.degrees(np.angle(composed.output(linear)))
                self.assertLess(float(np.max(np.abs(residual))), 0.01)

    def test_drive_holds_at_saturation(self):
        composed = Composed(rapp)
        entries = composed.lookup.step * np.arange(predistortion.ENTRIES)
        beyond = composed.lookup.drive_word[entries > composed.saturation]
        self.assertGreater(len(beyond), 3)
        self.assertTrue(np.all(beyond == 2 ** predistortion.FRACTION_BITS))
        self.assertTrue(np.all(np.diff(composed.lookup.drive_word) >= 0))

    def test_small_signal_drive_is_the_input(self):
        composed = Composed(rapp)
        u = composed.lookup.step
        self.assertAlmostEqual(float(composed.inverse.drive(u)) / u, 1.0, delta=2e-3)

    def test_wrong_phase_sign_is_caught(self):
        composed = Composed(rapp)
        wrong = predistortion.Lookup("test", composed.lookup.full_scale, composed.lookup.drive_word,
                                     -composed.lookup.phase_word)
        residual = np.degrees(np.angle(composed.model(wrong(np.array([0.9 * composed.saturation + 0j])))))
        self.assertGreater(abs(float(residual[0])), 5)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)

    def run_main(self, argv):
        err = io.StringIO()
        with contextlib.redirect_stderr(err):
            status = predistortion.main([str(argument) for argument in argv])
        return status, err.getvalue()

    def test_written_table_reads_back(self):
        sweep = self.folder / "sweep.csv"
        table = table_of(rapp)
        with open(sweep, "w") as handle:
            handle.write(",".join(envelope.TABLE_COLUMNS) + "\n")
            for pin, gain, phase in zip(table.pin_dbm, table.gain_db, table.phase_deg):
                handle.write(f"{pin:g},{pin + gain:.6f},{gain:.6f},{phase:.6f}\n")
        path = self.folder / "out" / "tt.txt"
        self.assertEqual(self.run_main([sweep, path, "--corner", "tt"]), (0, ""))

        text = path.read_text()
        self.assertIn("# corner = tt", text)
        self.assertIn(f"# drive_format = {predistortion.DRIVE_FORMAT}", text)
        self.assertIn(f"# phase_format = {predistortion.PHASE_FORMAT}", text)
        self.assertIn("model/predistortion.py", text.splitlines()[0])
        loaded = predistortion.Lookup.read(path)
        made = predistortion.Lookup.of(predistortion.Inverse(envelope.Table.from_csv(sweep)), "tt")
        self.assertEqual(loaded.corner, "tt")
        self.assertEqual(list(loaded.drive_word), list(made.drive_word))
        self.assertEqual(list(loaded.phase_word), list(made.phase_word))
        self.assertAlmostEqual(loaded.full_scale, made.full_scale, delta=1e-9)

    def test_bad_sweeps_stop_and_write_nothing(self):
        cases = {
            CASES / "sweep_no_compression.csv": "never compresses",
            CASES / "sweep_not_monotonic.csv": "not monotonic in output amplitude",
            CASES / "sweep_garbled.csv": "line 7 is not numbers",
            CASES / "sweep_missing.csv": "is missing",
        }
        for sweep, said in cases.items():
            with self.subTest(sweep.name):
                path = self.folder / f"{sweep.stem}.txt"
                status, err = self.run_main([sweep, path, "--corner", "tt"])
                self.assertEqual(status, 1)
                self.assertRegex(err, said)
                self.assertIn("no table written", err)
                self.assertFalse(path.exists())

    def test_garbled_table_stops(self):
        lookup = predistortion.Lookup.of(predistortion.Inverse(table_of(rapp)), "tt")
        path = self.folder / "tt.txt"
        lookup.write(path, "a test")
        lines = path.read_text().splitlines()
        cases = {
            "line 21 is garbled": [line.replace("8,", "8,x", 1) if line.startswith("8,") else line for line in lines],
            "entries 0 to 63": [line for line in lines if not line.startswith("9,")],
            "lacks input_full_scale_v": [line for line in lines if "input_full_scale_v =" not in line],
        }
        for said, changed in cases.items():
            with self.subTest(said):
                path.write_text("\n".join(changed) + "\n")
                with self.assertRaisesRegex(ModelError, said):
                    predistortion.Lookup.read(path)

    def test_phase_words_in_twos_complement(self):
        path = self.folder / "tt.txt"
        lookup = predistortion.Lookup("tt", 1.0, np.arange(64) * 500, -np.arange(64) * 100)
        lookup.write(path, "a test")
        self.assertIn("63,7b0c,e764", path.read_text())
        self.assertEqual(list(predistortion.Lookup.read(path).phase_word), list(-np.arange(64) * 100))


class TwoToneDrive(unittest.TestCase):
    def test_plain_drive_is_the_two_tones(self):
        time = bench.STEP * np.arange(1000)
        voltage = bench.source_voltage(bench.two_tone_envelope(-6.0, time), time)
        tone = float(envelope.amplitude_of(-6.0 - 10 * math.log10(2)))
        expected = 2 * tone * (np.cos(2 * np.pi * 2.445e9 * time) - np.cos(2 * np.pi * 2.435e9 * time))
        self.assertLess(float(np.max(np.abs(voltage - expected))), 1e-9)

    def test_drive_starts_from_zero(self):
        time = bench.STEP * np.arange(4)
        lookup = Composed(rapp).lookup
        for drive_of in (lambda x: x, lookup):
            voltage = bench.source_voltage(drive_of(bench.two_tone_envelope(-3.0, time)), time)
            self.assertEqual(float(voltage[0]), 0.0)
            self.assertLess(abs(float(voltage[1])), 0.01)

    def test_total_average_power(self):
        time = bench.STEP * np.arange(bench.POINTS)
        x = bench.two_tone_envelope(-5.0, time)
        average_dbm = 10 * math.log10(np.mean(np.abs(x) ** 2) / 2 / envelope.LOAD_OHM) + 30
        self.assertAlmostEqual(average_dbm, -5.0, delta=1e-6)

    def test_phase_word_leads_the_source(self):
        time = bench.STEP * np.arange(4096)
        lookup = predistortion.Lookup("tt", 1.0, np.arange(64) * 512, np.full(64, 2 ** 15 // 18))
        voltage = bench.source_voltage(lookup(np.full(len(time), 0.5 + 0j)), time)
        wt = 2 * np.pi * bench.CARRIER_HZ * time
        lead = math.degrees(math.atan2(-np.mean(voltage * np.sin(wt)), np.mean(voltage * np.cos(wt))))
        self.assertAlmostEqual(lead, 10.0, delta=0.01)


class HalfPeriodSpectrum(unittest.TestCase):
    def products(self, lower, upper, start=0.0):
        """Tones of 1 V at 2.435 and 2.445 GHz, products of lower and upper volts 10 MHz outside, over one window."""
        time = start + bench.STEP * np.arange(bench.POINTS)
        near = sum(amplitude * np.cos(2 * np.pi * hertz * time + phase)
                   for hertz, amplitude, phase in ((2.425e9, lower, 0.3), (2.435e9, 1.0, 0.0), (2.445e9, 1.0, 1.1),
                                                   (2.455e9, upper, -0.7)))
        # the second harmonic and an envelope term fall between bins, the third harmonic on one far away
        far = 0.03 * np.cos(2 * np.pi * 4.88e9 * time) + 0.01 * np.cos(2 * np.pi * 10e6 * time) \
            + 0.1 * np.cos(2 * np.pi * 7.315e9 * time)
        return bench.half_period_spectrum(near + far)

    def test_known_products(self):
        spectrum = self.products(0.03, 0.01)
        for offset, volts in ((-3, 0.03), (-1, 1.0), (1, 1.0), (3, 0.01)):
            self.assertAlmostEqual(spectrum[offset], float(envelope.power_of(volts)), delta=0.05, msg=offset)
        self.assertAlmostEqual(bench.model_bench.transistor_im3(spectrum), 20 * math.log10(0.03), delta=0.05)

    def test_worse_side_in_both_orders(self):
        lower = bench.model_bench.transistor_im3(self.products(0.02, 0.01))
        upper = bench.model_bench.transistor_im3(self.products(0.01, 0.02))
        self.assertAlmostEqual(lower, upper, delta=0.05)
        self.assertAlmostEqual(lower, 20 * math.log10(0.02), delta=0.05)

    def test_window_start_does_not_matter(self):
        early, late = self.products(0.03, 0.01), self.products(0.03, 0.01, start=bench.SETTLE + 7e-12)
        for offset in (-3, -1, 1, 3):
            self.assertAlmostEqual(early[offset], late[offset], delta=0.05, msg=offset)


class Main(unittest.TestCase):
    """The bench with its runs replaced: the recorded coarse sweep, and two-tones of known products."""

    FIGURES = ["code", "input_p1db_dbm", "total_input_dbm", "plain_im3_dbc", "predistorted_im3_dbc",
               "im3_improvement_db"]

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.folder)
        for name in ("header.spice", "cells.spice"):
            (self.folder / name).write_text("* empty\n")
        self.environment = {"SIGNOFF_DIR": str(self.folder), "SIGNOFF_HEADER": str(self.folder / "header.spice"),
                            "SIGNOFF_NETLIST": str(self.folder / "cells.spice"), "SIGNOFF_CORNER": "tt"}
        self.products = {"plain": 0.03, "predistorted": 0.003}

    def simulate(self, name, deck):
        (self.folder / f"{name}.sp").write_text(deck)
        log = self.folder / f"{name}.log"
        if name == "coarse":
            log.write_text((MODEL_CASES / "coarse_tt.log").read_text())
            return log
        log.write_text("code = 22\n")
        time = bench.SETTLE + bench.STEP * np.arange(bench.POINTS + 1)
        voltage = sum(amplitude * np.sin(2 * np.pi * hertz * time)
                      for hertz, amplitude in zip((2.425e9, 2.435e9, 2.445e9, 2.455e9),
                                                  (self.products[name], 1.0, 1.0, self.products[name] / 2)))
        np.savetxt(self.folder / f"{name}_two_tone.dat", np.column_stack([time, voltage]))
        return log

    def run_main(self, environment, simulate):
        out, err = io.StringIO(), io.StringIO()
        with mock.patch.dict(os.environ, environment, clear=True), \
                mock.patch.object(bench.model_bench.Bench, "simulate", lambda _, name, deck: simulate(name, deck)), \
                contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
            status = bench.main()
        return status, out.getvalue(), err.getvalue()

    def test_figures_printed(self):
        status, out, err = self.run_main(self.environment, self.simulate)
        self.assertEqual((status, err), (0, ""))
        figures = dict(line.split(" = ") for line in out.splitlines())
        self.assertEqual(list(figures), self.FIGURES)
        self.assertAlmostEqual(float(figures["plain_im3_dbc"]), 20 * math.log10(0.03), delta=1e-3)
        self.assertAlmostEqual(float(figures["im3_improvement_db"]), 20.0, delta=1e-3)
        self.assertAlmostEqual(float(figures["total_input_dbm"]), float(figures["input_p1db_dbm"]) - 3, delta=1e-3)

    def test_files_of_the_run(self):
        self.run_main(self.environment, self.simulate)
        self.assertEqual(predistortion.Lookup.read(self.folder / "predistortion.txt").corner, "tt")
        with open(self.folder / "two_tone_spectra.csv", newline="") as handle:
            rows = [row for row in csv.reader(handle) if not row[0].startswith("#")]
        self.assertEqual(rows[0], ["offset_mhz", "plain_dbm", "predistorted_dbm"])
        self.assertEqual([float(row[0]) for row in rows[1:]], [5.0 * offset for offset in range(-11, 12, 2)])
        for name in ("plain", "predistorted"):
            deck = (self.folder / f"{name}.sp").read_text()
            self.assertIn("set num_threads=1", deck)
            self.assertIn(f'file="{name}_drive.txt"', deck)
            drive = np.loadtxt(self.folder / f"{name}_drive.txt")
            self.assertGreaterEqual(drive[-1, 0], bench.SETTLE + bench.WINDOW)
            self.assertTrue(np.allclose(np.diff(drive[:, 0]), bench.STEP, rtol=1e-6, atol=0))

    def test_failed_simulation_prints_no_figure(self):
        def failed(name, deck):
            if name == "predistorted":
                raise bench.ModelError(f"ngspice exited 1 on {name}.sp")
            return self.simulate(name, deck)

        status, out, err = self.run_main(self.environment, failed)
        self.assertEqual((status, out), (1, ""))
        self.assertIn("ngspice exited 1", err)

    def test_changed_trim_code_prints_no_figure(self):
        def retrimmed(name, deck):
            log = self.simulate(name, deck)
            if name == "plain":
                log.write_text("code = 21\n")
            return log

        status, out, err = self.run_main(self.environment, retrimmed)
        self.assertEqual((status, out), (1, ""))
        self.assertIn("the plain two-tone trimmed to code 21, the sweep to 22", err)

    def test_missing_environment_prints_no_figure(self):
        for name in ("SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            environment = {key: value for key, value in self.environment.items() if key != name}
            status, out, err = self.run_main(environment, self.simulate)
            self.assertEqual((status, out), (1, ""), name)
            self.assertIn(name, err)


if __name__ == "__main__":
    unittest.main()
