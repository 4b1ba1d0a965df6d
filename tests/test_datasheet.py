import json
import subprocess
import sys
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VALUES = CASES / "datasheet_values.csv"
MODEL = CASES / "datasheet_model.json"
SCRIPT = ROOT / "scripts" / "datasheet.py"
sys.path.insert(0, str(ROOT / "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError, Figure  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_rclow_110_1v62", "ff_rchigh_m10_1v62", "ff_hot"]
DRAWN = ["riba_core"]


def spec_rows(configuration):
    """Rows of a configuration and of the files it includes, by name."""
    with open(configuration, "rb") as file:
        config = tomllib.load(file)
    rows = {row["name"]: row for row in config.get("spec", [])}
    if "include" in config:
        rows.update(spec_rows(ROOT / config["include"]))
    return rows


class Table(unittest.TestCase):

    def setUp(self):
        self.values = datasheet.read_values(VALUES)

    def rewrite(self, keep=lambda line: True, replace=None):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        lines = VALUES.read_text().splitlines(keepends=True)
        text = "".join(line for line in lines if keep(line))
        if replace:
            text = text.replace(*replace)
        path = Path(folder.name, "values.csv")
        path.write_text(text)
        return path

    def line(self, figure, values=None):
        return datasheet.characterize(values or self.values, figure, CORNERS, DRAWN)

    def test_typical_from_tt_and_extremes_with_corners(self):
        line = self.line(Figure("Phase margin", "G = 1, 500 pF", "riba", "phase_margin", "deg",
                                where={"cload": "500p"}))
        self.assertEqual((line.minimum, line.minimum_at), (51.5, "ff_hot"))
        self.assertEqual(line.typical, 62.6)
        self.assertEqual((line.maximum, line.maximum_at), (69.2, "ss_cold"))

    def test_conditions_left_open_name_the_corner(self):
        line = self.line(Figure("Start-up", "both ramps", "riba", "startup", "us", typical="highest"))
        self.assertEqual(line.typical, 1.94)
        self.assertEqual((line.maximum, line.maximum_at), (3.43, "ss_cold, 1 us ramp"))
        self.assertEqual(line.minimum_at, "every corner, 1 ms ramp")

    def test_shared_extremes_name_their_corners(self):
        line = self.line(Figure("Start-up", "1 ms ramp", "riba", "startup", "us", where={"tramp": "1m"}))
        self.assertEqual((line.minimum, line.minimum_at), (0.0, "every corner"))
        path = self.rewrite(replace=("settling,ff_rchigh_m10_1v62,0.40,", "settling,ff_rchigh_m10_1v62,0.37,"))
        line = self.line(Figure("Settling", "", "riba", "settling", "us", typical="highest"),
                         datasheet.read_values(path))
        self.assertEqual(line.minimum_at, "ff_rchigh_m10_1v62 and ff_hot")

    def test_three_sigma_pair_gives_the_mean(self):
        line = self.line(Figure("Gain error", "", "riba", "gain_error_g2", "%", typical="mean",
                                statistic="3sigma"))
        self.assertAlmostEqual(line.typical, -0.01)
        self.assertEqual((line.minimum, line.minimum_at), (-0.13, "ss_cold"))
        self.assertEqual((line.maximum, line.maximum_at), (0.15, "ff_hot"))

    def test_several_figures_at_tt_give_the_named_one(self):
        line = self.line(Figure("Settling", "", "riba", "settling", "us", typical="highest"))
        self.assertEqual(line.typical, 0.60)
        self.assertEqual((line.minimum, line.maximum), (0.37, 0.82))

    def test_tt_only_row_has_no_extremes(self):
        line = self.line(Figure("Supply current", "", "riba", "supply_current", "uA", corners=("tt",)))
        self.assertEqual(line.typical, 479.7)
        self.assertIsNone(line.minimum)
        self.assertIsNone(line.maximum)
        row = datasheet.table_row(line)
        self.assertEqual(row[2:5], ["", "480", ""])

    def test_statistic_must_match(self):
        with self.assertRaisesRegex(DatasheetError, "statistic"):
            self.line(Figure("Offset", "", "riba", "offset_sigma", "mV"))
        line = self.line(Figure("Offset", "", "riba", "offset_sigma", "mV", statistic="sigma"))
        self.assertEqual(line.typical, 1.02)

    def test_source_wording(self):
        self.assertEqual(datasheet.source_wording("schematic", ["riba_core"]), "extracted core")
        self.assertEqual(datasheet.source_wording("extracted", ["riba_core"]), "extracted core")
        self.assertEqual(datasheet.source_wording("schematic", []), "schematic")
        self.assertEqual(datasheet.source_wording("layout", ["riba_core"]), "extracted core")
        self.assertEqual(datasheet.source_wording("schematic", ["riba_core", "riba_stage2", "riba_output"]),
                         "extracted")
        self.assertEqual(datasheet.source_wording("layout", ["riba_output"]), "extracted")
        self.assertEqual(datasheet.source_wording("configured", ["riba_core", "riba_bias"]), "extracted")
        with self.assertRaises(DatasheetError):
            datasheet.source_wording("spectre", ["riba_core"])
        line = datasheet.characterize(self.values, Figure("Settling", "", "riba", "settling", "us",
                                                          typical="highest"), CORNERS, [])
        self.assertEqual(line.source, "schematic")

    def test_long_offset_run(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder, "values.csv")
            path.write_text('row,where,value,unit,netlist\noffset_sigma,"ss_cold, sigma of 200 samples",0.959,mV,'
                            'schematic\n')
            self.assertEqual(datasheet.read_offset_long(path), (0.959, 200, "ss_cold"))
            path.write_text('row,where,value,unit,netlist\noffset_sigma,ss_cold,0.959,mV,schematic\n')
            with self.assertRaisesRegex(DatasheetError, "not one with its statistic"):
                datasheet.read_offset_long(path)

    def test_sweep_verdicts_come_from_the_page(self):
        commit, points = datasheet.read_sweep(ROOT / "doc" / "model_sweep.rst")
        self.assertRegex(commit, r"^[0-9a-f]{7}")
        self.assertEqual(len(points), 24)
        self.assertTrue(all(len(point) == 6 for point in points))
        with tempfile.TemporaryDirectory() as folder:
            page = Path(folder, "model_sweep.rst")
            page.write_text((ROOT / "doc" / "model_sweep.rst").read_text().replace("     - yes\n", "     - maybe\n", 1))
            with self.assertRaisesRegex(DatasheetError, "holds no model and transistor figures"):
                datasheet.read_sweep(page)

    def test_layout_section_names_every_drawn_block(self):
        self.assertEqual(list(datasheet.LAYOUTS), datasheet.drawn_cells(ROOT / "signoff" / "riba.toml"))

    def test_configurations_draw_the_core(self):
        drawn = ["riba_core", "riba_stage2", "riba_output", "riba_bias", "riba_decode", "riba_divider"]
        self.assertEqual(datasheet.drawn_cells(ROOT / "signoff" / "riba.toml"), drawn)
        self.assertEqual(datasheet.drawn_cells(ROOT / "signoff" / "riba_core.toml"), ["riba_core"])
        self.assertEqual(datasheet.drawn_cells(ROOT / "signoff" / "riba_stage2.toml"), ["riba_stage2"])
        self.assertEqual(datasheet.drawn_cells(ROOT / "runs" / "datasheet.toml"), drawn)
        self.assertEqual(datasheet.drawn_cells(ROOT / "runs" / "pole_zero.toml"), [])

    def test_missing_corner_fails(self):
        path = self.rewrite(keep=lambda line: not line.startswith("phase_margin,ss_rclow_110_1v62 cload=500p"))
        with self.assertRaisesRegex(DatasheetError, "phase_margin cload=500p at ss_rclow_110_1v62"):
            self.line(Figure("Phase margin", "", "riba", "phase_margin", "deg", where={"cload": "500p"}),
                      datasheet.read_values(path))

    def test_two_figures_for_a_single_row_fail(self):
        with self.assertRaisesRegex(DatasheetError, "2 figures, not one"):
            self.line(Figure("Settling", "", "riba", "settling", "us"))

    def test_wrong_unit_fails(self):
        with self.assertRaisesRegex(DatasheetError, "unit us, not ns"):
            self.line(Figure("Settling", "", "riba", "settling", "ns", typical="highest"))

    def test_unparsed_lines_fail(self):
        for old, new, message in (
                ("settling,ss_rclow_110_1v62,0.78,", "settling,ss_rclow_110_1v62,n/a,", "line 31: settling has no number"),
                ("settling,ss_rclow_110_1v62,0.78,", "settling,ss_rclow_110_1v62,nan,", "line 31: settling is nan"),
                ("phase_margin,tt cload=100p,", "phase_margin,tt cload,", "line 17: cannot read"),
                ("supply_current,tt,479.7,uA,schematic", "supply_current,tt,479.7,uA", "line 47: 4 fields"),
                ('"tt, sigma of 30 samples"', '"tt, sigma of thirty"', "line 2: cannot read the statistic"),
                ("row,where,value,unit,netlist", "row,where,value,unit", "line 1: header")):
            with self.subTest(new=new):
                path = self.rewrite(replace=(old, new))
                with self.assertRaisesRegex(DatasheetError, message):
                    datasheet.read_values(path)

    def test_script_stops_on_an_unparsed_line(self):
        with tempfile.TemporaryDirectory() as folder:
            spec = Path(folder, "riba", "spec")
            spec.mkdir(parents=True)
            spec.joinpath("values.csv").write_text(VALUES.read_text().replace("0.78", "0.78x"))
            done = subprocess.run([sys.executable, str(SCRIPT), "--run", "CI of abc1234", "--curves-run", "test", "--offset-run", "test",
                                   "--signoff", folder, "--output", str(Path(folder, "datasheet.rst"))],
                                  capture_output=True, text=True, timeout=60)
            self.assertFalse(Path(folder, "datasheet.rst").exists())
        self.assertEqual(done.returncode, 1)
        self.assertIn("line 31: settling has no number but '0.78x'", done.stderr)

    def test_number(self):
        self.assertEqual(datasheet.number(115.46), "115")
        self.assertEqual(datasheet.number(0.0000893), "0.0000893")
        self.assertEqual(datasheet.number(0.0), "0")
        self.assertEqual(datasheet.number(-0.0000649, 3), "0.000")

    def test_rows_exist_in_their_configurations(self):
        rows = {run: spec_rows(path) for run, path in datasheet.CONFIGURATIONS.items()}
        for _, figures in datasheet.GROUPS:
            for figure in figures:
                with self.subTest(row=figure.row):
                    self.assertIn(figure.row, rows[figure.run])
                    self.assertEqual(rows[figure.run][figure.row]["unit"], figure.unit)


class Model(unittest.TestCase):

    def folder(self, summaries):
        """The model bench's runs as the sign-off run leaves them, a folder a corner."""
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        for corner, summary in summaries.items():
            Path(folder.name, corner).mkdir()
            Path(folder.name, corner, "summary.json").write_text(json.dumps(summary))
        return folder.name

    def test_summary(self):
        model = datasheet.read_model(self.folder(json.loads(MODEL.read_text())), CORNERS)
        frequency, line = datasheet.model_lines(model, CORNERS)
        self.assertEqual(frequency.figure.parameter, datasheet.MODEL_UGF)
        self.assertEqual((frequency.minimum, frequency.minimum_at), (2.6, "ss_cold"))
        self.assertEqual(frequency.typical, 3.4)
        self.assertEqual((line.minimum, line.minimum_at), (-4.5, "ff_rchigh_m10_1v62"))
        self.assertEqual(line.typical, 3.3)
        self.assertEqual((line.maximum, line.maximum_at), (3.3, "tt"))
        self.assertEqual(line.source, "model")

    def test_missing_corner_fails(self):
        summaries = json.loads(MODEL.read_text())
        del summaries["ss_rclow_110_1v62"]
        with self.assertRaisesRegex(DatasheetError, "model figures missing: .*ss_rclow_110_1v62"):
            datasheet.read_model(self.folder(summaries), CORNERS)

    def test_missing_figure_fails(self):
        summaries = json.loads(MODEL.read_text())
        del summaries["tt"]["verilator"]["ugf_hz"]
        with self.assertRaisesRegex(DatasheetError, "tt/summary.json: no figure 'ugf_hz'"):
            datasheet.read_model(self.folder(summaries), CORNERS)

    def test_corner_without_figures_fails(self):
        model = datasheet.read_model(self.folder(json.loads(MODEL.read_text())), ["tt"])
        with self.assertRaisesRegex(DatasheetError, "model figures missing for ss_cold"):
            datasheet.model_lines(model, ["tt", "ss_cold"])


if __name__ == "__main__":
    unittest.main()
