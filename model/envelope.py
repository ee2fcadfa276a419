"""Complex-envelope AM-AM and AM-PM model of the amplifier, y = G(|x|) exp(j Phi(|x|)) x / |x|."""

import csv
import math
from pathlib import Path

import numpy as np

LOAD_OHM = 50.0
TABLE_COLUMNS = ["pin_dbm", "pout_dbm", "gain_db", "phase_deg"]
LEAST_LEVELS = 4

# the back-off of the two-tone figure: two equal tones whose total average input power lies this far below the
# model's input P1dB, so each tone sits 3 dB lower still and the peak envelope power 3 dB below the input P1dB
BACK_OFF_DB = 6.0
TONE_SPACING_MHZ = 40.0


class ModelError(Exception):
    pass


def amplitude_of(power_dbm):
    """Peak amplitude in volts of a wave that carries power_dbm into the 50 ohm reference."""
    return np.sqrt(2 * LOAD_OHM * 10 ** ((np.asarray(power_dbm, dtype=float) - 30) / 10))


def power_of(amplitude):
    """Power in dBm that a wave of this peak amplitude carries into 50 ohm; -inf at zero."""
    with np.errstate(divide="ignore"):
        return 10 * np.log10(np.abs(amplitude) ** 2 / (2 * LOAD_OHM)) + 30


class Table:
    """Gain and phase of the fundamental against the available input power, levels rising."""

    def __init__(self, pin_dbm, gain_db, phase_deg):
        self.pin_dbm = np.asarray(pin_dbm, dtype=float)
        self.gain_db = np.asarray(gain_db, dtype=float)
        self.phase_deg = np.asarray(phase_deg, dtype=float)
        self.check()

    def check(self):
        sizes = {self.pin_dbm.shape, self.gain_db.shape, self.phase_deg.shape}
        if len(sizes) != 1 or self.pin_dbm.ndim != 1:
            raise ModelError("table columns differ in length")
        if len(self.pin_dbm) < LEAST_LEVELS:
            raise ModelError(f"table has {len(self.pin_dbm)} levels, at least {LEAST_LEVELS} are needed")
        for name in ("pin_dbm", "gain_db", "phase_deg"):
            if not np.all(np.isfinite(getattr(self, name))):
                raise ModelError(f"table column {name} holds a value that is not a finite number")
        if np.any(np.diff(self.pin_dbm) <= 0):
            raise ModelError("table input levels do not rise strictly")

    @classmethod
    def from_csv(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"table {path} is missing")
        with open(path, newline="") as handle:
            lines = [row for row in csv.reader(handle) if row and not row[0].startswith("#")]
        if not lines:
            raise ModelError(f"table {path} is empty")
        header, rows = [name.strip() for name in lines[0]], lines[1:]
        if header != TABLE_COLUMNS:
            raise ModelError(f"table {path} has columns {','.join(header)}, not {','.join(TABLE_COLUMNS)}")
        values = []
        for number, row in enumerate(rows, start=2):
            if len(row) != len(TABLE_COLUMNS):
                raise ModelError(f"table {path} line {number} has {len(row)} fields, not {len(TABLE_COLUMNS)}")
            try:
                values.append([float(field) for field in row])
            except ValueError:
                raise ModelError(f"table {path} line {number} is not numbers: {','.join(row)}") from None
        if not values:
            raise ModelError(f"table {path} has no levels")
        columns = np.array(values).T
        try:
            table = cls(columns[0], columns[2], columns[3])
        except ModelError as error:
            raise ModelError(f"table {path}: {error}") from None

        # pout is written as pin plus gain, so a mismatch means the file was changed after the run
        if not np.allclose(columns[1], columns[0] + columns[2], atol=1e-3):
            raise ModelError(f"table {path}: pout_dbm differs from pin_dbm + gain_db")
        return table


class Envelope:
    """G and Phi interpolated linearly in dB and degrees against the input level in dBm.

    Below the table's first level the small-signal gain and phase hold. A drive beyond the last level is refused,
    because nothing there was simulated.
    """

    def __init__(self, table):
        self.table = table

    @property
    def small_signal_gain_db(self):
        return float(self.table.gain_db[0])

    def gain_db(self, pin_dbm):
        return np.interp(pin_dbm, self.table.pin_dbm, self.table.gain_db)

    def phase_deg(self, pin_dbm):
        return np.interp(pin_dbm, self.table.pin_dbm, self.table.phase_deg)

    def check_drive(self, pin_dbm):
        highest = float(np.max(pin_dbm, initial=-np.inf))
        if highest > self.table.pin_dbm[-1] + 1e-9:
            raise ModelError(f"drive of {highest:.2f} dBm is beyond the table's last level, "
                             f"{self.table.pin_dbm[-1]:.2f} dBm")

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        magnitude = np.abs(x)
        level = power_of(magnitude)
        self.check_drive(level)

        g = magnitude * 10 ** (self.gain_db(level) / 20)
        phi = np.radians(self.phase_deg(level))
        unit = np.divide(x, magnitude, out=np.zeros_like(x), where=magnitude > 0)
        return g * np.exp(1j * phi) * unit

    def input_p1db_dbm(self):
        level = one_db_crossing(self.table.pin_dbm, self.table.gain_db, self.small_signal_gain_db)
        if level is None:
            raise ModelError(f"the table never compresses by 1 dB, up to {self.table.pin_dbm[-1]:.2f} dBm")
        return level

    def output_p1db_dbm(self):
        return self.input_p1db_dbm() + self.small_signal_gain_db - 1


class TwoTone:
    """Spectrum of two equal tones through a model, spaced about the carrier, in bins of half the spacing."""

    def __init__(self, model, total_input_dbm, spacing_mhz=TONE_SPACING_MHZ, points=512):
        self.total_input_dbm = float(total_input_dbm)
        self.spacing_mhz = float(spacing_mhz)

        # x(t) = a (exp(-j pi df t) + exp(j pi df t)) over the common period 2/df, tones in bins -1 and +1
        tone_amplitude = amplitude_of(self.total_input_dbm - 10 * math.log10(2))
        turns = np.arange(points) / points
        x = tone_amplitude * (np.exp(-2j * np.pi * turns) + np.exp(2j * np.pi * turns))
        y = model(x)

        self.bins = np.fft.fftshift(np.fft.fftfreq(points, 1 / points)).astype(int)
        self.amplitude = np.abs(np.fft.fftshift(np.fft.fft(y))) / points

    def power_dbm(self, offset_bin):
        return float(power_of(self.amplitude[list(self.bins).index(offset_bin)]))

    def im3_dbc(self):
        lower = self.power_dbm(-3) - self.power_dbm(-1)
        upper = self.power_dbm(3) - self.power_dbm(1)
        return worst_im3(lower, upper)


def one_db_crossing(levels_dbm, gains_db, small_signal_gain_db):
    """Input level of the first 1 dB drop in gain, linear between two levels; None where no pair brackets it."""
    drops = [small_signal_gain_db - gain for gain in gains_db]
    for index in range(1, len(drops)):
        if drops[index - 1] < 1 <= drops[index]:
            share = (1 - drops[index - 1]) / (drops[index] - drops[index - 1])
            return float(levels_dbm[index - 1] + share * (levels_dbm[index] - levels_dbm[index - 1]))
    return None


def worst_im3(lower_dbc, upper_dbc):
    """The higher of the two third-order products, each against its neighbouring tone."""
    return max(lower_dbc, upper_dbc)


def worst_error(errors):
    """The signed error of largest magnitude."""
    errors = [float(error) for error in errors]
    if not errors:
        raise ModelError("no levels to compare")
    return max(errors, key=abs)
