import contextlib
import io
import re
import shutil
import struct
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
sys.path.insert(0, str(ROOT / "scripts"))

import plots  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
STRESS = [
    {"name": "stress_thin_vgd", "figure": "power.thin_vgd_max_v", "min": 0, "max": 1.98},
    {"name": "stress_cas_vgd", "figure": "power.cas_vgd_max_v", "min": 0, "max": 5.5},
]


def level(pin, vgd=1.5, cas=4.0):
    values = dict.fromkeys(plots.LEVEL_COLUMNS, 1.0)
    values.update(pin_dbm=pin, thin_vgd_max_v=vgd, cas_vgd_max_v=cas)
    return values


def png_size(path):
    with open(path, "rb") as handle:
        head = handle.read(24)
    return struct.unpack(">II", head[16:24])


def build_runs(folder, p1db=None, k_corner=None):
    """A runs tree like the one of make datasheet, from the hand-made cases, at every corner."""
    spec = folder / "runs" / "spec"
    for corner in CORNERS:
        power = spec / "power" / f"{corner}_extend_db_8.0"
        power.mkdir(parents=True)
        text = (CASES / "power.log").read_text()
        if p1db and corner in p1db:
            text = text.replace("p1db_dbm = 16.10", f"p1db_dbm = {p1db[corner]}")
        (power / "run.log").write_text(text)
        power_lp = spec / "power_lp" / f"{corner}_extend_db_8.0"
        power_lp.mkdir(parents=True)
        shutil.copy(CASES / "power_lp.log", power_lp / "run.log")

        ac = spec / "ac" / corner
        ac.mkdir(parents=True)
        sparameters = (CASES / "sparameters.txt").read_text()
        log = (CASES / "ac.log").read_text()
        if corner == k_corner:
            # K of S12 = 0.2 at 1 GHz: delta = 0.25 - 0.4, K = (1 - 0.5 + 0.0225)/0.8
            lines = sparameters.splitlines()
            lines[1] = lines[1].replace("1.2562500000e+00", "6.5312500000e-01")
            sparameters = "\n".join(lines) + "\n"
            log = log.replace("k_min = 1.25625", "k_min = 0.653125")
        (ac / "sparameters.txt").write_text(sparameters)
        (ac / "run.log").write_text(log)

        for sample in ("", "_sample_1", "_sample_2"):
            cal = spec / "cal" / f"{corner}{sample}"
            cal.mkdir(parents=True)
            shutil.copy(CASES / "cal.log", cal / "run.log")
            shutil.copy(CASES / "calibration.txt", cal / "calibration.txt")
    shutil.copytree(CASES / "model", folder / "model" / "spec" / "model" / "tt")
    shutil.copytree(CASES / "predistortion", spec / "predistortion")
    return folder


def run_main(*args):
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        status = plots.main(list(args))
    return status, out.getvalue(), err.getvalue()


class WorstCorner(unittest.TestCase):
    def test_both_orders(self):
        for values in ({"tt": 16.1, "ff_cold": 14.6, "ss_hot": 14.8}, {"ss_hot": 14.8, "ff_cold": 14.6, "tt": 16.1}):
            self.assertEqual(plots.worst_corner(values), "ff_cold")
            self.assertEqual(plots.worst_corner(values, lowest=False), "tt")

    def test_p1db_in_the_runs(self):
        for p1db, worst in (({"ss_hot": 14.84, "ff_cold": 14.58}, "ff_cold"),
                            ({"ss_hot": 14.58, "ff_cold": 14.84}, "ss_hot")):
            with tempfile.TemporaryDirectory() as folder:
                runs = build_runs(Path(folder), p1db=p1db)
                data = plots.load_power(runs, plots.load_config(ROOT))
                self.assertEqual(data["worst"], worst)

    def test_least_k_in_the_runs(self):
        for corner in ("ss_cold", "ff_hot"):
            with tempfile.TemporaryDirectory() as folder:
                runs = build_runs(Path(folder), k_corner=corner)
                data = plots.load_sparameters(runs, plots.load_config(ROOT))
                self.assertEqual(data["worst"], corner)
                self.assertAlmostEqual(data["corners"][corner]["k"].min(), 0.653125, places=9)
                self.assertAlmostEqual(data["corners"]["tt"]["k"].min(), 1.25625, places=9)


class StressLimit(unittest.TestCase):
    def test_known_answer(self):
        early = [level(0.0), level(0.5), level(1.0, vgd=1.97), level(1.5, vgd=1.99), level(2.0, vgd=2.1)]
        late = [level(0.2), level(0.7), level(1.2), level(1.7), level(2.2, cas=5.6)]
        for sweeps in ({"ff_hot": early, "ss_cold": late}, {"ss_cold": late, "ff_hot": early}):
            for rows in (STRESS, STRESS[::-1]):
                limit = plots.stress_limit(sweeps, rows)
                self.assertEqual(limit["pin_dbm"], 1.0)
                self.assertEqual(limit["corner"], "ff_hot")
                self.assertEqual(limit["first"],
                                 {"pin_dbm": 1.5, "corner": "ff_hot", "rows": {"stress_thin_vgd": 1.99}})

    def test_levels_in_run_order(self):
        # the P1dB level runs after the coarse steps, so a sweep is not in input order
        sweep = [level(-4), level(-2, vgd=2.0), level(-2.8), level(0.2, vgd=2.05)]
        limit = plots.stress_limit({"tt": sweep}, STRESS)
        self.assertEqual(limit["pin_dbm"], -2.8)
        self.assertEqual(limit["first"]["pin_dbm"], -2)

    def test_every_row_broken_at_one_level(self):
        sweep = [level(0), level(1, vgd=2.0, cas=5.6)]
        for rows in (STRESS, STRESS[::-1]):
            first = plots.stress_limit({"tt": sweep}, rows)["first"]
            self.assertEqual(list(first["rows"]), ["stress_cas_vgd", "stress_thin_vgd"])

    def test_nothing_broken(self):
        sweeps = {"tt": [level(0), level(3)], "ff_cold": [level(0), level(2.5)]}
        limit = plots.stress_limit(sweeps, STRESS)
        self.assertEqual((limit["pin_dbm"], limit["corner"], limit["first"]), (2.5, "ff_cold", None))

    def test_broken_at_the_first_level(self):
        with self.assertRaises(plots.DataError):
            plots.stress_limit({"tt": [level(0, vgd=2.0), level(1)]}, STRESS)

    def test_input_p1db(self):
        # the gain of the lowest level is 20.03 dB, so 16.10 dBm out is reached at -2.93 dBm in
        for order in (1, -1):
            levels = plots.read_levels((CASES / "power.log").read_text(), "power.log")[::order]
            self.assertAlmostEqual(plots.input_p1db({"levels": levels, "p1db_dbm": 16.10}), -2.93, places=9)

    def test_rows_of_the_configuration(self):
        rows = plots.stress_rows(plots.load_config(ROOT)["rows"])
        self.assertEqual(sorted(row["name"] for row in rows),
                         ["stress_cas_vds", "stress_cas_vgd", "stress_out_vds", "stress_thin_vgd", "stress_thin_vgs"])

    def test_case_log(self):
        text = (CASES / "power.log").read_text()
        levels = plots.read_levels(text, "power.log")
        limit = plots.stress_limit({"tt": levels}, plots.stress_rows(plots.load_config(ROOT)["rows"]))
        self.assertEqual(limit["pin_dbm"], 0.67)
        self.assertEqual(limit["first"]["rows"], {"stress_thin_vgd": 1.987})


class Harmonics(unittest.TestCase):
    def test_known_answer_through_ngspice(self):
        done = subprocess.run(["ngspice", "-b", "harmonics.sp"], cwd=CASES, capture_output=True, text=True, timeout=120)
        figures = plots.read_figures(done.stdout)
        self.assertEqual(figures.get("points"), ["257"], done.stdout + done.stderr)
        # the linear interpolation of the window costs under 0.1 dB at the third harmonic
        self.assertAlmostEqual(plots.need(figures, "h2_dbc", "harmonics.sp"), -20, delta=0.15)
        self.assertAlmostEqual(plots.need(figures, "h3_dbc", "harmonics.sp"), -40, delta=0.15)


class Reading(unittest.TestCase):
    def test_levels(self):
        levels = plots.read_levels((CASES / "power.log").read_text(), "power.log")
        self.assertEqual(len(levels), 9)
        self.assertEqual(levels[4]["pin_dbm"], -2.83)
        self.assertEqual(levels[-1]["thin_vgd_max_v"], 2.028)

    def test_garbled_levels(self):
        text = (CASES / "power.log").read_text()
        for garbled in (text.replace("level -6 13.93", "level -6 1x.93"),
                        text.replace(" 2.676 0.053 1.842", " 2.676 0.053"),
                        text.replace("level_columns pin_dbm", "level_columns pin"),
                        text.replace("level_columns", "columns")):
            with self.assertRaises(plots.DataError):
                plots.read_levels(garbled, "power.log")

    def test_figures(self):
        figures = plots.read_figures("k_min = 1.2\nk_min = 1.2\ndelta_max = 0.9\niq = 1.6e-02 from= 1e-06\nno = \n")
        self.assertEqual(plots.need(figures, "k_min", "ac.log"), 1.2)
        self.assertEqual(plots.need(figures, "iq", "ac.log"), 0.016)
        for text, said in (("k_min = 1.2\nk_min = 1.3\n", "as 1.2 and 1.3"), ("k_min = nan\n", "not a number"),
                           ("k_min = 1e999\n", "not a finite number"), ("kmin = 1.2\n", "prints no k_min")):
            with self.assertRaisesRegex(plots.DataError, said):
                plots.need(plots.read_figures(text), "k_min", "ac.log")

    def test_table_of_wrong_width(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "sweep.csv"
            path.write_text("pin_dbm,pout_dbm,gain_db,phase_deg\n-20,0,20,10\n-18,2,20\n")
            with self.assertRaises(plots.DataError):
                plots.read_table(path, columns=4)
            path.write_text("-20,0,20,10\n-18,2,20,10\n-16,4,20,10\n")
            with self.assertRaises(plots.DataError):
                plots.read_table(path, columns=4)


class Figures(unittest.TestCase):
    FIGURES = ["power", "sparameters", "iq", "waveform", "model", "modes", "predistortion"]

    def test_every_figure_from_the_cases(self):
        with tempfile.TemporaryDirectory() as folder:
            runs = build_runs(Path(folder), p1db={"ff_cold": 14.58, "ss_hot": 14.84})
            doc = Path(folder) / "doc"
            status, out, err = run_main(*self.FIGURES, "--runs", str(runs), "--doc", str(doc))
            self.assertEqual(status, 0, err)
            self.assertIn("power: every stress row holds at every corner up to Pin = 0.67 dBm", out)
            self.assertIn("power: lowest P1dB at ff_cold", out)
            self.assertIn("waveform: done at 18 us, code 23", out)
            self.assertIn("modes: full bias pae_10dbm_pct: 13.72 (tt) to 13.72 (tt), tt 13.72", out)
            self.assertIn("modes: low power p1db_dbm: 16.62 (tt) to 16.62 (tt), tt 16.62", out)
            self.assertIn("predistortion: ss_cold: IM3 -22.95 dBc plain, -27.54 dBc predistorted, 4.596 dB better", out)
            for name in self.FIGURES:
                path = doc / plots.FIGURES[name][0]
                self.assertTrue(path.is_file(), name)
                width, height = png_size(path)
                self.assertLessEqual((width, height), (640, 420))
                self.assertLess(path.stat().st_size, 100_000, name)

    def check_refused(self, damage, said):
        with tempfile.TemporaryDirectory() as folder:
            runs = build_runs(Path(folder))
            damage(runs)
            doc = Path(folder) / "doc"
            status, out, err = run_main(*self.FIGURES, "--runs", str(runs), "--doc", str(doc))
            self.assertEqual(status, 1)
            self.assertRegex(err, said)
            self.assertIn("no figure written", err)
            self.assertEqual(list(doc.glob("*.png")) if doc.exists() else [], [])

    def test_missing_files(self):
        for name, said in (("runs/spec/power/ss_hot_extend_db_8.0/run.log", "missing run file .*ss_hot.*run.log"),
                           ("runs/spec/ac/tt/sparameters.txt", "missing run file .*sparameters.txt"),
                           ("runs/spec/cal/tt/calibration.txt", "missing run file .*calibration.txt"),
                           ("model/spec/model/tt/two_tone.csv", "missing run file .*two_tone.csv"),
                           ("runs/spec/predistortion/ss_cold/two_tone_spectra.csv",
                            "missing run file .*ss_cold.*two_tone_spectra.csv"),
                           ("runs/spec/predistortion/tt/command.log", "missing run file .*tt.*command.log")):
            with self.subTest(name):
                self.check_refused(lambda runs: (runs / name).unlink(), said)

    def test_missing_corner(self):
        self.check_refused(lambda runs: shutil.rmtree(runs / "runs/spec/ac/ff_hot"), "no run at ff_hot")

    def test_missing_mode(self):
        self.check_refused(lambda runs: shutil.rmtree(runs / "runs/spec/power_lp"), "no run of bench power_lp")

    def test_empty_files(self):
        for name in ("runs/spec/power/tt_extend_db_8.0/run.log", "runs/spec/cal/ff_cold_sample_2/run.log",
                     "runs/spec/ac/ss_cold/sparameters.txt", "model/spec/model/tt/fine.csv"):
            with self.subTest(name):
                self.check_refused(lambda runs: (runs / name).write_text(""), "empty run file")

    def test_garbled_files(self):
        cases = [
            ("runs/spec/power/ff_hot_extend_db_8.0/run.log", "level 0.67 17.22", "level 0.67 17.2.2", "not a number"),
            ("runs/spec/power/tt_extend_db_8.0/run.log", "h3_dbc = -20.27\n", "", "prints no h3_dbc"),
            ("runs/spec/power_lp/ss_hot_extend_db_8.0/run.log", "pae_10dbm_pct = 19.87\n", "", "prints no pae_10dbm"),
            ("runs/spec/ac/tt/sparameters.txt", " S_2_2             S_2_2", " S_2_2", "header"),
            ("runs/spec/ac/ss_hot/sparameters.txt", "4.6180000000e+00", "1.0000000000e+00", "least K"),
            ("runs/spec/cal/tt/calibration.txt", " 2.3000000000e+01 ", " nan ", "not a number"),
            ("runs/spec/cal/tt/run.log", "code = 23", "code = 22", "code 100 ns after done"),
            ("runs/spec/cal/ss_hot_sample_1/run.log", "iq_error_pct = 0.234563", "iq_error_pct = inf",
             "not a number"),
            ("model/spec/model/tt/sweep.csv", "-8,11.9,19.9,11.6", "-8,11.9,19.9", "3 values, expected 4"),
            ("runs/spec/predistortion/tt/two_tone_spectra.csv", "-60,-15.896", "-60,-15.8.96", "not a number"),
            ("runs/spec/predistortion/tt/two_tone_spectra.csv", "-100,", "-10,", "offsets do not rise"),
            ("runs/spec/predistortion/ss_cold/command.log", "im3_improvement_db = 4.5960\n", "",
             "prints no im3_improvement_db"),
        ]
        for name, old, new, said in cases:
            with self.subTest(name=name, said=said):
                def damage(runs):
                    path = runs / name
                    text = path.read_text()
                    self.assertIn(old, text)
                    path.write_text(text.replace(old, new, 1))
                self.check_refused(damage, said)


class Layout(unittest.TestCase):
    def test_drawn_cell(self):
        import klayout.db as db

        with tempfile.TemporaryDirectory() as folder:
            layout = db.Layout()
            layout.dbu = 0.001
            cell = layout.create_cell("bias_dac")
            cell.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 20000, 5000))
            cell.shapes(layout.layer(66, 20)).insert(db.Box(5000, -1000, 5500, 6000))
            cell.shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 20000, 1000))
            layout.write(str(Path(folder) / "bias_dac.gds"))
            data = plots.load_layout(Path(folder), "bias_dac")
            self.assertEqual([name for name, *_ in data["shapes"]], ["diff", "poly", "met1"])
            self.assertEqual(data["box"], (0.0, -1.0, 20.0, 6.0))
            status, out, err = run_main("bias_dac", "--gds", folder, "--doc", folder)
            self.assertEqual(status, 0, err)
            self.assertLessEqual(png_size(Path(folder) / "bias_dac_layout.png"), (640, 420))

    def test_every_drawn_cell_in_one_figure(self):
        import klayout.db as db

        with tempfile.TemporaryDirectory() as folder:
            for name in plots.DRAWN_CELLS:
                layout = db.Layout()
                layout.dbu = 0.001
                cell = layout.create_cell(name)
                cell.shapes(layout.layer(65, 20)).insert(db.Box(0, 0, 20000, 5000))
                layout.write(str(Path(folder) / f"{name}.gds"))
            status, out, err = run_main("cells", "--gds", folder, "--doc", folder)
            self.assertEqual(status, 0, err)
            self.assertLessEqual(png_size(Path(folder) / "drawn_cells.png"), (640, 420))

            # one cell missing leaves no figure
            (Path(folder) / "drawn_cells.png").unlink()
            (Path(folder) / f"{plots.DRAWN_CELLS[-1]}.gds").unlink()
            status, out, err = run_main("cells", "--gds", folder, "--doc", folder)
            self.assertEqual(status, 1)
            self.assertIn("missing layout", err)
            self.assertEqual(list(Path(folder).glob("*.png")), [])

    def test_missing_or_wrong_cell(self):
        with tempfile.TemporaryDirectory() as folder:
            status, out, err = run_main("pa_output", "--gds", folder, "--doc", folder)
            self.assertEqual(status, 1)
            self.assertIn("missing layout", err)
            (Path(folder) / "pa_output.gds").write_text("garbled")
            status, out, err = run_main("pa_output", "--gds", folder, "--doc", folder)
            self.assertEqual(status, 1)
            self.assertIn("cannot read", err)
            self.assertEqual(list(Path(folder).glob("*.png")), [])


if __name__ == "__main__":
    unittest.main()
