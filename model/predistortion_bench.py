#!/usr/bin/env python3
"""The predistortion bench: the corner's table from its own sweep, and the transistors' two-tone with and without it."""

import csv
import math
import sys
from pathlib import Path

import numpy as np

import bench as model_bench
import envelope
import predistortion
from envelope import ModelError

# two tones of equal power whose total average input lies this far below the model's input P1dB
BACK_OFF_DB = 3.0

# the sweep ends further beyond its 1 dB compression than the model bench's, so that the saturating drive leaves
# headroom over the linear target at the two-tone's peak, which reaches the input P1dB
BEYOND_DB = 4.0

# the sweep's second level, on its 2 dB grid: the levels skipped below it moved the improvement by under 0.01 dB
JUMP_DBM = -16.0

# tones at 2.435 and 2.445 GHz, 10 MHz apart, twice the channel spacing of the 2 MHz wide 802.15.4 signals of a
# 2.4 GHz sensor node. At 40 MHz the interstage's gain slope over the products gives the amplifier a memory that a
# table over the amplitude cannot follow.
CARRIER_HZ = 2.44e9
HALF_SPACING_HZ = 5e6

# both drives change sign over half their 200 ns period, and so do the products near the carrier, so one half
# period gives them all once the spectrum is shifted by half the spacing
WINDOW = 1 / (2 * HALF_SPACING_HZ)
STEP = model_bench.TWO_TONE_PERIOD / model_bench.TWO_TONE_POINTS
POINTS = round(WINDOW / STEP)

# a drive that starts from zero settles the bias network within 10 ns, against the model bench's 25 ns
SETTLE = 10e-9

# XSPICE's filesource reads the drive from a file of times and voltages and interpolates between the samples
TWO_TONE = """\
predistortion bench, transistor two-tone at 2.435 and 2.445 GHz after the bias trim, {name} drive
{fixture}
adrive %vd([src 0]) drive
.model drive filesource (file="{drive}" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false
+ amplstep=false)
rsrc src rf_in 50

{run}"""


def two_tone_envelope(total_input_dbm, time):
    """Complex envelope about 2.44 GHz of two equal tones at 2.435 and 2.445 GHz, in available peak volts.

    The tones are in opposite phase at zero time, so that the envelope and the drive start from zero: a drive that
    starts elsewhere puts its first value on the source as a DC level at the operating point, whose effect on the
    bias outlasts the settling time.
    """
    tone = float(envelope.amplitude_of(total_input_dbm - 10 * math.log10(2)))
    turn = 2 * np.pi * HALF_SPACING_HZ * time
    return tone * (np.exp(1j * turn) - np.exp(-1j * turn))


def source_voltage(drive, time):
    """Open-circuit voltage of the 50 ohm source whose available wave has the complex envelope drive."""
    return 2 * np.real(drive * np.exp(2j * np.pi * CARRIER_HZ * time))


def half_period_spectrum(voltage):
    """{odd offset in half spacings: dBm} of the components near the carrier over one half period of the drive.

    Shifted down by half the spacing, the components at odd multiples of half the spacing fall on the bins of the
    half period, and the even ones, the envelope and the second harmonic, fall between bins far from the carrier.
    """
    time = STEP * np.arange(len(voltage))
    shifted = np.fft.fft(voltage * np.exp(-2j * np.pi * HALF_SPACING_HZ * time))
    amplitude = 2 * np.abs(shifted) / len(voltage)
    carrier_bin = round(CARRIER_HZ * WINDOW)
    return {offset: float(envelope.power_of(amplitude[carrier_bin + (offset - 1) // 2]))
            for offset in model_bench.ODD_BINS}


def run_two_tone(bench, name, code, total_input_dbm, lookup=None):
    """{bin: dBm} of the transistors trimmed to code, driven by the two-tone through the table, or plain without one."""
    stop = SETTLE + WINDOW
    time = STEP * np.arange(round(stop / STEP) + 2)
    x = two_tone_envelope(total_input_dbm, time)
    voltage = source_voltage(x if lookup is None else lookup(x), time)

    drive_file, data_file = f"{name}_drive.txt", f"{name}_two_tone.dat"
    np.savetxt(bench.folder / drive_file, np.column_stack([time, voltage]), fmt=("%.12e", "%.9e"))
    run = model_bench.TWO_TONE_RUN.format(step=STEP, start=SETTLE, stop=stop, data=data_file)
    deck = TWO_TONE.format(name=name, fixture=bench.fixture, drive=drive_file, run=run)
    log_path = bench.simulate(name, deck)
    found = model_bench.read_code(log_path, model_bench.read_log(log_path))
    if found != code:
        raise ModelError(f"the {name} two-tone trimmed to code {found}, the sweep to {code}")
    return half_period_spectrum(model_bench.read_two_tone(bench.folder / data_file, STEP, POINTS))


def measure(bench, folder, corner):
    """The figures, the table of the corner and the spectra of both two-tones."""
    code, coarse = bench.coarse(beyond_db=BEYOND_DB, jump_dbm=JUMP_DBM)
    table = model_bench.write_table(folder / "sweep.csv", coarse)
    inverse = predistortion.Inverse(table)
    table_path = folder / "predistortion.txt"
    predistortion.Lookup.of(inverse, corner).write(table_path, folder / "sweep.csv")
    lookup = predistortion.Lookup.read(table_path)

    input_p1db = inverse.model.input_p1db_dbm()
    total_input = input_p1db - BACK_OFF_DB
    plain = run_two_tone(bench, "plain", code, total_input)
    predistorted = run_two_tone(bench, "predistorted", code, total_input, lookup)

    with open(folder / "two_tone_spectra.csv", "w", newline="") as handle:
        handle.write(f"# made by model/predistortion_bench.py at {corner}, {total_input:.3f} dBm total input\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["offset_mhz", "plain_dbm", "predistorted_dbm"])
        for offset in model_bench.ODD_BINS:
            writer.writerow([f"{offset * HALF_SPACING_HZ / 1e6:g}", f"{plain[offset]:.3f}",
                             f"{predistorted[offset]:.3f}"])

    plain_im3, predistorted_im3 = model_bench.transistor_im3(plain), model_bench.transistor_im3(predistorted)
    return {
        "code": code,
        "input_p1db_dbm": input_p1db,
        "total_input_dbm": total_input,
        "plain_im3_dbc": plain_im3,
        "predistorted_im3_dbc": predistorted_im3,
        "im3_improvement_db": plain_im3 - predistorted_im3,
    }


def main():
    try:
        corner = model_bench.environment("SIGNOFF_CORNER")
        bench = model_bench.signoff_bench()
        figures = measure(bench, bench.folder, corner)
    except ModelError as error:
        print(f"predistortion: {error}", file=sys.stderr)
        return 1

    model_bench.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
