import math
import sys
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "model"))
import envelope
from envelope import ModelError

LINEAR = 10.0
CUBIC = 25.0


def cubic(x, a1=LINEAR, a3=CUBIC):
    """Memoryless cubic on the complex envelope, y = a1 x - a3 x |x|^2."""
    x = np.asarray(x, dtype=complex)
    return a1 * x - a3 * x * np.abs(x) ** 2


def analytic_im3_dbc(tone_amplitude, a1=LINEAR, a3=CUBIC):
    """Two tones of amplitude A through the cubic: tones a1 A - 3 a3 A^3, products a3 A^3 each side."""
    tone = abs(a1 * tone_amplitude - 3 * a3 * tone_amplitude ** 3)
    return 20 * math.log10(abs(a3) * tone_amplitude ** 3 / tone)


def table_of(response, first_dbm=-40.0, last_dbm=5.0, step_db=0.1):
    """Single-tone table of a memoryless envelope response, as the bench's sweep would measure it."""
    pin = np.arange(first_dbm, last_dbm + step_db / 2, step_db)
    y = response(envelope.amplitude_of(pin))
    gain = envelope.power_of(y) - pin
    return envelope.Table(pin, gain, np.degrees(np.angle(y)))


class Units(unittest.TestCase):
    def test_amplitude_of_a_power(self):
        self.assertAlmostEqual(float(envelope.amplitude_of(0.0)), math.sqrt(0.1), places=12)
        self.assertAlmostEqual(float(envelope.amplitude_of(10.0)), 1.0, places=12)

    def test_power_of_an_amplitude(self):
        self.assertAlmostEqual(float(envelope.power_of(1.0)), 10.0, places=12)
        self.assertAlmostEqual(float(envelope.power_of(-1j)), 10.0, places=12)
        self.assertEqual(float(envelope.power_of(0.0)), -math.inf)


class Cubic(unittest.TestCase):
    def test_two_tone_of_the_cubic_is_analytic(self):
        for total_dbm in (-10.0, -6.0, -3.0):
            two_tone = envelope.TwoTone(cubic, total_dbm)
            amplitude = float(envelope.amplitude_of(total_dbm - 10 * math.log10(2)))
            self.assertAlmostEqual(two_tone.im3_dbc(), analytic_im3_dbc(amplitude), delta=1e-6, msg=total_dbm)

    def test_known_answer_catches_a_factor_of_two_and_a_sign(self):
        amplitude = float(envelope.amplitude_of(-3.0 - 10 * math.log10(2)))
        right = analytic_im3_dbc(amplitude)
        self.assertGreater(abs(analytic_im3_dbc(amplitude, a3=2 * CUBIC) - right), 3)
        self.assertGreater(abs(analytic_im3_dbc(amplitude, a3=-CUBIC) - right), 1)
        self.assertGreater(abs(envelope.TwoTone(lambda x: cubic(x, a3=-CUBIC), -3.0).im3_dbc() - right), 1)

    def test_tone_powers_of_the_cubic(self):
        total_dbm = -6.0
        amplitude = float(envelope.amplitude_of(total_dbm - 10 * math.log10(2)))
        two_tone = envelope.TwoTone(cubic, total_dbm)
        tone = float(envelope.power_of(LINEAR * amplitude - 3 * CUBIC * amplitude ** 3))
        product = float(envelope.power_of(CUBIC * amplitude ** 3))
        for offset, expected in ((-1, tone), (1, tone), (-3, product), (3, product)):
            self.assertAlmostEqual(two_tone.power_dbm(offset), expected, delta=1e-6, msg=offset)
        self.assertLess(two_tone.power_dbm(5), product - 100)

    def test_model_from_the_cubic_table_gives_the_analytic_im3(self):
        model = envelope.Envelope(table_of(cubic))
        for total_dbm in (-10.0, -6.0):
            amplitude = float(envelope.amplitude_of(total_dbm - 10 * math.log10(2)))
            self.assertAlmostEqual(envelope.TwoTone(model, total_dbm).im3_dbc(), analytic_im3_dbc(amplitude),
                                   delta=0.1, msg=total_dbm)

    def test_p1db_of_the_cubic(self):
        # gain a1 - a3 a^2 falls by 1 dB at a^2 = (1 - 10^-0.05) a1 / a3
        amplitude = math.sqrt((1 - 10 ** -0.05) * LINEAR / CUBIC)
        input_p1db = float(envelope.power_of(amplitude))
        model = envelope.Envelope(table_of(cubic))
        self.assertAlmostEqual(model.input_p1db_dbm(), input_p1db, delta=0.01)
        self.assertAlmostEqual(model.output_p1db_dbm(), input_p1db + 20 - 1, delta=0.01)


class AmPm(unittest.TestCase):
    def test_phase_lead_keeps_its_sign(self):
        for sign in (1, -1):
            # the phase turns by k |x|^2 radians
            k = sign * 0.5
            model = envelope.Envelope(table_of(lambda x: LINEAR * x * np.exp(1j * k * np.abs(x) ** 2)))
            for level in (-10.0, 0.0):
                x = float(envelope.amplitude_of(level))
                y = complex(model(np.array([x]))[0])
                self.assertAlmostEqual(math.degrees(np.angle(y)), math.degrees(k * x ** 2), delta=0.01)
                self.assertEqual(np.sign(np.angle(y)), sign)
                self.assertAlmostEqual(float(envelope.power_of(y)) - level, 20, delta=1e-6)

    def test_phase_turns_the_input_phase(self):
        model = envelope.Envelope(envelope.Table([-30, -20, -10, 0], [20, 20, 19, 17], [0, 0, 10, 30]))
        x = float(envelope.amplitude_of(-10)) * np.exp(1j * math.radians(40))
        y = complex(model(np.array([x]))[0])
        self.assertAlmostEqual(math.degrees(np.angle(y)), 50, places=9)
        self.assertAlmostEqual(float(envelope.power_of(y)), 9, places=9)


class Envelope(unittest.TestCase):
    def setUp(self):
        self.table = envelope.Table([-6, -4, -2, 0], [20, 20, 19.5, 18.5], [0, -1, -2, -4])
        self.model = envelope.Envelope(self.table)

    def test_p1db_between_levels(self):
        self.assertAlmostEqual(self.model.input_p1db_dbm(), -1.0, places=12)
        self.assertAlmostEqual(self.model.output_p1db_dbm(), 18.0, places=12)

    def test_p1db_takes_the_first_drop(self):
        table = envelope.Table([-6, -4, -2, 0, 2], [20, 18.8, 20.2, 18.5, 17], [0, 0, 0, 0, 0])
        self.assertAlmostEqual(envelope.Envelope(table).input_p1db_dbm(), -6 + 2 / 1.2, places=12)

    def test_interpolation(self):
        self.assertAlmostEqual(float(self.model.gain_db(-1.5)), 19.25, places=12)
        self.assertAlmostEqual(float(self.model.phase_deg(-1.0)), -3.0, places=12)

    def test_small_signal_holds_below_the_table(self):
        self.assertEqual(float(self.model.gain_db(-60)), 20)
        y = self.model(np.array([envelope.amplitude_of(-60)]))
        self.assertAlmostEqual(float(envelope.power_of(y[0])), -40, places=9)

    def test_zero_input_gives_zero(self):
        y = self.model(np.array([0, envelope.amplitude_of(-10)], dtype=complex))
        self.assertEqual(y[0], 0)
        self.assertTrue(np.all(np.isfinite(y)))

    def test_drive_beyond_the_table_is_refused(self):
        with self.assertRaisesRegex(ModelError, "beyond the table"):
            self.model(np.array([envelope.amplitude_of(0.5)]))
        self.model(np.array([envelope.amplitude_of(0.0)]))

    def test_no_compression_is_refused(self):
        table = envelope.Table([-6, -4, -2, 0], [20, 20, 19.5, 19.1], [0, 0, 0, 0])
        with self.assertRaisesRegex(ModelError, "never compresses"):
            envelope.Envelope(table).input_p1db_dbm()

    def test_crossing_needs_a_bracket(self):
        self.assertIsNone(envelope.one_db_crossing([-3, -2], [18.5, 18], 20))
        self.assertIsNone(envelope.one_db_crossing([-3, -2], [20, 19.5], 20))
        self.assertAlmostEqual(envelope.one_db_crossing([-3, -2], [19.5, 18.5], 20), -2.5, places=12)


class Worst(unittest.TestCase):
    def test_worst_im3_in_both_orders(self):
        self.assertEqual(envelope.worst_im3(-30.0, -35.0), -30.0)
        self.assertEqual(envelope.worst_im3(-35.0, -30.0), -30.0)

    def test_worst_error_keeps_its_sign_in_both_orders(self):
        for errors, expected in (([0.1, -0.2], -0.2), ([-0.2, 0.1], -0.2), ([0.25, -0.1], 0.25), ([-0.1, 0.25], 0.25)):
            self.assertEqual(envelope.worst_error(errors), expected, errors)

    def test_no_errors_is_refused(self):
        with self.assertRaises(ModelError):
            envelope.worst_error([])


class Tables(unittest.TestCase):
    def test_recorded_table(self):
        table = envelope.Table.from_csv(CASES / "sweep_tt.csv")
        self.assertEqual(len(table.pin_dbm), 16)
        self.assertEqual(table.pin_dbm[0], -30)
        self.assertEqual(table.gain_db[-1], 17.0267)
        self.assertEqual(table.phase_deg[13], -3.9225)

    def test_recorded_table_p1db_by_hand(self):
        # gain 19.5290 dB at -4 dBm and 18.4750 dB at -2 dBm, 19.9298 dB small-signal
        drop_low, drop_high = 19.9298 - 19.5290, 19.9298 - 18.4750
        expected = -4 + 2 * (1 - drop_low) / (drop_high - drop_low) + 19.9298 - 1
        model = envelope.Envelope(envelope.Table.from_csv(CASES / "sweep_tt.csv"))
        self.assertAlmostEqual(model.output_p1db_dbm(), expected, places=9)

    def test_bad_tables_stop(self):
        cases = {
            "missing.csv": "missing",
            "sweep_empty.csv": "empty",
            "sweep_header_only.csv": "no levels",
            "sweep_columns.csv": "has columns",
            "sweep_garbled.csv": "not numbers",
            "sweep_ragged.csv": "fields",
            "sweep_nan.csv": "finite",
            "sweep_unsorted.csv": "rise strictly",
            "sweep_short.csv": "at least 4",
            "sweep_pout.csv": "pout_dbm differs",
        }
        for name, said in cases.items():
            with self.subTest(name):
                with self.assertRaisesRegex(ModelError, said):
                    envelope.Table.from_csv(CASES / name)

    def test_columns_of_unequal_length_stop(self):
        with self.assertRaisesRegex(ModelError, "differ in length"):
            envelope.Table([-6, -4, -2, 0], [20, 20, 19], [0, 0, 0, 0])


if __name__ == "__main__":
    unittest.main()
