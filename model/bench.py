#!/usr/bin/env python3
"""The model bench: single-tone transistor sweeps at one corner, the envelope model built on them, and its figures."""

import argparse
import csv
import datetime
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import envelope
from envelope import ModelError

CARRIER_HZ = 2.44e9
FIRST_LEVEL_DBM = -30.0
COARSE_STEP_DB = 2.0
MOST_COARSE_LEVELS = 30
# the coarse sweep ends at its first level this far beyond its own 1 dB compression, about 3 dB on average
COARSE_BEYOND_DB = 2.0
FINE_STEP_DB = 0.5
# fine levels sit a quarter step off a 0.5 dB grid, so none falls on the 2 dB grid of the table
FINE_OFFSET_DB = 0.25
FINE_LEVELS_EACH_SIDE = 3
MOST_FINE_RUNS = 3
ODD_BINS = range(-11, 12, 2)

# transistor two-tone of make two-tone: tones at 2.42 and 2.46 GHz share a 50 ns period, so 20 MHz bins
TWO_TONE_HZ = (2.42e9, 2.46e9)
TWO_TONE_PERIOD = 50e-9
TWO_TONE_POINTS = 8192
# one envelope period settles the bias network: 75 ns moved the IM3 by 0.07 dB at tt
TWO_TONE_SETTLE = 25e-9

TONE_LINE = re.compile(r"^tone\b(.*)$")
CODE_LINE = re.compile(r"^code = (.*)$")
FAILURE = re.compile(r"(?i)^\s*error\b|\berror:|timestep too small|aborted|RHS .* invalid|no such variable|"
                     r"is not available|can't evaluate|undefined parameter")

# the fixture of bench/power.sp: pa_rf with its supplies, reference and trim search, a 50 ohm source and load
FIXTURE = """\
.include {header}
.include {netlist}
.include {root}/bench/rf_fixture.inc
.include {root}/bench/trim.inc

vpd pd_source 0 0
vlp lp_source 0 0
rload rf_out 0 50
"""

SINGLE_TONE = """\
vsrc src 0 dc 0 sin(0 0 2.44g)
rsrc src rf_in 50
"""

# the fundamental of bench/power.sp, with the source's for the phase
MEASURE = """\
.include {root}/bench/fundamental.inc
  let src_i = 2*mean(v(src)*cos(wt))
  let src_q = 2*mean(v(src)*sin(wt))
  echo "tone $pin $&in_phase $&quadrature $&src_i $&src_q"
"""

COARSE = """\
model coarse single-tone sweep at 2.44 GHz after the bias trim
{fixture}
{source}
.control
set num_threads=1
save v(rf_out) v(src)
set pin = {first}
set runs = 0
set gain0 = 0
set pin_last = 0
set gain_last = 0
set stop_at = 1000
repeat {most}
{measure}
  let gain = 10*log10((in_phase^2 + quadrature^2)/100) + 30 - $pin
  set gain_now = "$&gain"
  let runs_next = $runs + 1
  set runs = "$&runs_next"
  if $runs = 1
    set gain0 = "$gain_now"
  end
  if $pin >= $stop_at
    destroy all
    break
  end

  * the first 1 dB drop sets the last level
  let drop = $gain0 - $gain_now
  if $stop_at = 1000
    if drop > 1
      let crossing = $pin_last + ($pin - $pin_last)*($gain0 - 1 - $gain_last)/($gain_now - $gain_last)
      let last = crossing + {beyond}
      set stop_at = "$&last"
    end
  end
  set pin_last = "$pin"
  set gain_last = "$gain_now"
  let pin_next = $pin + {step}
{jump}  set pin = "$&pin_next"
  destroy all
end
.endc
.end
"""

# after the small-signal level, the sweep goes on from this level on the same grid, as bench/vswr.sp does
JUMP = """\
  if $runs = 1
    let pin_next = {level}
  end
"""

FINE = """\
model fine single-tone levels at 2.44 GHz after the bias trim
{fixture}
{source}
.control
set num_threads=1
save v(rf_out) v(src)
foreach pin {levels}
{measure}
  destroy all
end
.endc
.end
"""

# the output of a two-tone on an even grid, written to a file
TWO_TONE_RUN = """\
.control
set num_threads=1
save v(rf_out)
tran {step:.10g} {stop:.10g} {start:.10g} {step:.10g}
linearize v(rf_out)
wrdata {data} v(rf_out)
.endc
.end
"""

TWO_TONE = """\
model transistor two-tone at 2.42 and 2.46 GHz after the bias trim
{fixture}
vlow src tone 0 sin(0 {amplitude:.6g} {low:.6g})
vhigh tone 0 0 sin(0 {amplitude:.6g} {high:.6g})
rsrc src rf_in 50

{run}"""


class Tone:
    """One single-tone level: available input power, and the fundamental of the output and of the source."""

    def __init__(self, pin_dbm, out_i, out_q, source_i, source_q):
        self.pin_dbm = pin_dbm
        self.pout_dbm = 10 * math.log10((out_i ** 2 + out_q ** 2) / (2 * envelope.LOAD_OHM)) + 30
        self.gain_db = self.pout_dbm - pin_dbm

        # v = a sin(wt + phi) gives the sums a sin(phi) and a cos(phi)
        self.phase_deg = wrap(math.degrees(math.atan2(out_i, out_q) - math.atan2(source_i, source_q)))


def wrap(degrees):
    return (degrees + 180) % 360 - 180


def read_log(path):
    """Text of one ngspice log; a missing or empty log, or one that reports an error, stops."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"run log {path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise ModelError(f"run log {path} is empty")
    if failed := [line.strip() for line in text.splitlines() if FAILURE.search(line)]:
        raise ModelError(f"run log {path} reports: {failed[0]}")
    return text


def read_code(path, text):
    codes = [match[1].strip() for line in text.splitlines() if (match := CODE_LINE.match(line))]
    if len(codes) != 1 or not re.fullmatch(r"\d+", codes[0]) or not 0 <= int(codes[0]) <= 63:
        raise ModelError(f"run log {path} gives no single trim code in 0 to 63 (found {codes or 'none'})")
    return int(codes[0])


def read_run(path):
    """(trim code, tones) of one single-tone run."""
    text = read_log(path)
    tones = []
    for number, line in enumerate(text.splitlines(), start=1):
        if match := TONE_LINE.match(line):
            try:
                values = [float(field) for field in match[1].split()]
            except ValueError:
                values = []
            if len(values) != 5 or not all(map(math.isfinite, values)):
                raise ModelError(f"run log {path} line {number} is garbled: {line.strip()}")
            if values[1] == 0 and values[2] == 0:
                raise ModelError(f"run log {path} line {number} has no output at all")
            tones.append(Tone(*values))
    code = read_code(path, text)
    if not tones:
        raise ModelError(f"run log {path} holds no measured level")
    return code, tones


def fine_levels(center_dbm, below, above):
    """Levels on the offset 0.5 dB grid, the given counts under and over center_dbm."""
    base = FIRST_LEVEL_DBM + FINE_OFFSET_DB
    under = math.floor((center_dbm - base) / FINE_STEP_DB)
    indices = range(under - below + 1, under + above + 1)
    return [base + index * FINE_STEP_DB for index in indices]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(header)
        writer.writerows(rows)


class Bench:
    def __init__(self, folder, header, netlist, root):
        self.folder = Path(folder)
        self.fixture = FIXTURE.format(header=Path(header).resolve(), netlist=Path(netlist).resolve(),
                                      root=Path(root).resolve())
        self.measure = MEASURE.format(root=Path(root).resolve())

    def simulate(self, name, deck):
        deck_path, log_path = self.folder / f"{name}.sp", self.folder / f"{name}.log"
        deck_path.write_text(deck)
        with open(log_path, "w") as log:
            done = subprocess.run(["ngspice", "-b", deck_path.name], cwd=self.folder, stdout=log,
                                  stderr=subprocess.STDOUT)
        if done.returncode != 0:
            raise ModelError(f"ngspice exited {done.returncode} on {deck_path}; see {log_path}")
        return log_path

    def coarse(self, beyond_db=COARSE_BEYOND_DB, jump_dbm=None):
        """Trim code and levels of the coarse sweep; with jump_dbm, the second level is jump_dbm."""
        jump = "" if jump_dbm is None else JUMP.format(level=jump_dbm)
        deck = COARSE.format(fixture=self.fixture, source=SINGLE_TONE, measure=self.measure, first=FIRST_LEVEL_DBM,
                             most=MOST_COARSE_LEVELS, beyond=beyond_db, step=COARSE_STEP_DB, jump=jump)
        return read_run(self.simulate("coarse", deck))

    def fine(self, name, levels):
        deck = FINE.format(fixture=self.fixture, source=SINGLE_TONE, measure=self.measure,
                           levels=" ".join(f"{level:g}" for level in levels))
        code, tones = read_run(self.simulate(name, deck))
        found = [tone.pin_dbm for tone in tones]
        if not np.allclose(found, levels, atol=1e-6):
            raise ModelError(f"{name} run measured levels {found}, not {levels}")
        return code, tones

    def two_tone(self, total_input_dbm):
        """Tone powers of the transistors, by FFT over one common period: {bin offset: dBm}."""
        tone_amplitude = float(envelope.amplitude_of(total_input_dbm - 10 * math.log10(2)))
        step = TWO_TONE_PERIOD / TWO_TONE_POINTS
        run = TWO_TONE_RUN.format(step=step, start=TWO_TONE_SETTLE, stop=TWO_TONE_SETTLE + TWO_TONE_PERIOD,
                                  data="two_tone.dat")
        deck = TWO_TONE.format(fixture=self.fixture, amplitude=2 * tone_amplitude, low=TWO_TONE_HZ[0],
                               high=TWO_TONE_HZ[1], run=run)
        log_path = self.simulate("two_tone", deck)
        read_code(log_path, read_log(log_path))
        return two_tone_spectrum(self.folder / "two_tone.dat", step)


def read_two_tone(path, step, points):
    """The first points output voltages of a two-tone run, on a grid of step."""
    path = Path(path)
    if not path.is_file() or not path.read_text().strip():
        raise ModelError(f"two-tone data {path} is missing or empty")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ModelError(f"two-tone data {path} is garbled: {error}") from None
    if data.shape[1] != 2 or len(data) < points or not np.all(np.isfinite(data)):
        raise ModelError(f"two-tone data {path} holds {data.shape} values, not {points} times and voltages")
    if not np.allclose(np.diff(data[:points, 0]), step, rtol=1e-3, atol=0):
        raise ModelError(f"two-tone data {path} is not on a {step:g} s grid")
    return data[:points, 1]


def two_tone_spectrum(path, step):
    """{bin: dBm} of the tones and their third-order products, bins of 1/TWO_TONE_PERIOD counted from the carrier."""
    voltage = read_two_tone(path, step, TWO_TONE_POINTS)
    amplitude = 2 * np.abs(np.fft.rfft(voltage)) / TWO_TONE_POINTS
    carrier_bin = round(CARRIER_HZ * TWO_TONE_PERIOD)
    return {offset: float(envelope.power_of(amplitude[carrier_bin + offset])) for offset in ODD_BINS}


def transistor_im3(spectrum):
    return envelope.worst_im3(spectrum[-3] - spectrum[-1], spectrum[3] - spectrum[1])


def compare(model, fine, small_signal):
    """Rows of fine.csv, and the model's gain and AM-PM less the transistors' at each fine level."""
    rows, gain_errors, phase_errors = [], [], []
    for tone in fine:
        y = complex(model(envelope.amplitude_of([tone.pin_dbm]))[0])
        model_gain = float(envelope.power_of(y)) - tone.pin_dbm
        model_phase = math.degrees(np.angle(y))
        transistor_phase = wrap(tone.phase_deg - small_signal.phase_deg)
        gain_errors.append(model_gain - tone.gain_db)
        phase_errors.append(wrap(model_phase - transistor_phase))
        rows.append([f"{tone.pin_dbm:g}", f"{tone.pout_dbm:.4f}", f"{tone.gain_db:.4f}", f"{transistor_phase:.4f}",
                     f"{model_gain:.4f}", f"{model_phase:.4f}"])
    return rows, gain_errors, phase_errors


def write_table(path, coarse):
    """The model's table of the coarse levels, with AM-PM against the small-signal phase, read back from its file."""
    write_csv(path, envelope.TABLE_COLUMNS,
              [[f"{tone.pin_dbm:g}", f"{tone.pout_dbm:.4f}", f"{tone.gain_db:.4f}",
                f"{wrap(tone.phase_deg - coarse[0].phase_deg):.4f}"] for tone in coarse])
    return envelope.Table.from_csv(path)


def sweep(bench, folder):
    """Coarse table, model, fine levels and two-tone: the figures, and the files of the datasheet."""
    code, coarse = bench.coarse()
    small_signal = coarse[0]

    model = envelope.Envelope(write_table(folder / "sweep.csv", coarse))
    model_input_p1db = model.input_p1db_dbm()

    # fine levels around the model's P1dB, widened on the side where the transistors' P1dB lies outside them
    levels = fine_levels(model_input_p1db, FINE_LEVELS_EACH_SIDE, FINE_LEVELS_EACH_SIDE)
    fine, transistor_input_p1db = [], None
    for run in range(MOST_FINE_RUNS):
        fine_code, tones = bench.fine(f"fine{run}" if run else "fine", levels)
        if fine_code != code:
            raise ModelError(f"the fine run trimmed to code {fine_code}, the coarse run to {code}")
        fine = sorted(fine + tones, key=lambda tone: tone.pin_dbm)
        gains = [tone.gain_db for tone in fine]
        transistor_input_p1db = envelope.one_db_crossing([tone.pin_dbm for tone in fine], gains,
                                                         small_signal.gain_db)
        if transistor_input_p1db is not None:
            break
        if small_signal.gain_db - gains[0] >= 1:
            levels = [fine[0].pin_dbm - FINE_STEP_DB * count for count in range(FINE_LEVELS_EACH_SIDE, 0, -1)]
        else:
            levels = [fine[-1].pin_dbm + FINE_STEP_DB * count for count in range(1, FINE_LEVELS_EACH_SIDE + 1)]
    if transistor_input_p1db is None:
        raise ModelError(f"the fine levels from {fine[0].pin_dbm:g} to {fine[-1].pin_dbm:g} dBm do not bracket "
                         "the transistors' 1 dB compression")

    rows, gain_errors, phase_errors = compare(model, fine, small_signal)
    write_csv(folder / "fine.csv", ["pin_dbm", "pout_dbm", "gain_db", "phase_deg", "model_gain_db",
                                    "model_phase_deg"], rows)

    # model two-tone
    two_tone = envelope.TwoTone(model, model_input_p1db - envelope.BACK_OFF_DB)
    write_csv(folder / "two_tone.csv", ["offset_mhz", "pout_dbm"],
              [[f"{two_tone.spacing_mhz * offset / 2:g}", f"{two_tone.power_dbm(offset):.3f}"] for offset in ODD_BINS])

    transistor_p1db = transistor_input_p1db + small_signal.gain_db - 1
    figures = {
        "code": code,
        "small_signal_gain_db": small_signal.gain_db,
        "transistor_p1db_dbm": transistor_p1db,
        "p1db_dbm": model.output_p1db_dbm(),
        "p1db_error_db": model.output_p1db_dbm() - transistor_p1db,
        "gain_error_db": envelope.worst_error(gain_errors),
        "ampm_error_deg": envelope.worst_error(phase_errors),
        "im3_dbc": two_tone.im3_dbc(),
    }
    return figures, model, two_tone


def record_two_tone(path, corner, model_two_tone, spectrum):
    """The transistors' two-tone IM3 beside the model's at the same drive, for doc/two_tone.csv."""
    model_sides = [model_two_tone.power_dbm(-3) - model_two_tone.power_dbm(-1),
                   model_two_tone.power_dbm(3) - model_two_tone.power_dbm(1)]
    transistor_sides = [spectrum[-3] - spectrum[-1], spectrum[3] - spectrum[1]]
    made = datetime.date.today().isoformat()
    with open(path, "w", newline="") as handle:
        handle.write(f"# made by make two-tone (signoff sim model/two_tone.toml two_tone --corner {corner}) "
                     f"on {made}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["source", "corner", "total_input_dbm", "tone_spacing_mhz", "im3_lower_dbc", "im3_upper_dbc",
                         "im3_dbc"])
        for source, sides in (("transistors", transistor_sides), ("model", model_sides)):
            writer.writerow([source, corner, f"{model_two_tone.total_input_dbm:.3f}", f"{model_two_tone.spacing_mhz:g}",
                             f"{sides[0]:.2f}", f"{sides[1]:.2f}", f"{envelope.worst_im3(*sides):.2f}"])


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise ModelError(f"{name} is not set; the bench runs under signoff")
    return value


def signoff_bench():
    """The bench of a signoff run, in its folder and on its header and netlist."""
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    return Bench(folder, header, netlist, Path.cwd())


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--two-tone", action="store_true", help="also run a transistor two-tone at the same back-off")
    args = parser.parse_args(argv)

    try:
        bench = signoff_bench()
        folder = bench.folder
        figures, model, model_two_tone = sweep(bench, folder)
        if args.two_tone:
            spectrum = bench.two_tone(model_two_tone.total_input_dbm)
            figures["transistor_im3_dbc"] = transistor_im3(spectrum)
            record_two_tone(folder / "two_tone_record.csv", os.environ.get("SIGNOFF_CORNER", ""), model_two_tone,
                            spectrum)
    except ModelError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
