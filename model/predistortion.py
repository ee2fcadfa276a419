#!/usr/bin/env python3
"""Predistortion table of one corner, the inverse of the envelope model's AM-AM and AM-PM over 64 input amplitudes."""

import argparse
import sys
from pathlib import Path

import numpy as np

import envelope
from envelope import ModelError

# entry k stands for the input amplitude k u_fs / 63, u_fs being the amplitude of the sweep's last level, in peak
# volts of the available wave into 50 ohm; a baseband interpolates both words between entries, and holds entry 63
# beyond full scale
ENTRIES = 64

# 16-bit words: drive d = word / 2**15 u_fs, phase = word / 2**15 pi
FRACTION_BITS = 15
DRIVE_FORMAT = "unsigned Q1.15 of the input full scale"
PHASE_FORMAT = "signed Q0.15 of pi radians, two's complement"
COLUMNS = ["index", "drive_word", "phase_word"]
HEADER_KEYS = ["corner", "entries", "input_step_v", "input_full_scale_v", "input_full_scale_dbm", "drive_format",
               "phase_format"]


class Inverse:
    """Drive of the input amplitude u: |F(d)| = g0 u up to the model's highest output, the last level beyond it.

    g0 is the model's small-signal gain, F its AM-AM, and the drive phase is -Phi(d), minus its AM-PM at the drive.
    """

    def __init__(self, table):
        self.model = envelope.Envelope(table)

        # a table that never compresses or whose output falls stops
        self.model.input_p1db_dbm()
        self.pin_dbm = table.pin_dbm
        self.pout_dbm = table.pin_dbm + table.gain_db
        if np.any(np.diff(self.pout_dbm) <= 0):
            falls = int(np.argmax(np.diff(self.pout_dbm) <= 0)) + 1
            raise ModelError(f"the table is not monotonic in output amplitude: {self.pout_dbm[falls]:.4f} dBm at "
                             f"{self.pin_dbm[falls]:g} dBm against {self.pout_dbm[falls - 1]:.4f} dBm at "
                             f"{self.pin_dbm[falls - 1]:g} dBm")
        self.g0_db = self.model.small_signal_gain_db
        self.full_scale = float(envelope.amplitude_of(self.pin_dbm[-1]))
        self.step = self.full_scale / (ENTRIES - 1)

    def drive(self, u):
        """Drive amplitude of the input amplitude u."""
        u = np.asarray(u, dtype=float)
        target_dbm = envelope.power_of(u) + self.g0_db

        # below the first level the model's gain holds at g0, so the drive is the input itself
        level = np.where(target_dbm < self.pout_dbm[0], target_dbm - self.g0_db,
                         np.interp(target_dbm, self.pout_dbm, self.pin_dbm))
        level = np.where(target_dbm > self.pout_dbm[-1], self.pin_dbm[-1], level)
        return np.where(u > 0, envelope.amplitude_of(level), 0.0)

    def phase_deg(self, u):
        """Drive phase of the input amplitude u, minus the model's AM-PM at the drive."""
        drive = self.drive(u)
        return -self.model.phase_deg(envelope.power_of(np.maximum(drive, 1e-30)))

    def words(self):
        """(drive words, phase words) of the 64 entries."""
        inputs = self.step * np.arange(ENTRIES)
        return drive_words(self.drive(inputs), self.full_scale), phase_words(self.phase_deg(inputs))


def drive_words(amplitude, full_scale):
    words = np.rint(np.asarray(amplitude) / full_scale * 2 ** FRACTION_BITS)
    if np.any(words < 0) or np.any(words > 2 ** (FRACTION_BITS + 1) - 1):
        raise ModelError("a drive amplitude lies outside the drive word's range")
    return words.astype(int)


def phase_words(degrees):
    words = np.rint(np.asarray(degrees) / 180 * 2 ** FRACTION_BITS)
    if np.any(words < -2 ** FRACTION_BITS) or np.any(words > 2 ** FRACTION_BITS - 1):
        raise ModelError("a drive phase lies outside the phase word's range")
    return words.astype(int)


class Lookup:
    """A loaded table as a baseband applies it to the complex envelope x, both words interpolated between entries."""

    def __init__(self, corner, full_scale, drive_word, phase_word):
        self.corner = corner
        self.full_scale = float(full_scale)
        self.step = self.full_scale / (ENTRIES - 1)
        self.drive_word = np.asarray(drive_word, dtype=int)
        self.phase_word = np.asarray(phase_word, dtype=int)

    @classmethod
    def of(cls, inverse, corner):
        return cls(corner, inverse.full_scale, *inverse.words())

    def drive(self, u):
        position = np.clip(np.asarray(u, dtype=float) / self.step, 0, ENTRIES - 1)
        return np.interp(position, np.arange(ENTRIES), self.drive_word) / 2 ** FRACTION_BITS * self.full_scale

    def phase_deg(self, u):
        position = np.clip(np.asarray(u, dtype=float) / self.step, 0, ENTRIES - 1)
        return np.interp(position, np.arange(ENTRIES), self.phase_word) / 2 ** FRACTION_BITS * 180

    def __call__(self, x):
        x = np.asarray(x, dtype=complex)
        magnitude = np.abs(x)
        unit = np.divide(x, magnitude, out=np.zeros_like(x), where=magnitude > 0)
        return self.drive(magnitude) * np.exp(1j * np.radians(self.phase_deg(magnitude))) * unit

    def write(self, path, source):
        lines = [f"# predistortion table made by model/predistortion.py from {source}",
                 f"# corner = {self.corner}",
                 f"# entries = {ENTRIES}",
                 f"# input_step_v = {self.step:.9g}",
                 f"# input_full_scale_v = {self.full_scale:.9g}",
                 f"# input_full_scale_dbm = {float(envelope.power_of(self.full_scale)):.4f}",
                 f"# drive_format = {DRIVE_FORMAT}",
                 f"# phase_format = {PHASE_FORMAT}",
                 "# entry k is the input amplitude k input_step_v, peak volts of the available wave into 50 ohm;",
                 "# drive = drive_word / 2**15 input_full_scale_v, phase = phase_word / 2**15 180 degrees;",
                 "# a baseband interpolates both words linearly between entries and holds entry 63 beyond full scale",
                 ",".join(COLUMNS)]
        lines += [f"{index},{drive:04x},{phase & 0xffff:04x}"
                  for index, (drive, phase) in enumerate(zip(self.drive_word, self.phase_word))]
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ModelError(f"predistortion table {path} is missing")
        header, rows = {}, []
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            if line.startswith("#"):
                if " = " in line:
                    key, value = line[1:].split(" = ", 1)
                    header[key.strip()] = value.strip()
            elif line.strip() and line.strip() != ",".join(COLUMNS):
                fields = line.split(",")
                try:
                    if len(fields) != 3:
                        raise ValueError
                    rows.append((int(fields[0]), int(fields[1], 16), int(fields[2], 16)))
                except ValueError:
                    raise ModelError(f"predistortion table {path} line {number} is garbled: {line}") from None
        if missing := [key for key in HEADER_KEYS if key not in header]:
            raise ModelError(f"predistortion table {path} lacks {', '.join(missing)} in its header")
        if header["drive_format"] != DRIVE_FORMAT or header["phase_format"] != PHASE_FORMAT:
            raise ModelError(f"predistortion table {path} has word formats other than this reader's")
        if [row[0] for row in rows] != list(range(ENTRIES)) or header["entries"] != str(ENTRIES):
            raise ModelError(f"predistortion table {path} does not hold entries 0 to {ENTRIES - 1} in order")
        phase = np.array([row[2] for row in rows])
        return cls(header["corner"], float(header["input_full_scale_v"]), [row[1] for row in rows],
                   np.where(phase >= 2 ** FRACTION_BITS, phase - 2 ** (FRACTION_BITS + 1), phase))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("sweep", help="sweep table of the model bench, pin_dbm,pout_dbm,gain_db,phase_deg")
    parser.add_argument("table", help="predistortion table to write")
    parser.add_argument("--corner", required=True)
    args = parser.parse_args(argv)

    try:
        lookup = Lookup.of(Inverse(envelope.Table.from_csv(args.sweep)), args.corner)
    except ModelError as error:
        print(f"predistortion: {error}; no table written", file=sys.stderr)
        return 1
    Path(args.table).parent.mkdir(parents=True, exist_ok=True)
    lookup.write(args.table, args.sweep)
    return 0


if __name__ == "__main__":
    sys.exit(main())
