#!/usr/bin/env python3
# Tests of the datasheet plot readers

import importlib.util
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SPEC = importlib.util.spec_from_file_location("plots", os.path.join(ROOT, "tools", "datasheet", "plots.py"))
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

VALUES = """row,where,value,unit,netlist
model_fast,tt,1.84,%,schematic
model_lp,tt,0.0277,%,schematic
model_fast,fast_hot,2.5,%,schematic
model_lp,fast_hot,1e-1,%,schematic
"""

LOG = """model.tcl: model run in Icarus
model: 14 figures
model_access_fast_ns = 0.817
transistor_access_fast_ns = 0.8323
access_error_fast_pct = 1.84
model_access_lp_ns = 1.985
transistor_access_lp_ns = 1.984
"""

WAVES = """ time           v(xmac.se)     v(dout0)
 1.0000000e-09  0.0000000e+00  1.2000000e+00
 2.0000000e-09  6.0000000e-01  1.1000000e+00
"""

DECK = """* read
.meas tran rwl_r1 when v(xmac.rwlb15)={vdd/2} fall=1 from=1220.0n to=1225.0n
.meas tran rwl_r2 when v(xmac.rwlb14)={vdd/2} fall=1 from=1225.0n to=1230.0n
.meas tran rwl_r3 when v(xmac.rwlb15)={vdd/2} fall=1 from=1230.0n to=1245.0n
.tran 50p 1265.0n 0 50.0n uic
.end
"""


class Readers(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def assert_fails(self, call, *args, text=None):
        with self.assertRaises(plots.PlotError) as caught:
            call(*args)
        if text:
            self.assertIn(text, str(caught.exception))

    # Values table

    def test_values_known(self):
        path = self.write("values.csv", VALUES)
        values = plots.read_values(path, ["tt", "fast_hot"], ["model_fast", "model_lp"])
        self.assertEqual(values["tt"]["model_fast"], 1.84)
        self.assertEqual(values["tt"]["model_lp"], 0.0277)
        self.assertEqual(values["fast_hot"]["model_lp"], 0.1)
        self.assertEqual(plots.corners_in(path, ["tt", "slow_cold", "fast_hot"]), ["tt", "fast_hot"])

    def test_values_missing_corner(self):
        path = self.write("values.csv", VALUES)
        self.assert_fails(plots.read_values, path, ["tt", "slow_cold"], ["model_fast"], text="no model_fast at slow_cold")

    def test_values_missing_row(self):
        path = self.write("values.csv", VALUES)
        self.assert_fails(plots.read_values, path, ["tt"], ["model_fast", "access_fast"], text="no access_fast at tt")

    def test_values_garbled(self):
        path = self.write("values.csv", VALUES.replace("1.84", "1.8.4"))
        self.assert_fails(plots.read_values, path, ["tt"], ["model_fast"], text="not a number")
        path = self.write("values.csv", VALUES.replace("1.84", "nan"))
        self.assert_fails(plots.read_values, path, ["tt"], ["model_fast"], text="not a number")

    def test_values_bad_header(self):
        path = self.write("values.csv", VALUES.replace("where", "place"))
        self.assert_fails(plots.read_values, path, ["tt"], ["model_fast"], text="header lacks where")

    def test_values_missing_file(self):
        self.assert_fails(plots.read_values, os.path.join(self.folder.name, "none.csv"), ["tt"], ["model_fast"],
                          text="no values table")

    # Bench log figures

    def test_figures_known(self):
        path = self.write("command.log", LOG)
        figures = plots.read_figures(path, plots.ACCESS_FIGURES)
        self.assertEqual(figures, {"model_access_fast_ns": 0.817, "transistor_access_fast_ns": 0.8323,
                                   "model_access_lp_ns": 1.985, "transistor_access_lp_ns": 1.984})

    def test_figures_missing(self):
        path = self.write("command.log", LOG.replace("transistor_access_lp_ns = 1.984\n", ""))
        self.assert_fails(plots.read_figures, path, plots.ACCESS_FIGURES, text="no figure transistor_access_lp_ns")

    def test_figures_garbled(self):
        path = self.write("command.log", LOG.replace("= 0.817", "= 0.8l7"))
        self.assert_fails(plots.read_figures, path, plots.ACCESS_FIGURES, text="not a number")

    def test_figures_twice(self):
        path = self.write("command.log", LOG + "model_access_lp_ns = 2.0\n")
        self.assert_fails(plots.read_figures, path, plots.ACCESS_FIGURES, text="printed twice")

    # Model run folder

    def test_model_run(self):
        run = os.path.join(self.folder.name, "run")
        self.write("run/spec/values.csv", VALUES)
        self.write("run/spec/model/tt/command.log", LOG)
        self.write("run/spec/model/fast_hot/command.log", LOG.replace("0.817", "0.7"))
        corners, figures = plots.model_access(run, ["tt", "slow_cold", "fast_hot"])
        self.assertEqual(corners, ["tt", "fast_hot"])
        self.assertEqual(figures["fast_hot"]["model_access_fast_ns"], 0.7)
        self.assertEqual(figures["tt"]["transistor_access_lp_ns"], 1.984)

    def test_model_run_missing_corner_log(self):
        run = os.path.join(self.folder.name, "run")
        self.write("run/spec/values.csv", VALUES)
        self.write("run/spec/model/tt/command.log", LOG)
        self.assert_fails(plots.model_access, run, ["tt", "fast_hot"], text="no bench log")

    # Waveforms

    def test_waves_known(self):
        path = self.write("waves.txt", WAVES)
        waves = plots.read_wrdata(path, ["v(xmac.se)", "v(dout0)"])
        self.assertEqual(waves["time"], [1e-9, 2e-9])
        self.assertEqual(waves["v(xmac.se)"], [0.0, 0.6])

    def test_waves_missing_vector(self):
        path = self.write("waves.txt", WAVES)
        self.assert_fails(plots.read_wrdata, path, ["v(xmac.rref)"], text="no vector v(xmac.rref)")

    def test_waves_garbled(self):
        path = self.write("waves.txt", WAVES.replace("6.0000000e-01", "6.00000-01"))
        self.assert_fails(plots.read_wrdata, path, ["v(xmac.se)"], text="not a number")

    def test_waves_without_names(self):
        path = self.write("waves.txt", WAVES.split("\n", 1)[1])
        self.assert_fails(plots.read_wrdata, path, ["v(xmac.se)"], text="no vector names")

    def test_crossing(self):
        moment = plots.crossing([0.0, 1.0, 2.0], [0.0, 0.0, 1.0], 0.5, 0.0, 2.0, True)
        self.assertAlmostEqual(moment, 1.5)
        self.assertIsNone(plots.crossing([0.0, 1.0, 2.0], [0.0, 0.0, 1.0], 0.5, 0.0, 2.0, False))

    # Read deck

    def test_windows(self):
        path = self.write("run.sp", DECK)
        windows = plots.read_windows(path)
        self.assertEqual(windows["r1"], ("v(xmac.rwlb15)", 1220.0, 1225.0))
        self.assertEqual(windows["r3"], ("v(xmac.rwlb15)", 1230.0, 1245.0))

    def test_windows_missing(self):
        path = self.write("run.sp", DECK.replace("rwl_r3", "rwl_r9"))
        self.assert_fails(plots.read_windows, path, text="no measure rwl_r3")

    def test_wave_deck(self):
        path = self.write("run.sp", DECK)
        lines = plots.wave_deck(path, "waves.txt")
        self.assertEqual(lines[-1], ".end")
        self.assertIn("run", lines)
        self.assertTrue(any(line.startswith("wrdata waves.txt v(xmac.rwlb15)") for line in lines))

    def test_wave_deck_without_end(self):
        path = self.write("run.sp", DECK.replace(".end\n", ""))
        self.assert_fails(plots.wave_deck, path, "waves.txt", text="does not close with .end")

    # Parameter file

    def kept_header(self):
        with open(os.path.join(ROOT, "tests", "cases", "datasheet", "fast_hot_header.params")) as handle:
            return handle.read()

    def test_params_kept_header(self):
        path = self.write("model.params", self.kept_header())
        self.assertEqual(plots.params_corner(path), "fast_hot")

    def test_params_corner_line_first(self):
        lines = self.kept_header().split("\n")
        lines.insert(0, lines.pop(4))
        path = self.write("model.params", "\n".join(lines))
        self.assertEqual(plots.params_corner(path), "fast_hot")

    def test_params_bench_file(self):
        text = "# mesogc model parameters\n# corner slow_cold, offset sigma 5.6 mV\ntemperature_c 0\n"
        path = self.write("model.params", text)
        self.assertEqual(plots.params_corner(path), "slow_cold")

    def test_params_two_corner_lines(self):
        header = self.kept_header()
        for extra in ("# corner tt, offset sigma 8.1 mV\n" + header, header + "# corner tt, offset sigma 8.1 mV\n"):
            path = self.write("model.params", extra)
            self.assert_fails(plots.params_corner, path, text="a second corner line")

    def test_params_no_corner_line(self):
        text = self.kept_header().replace("# corner fast_hot, offset sigma 12.541 mV\n", "")
        path = self.write("model.params", text)
        self.assert_fails(plots.params_corner, path, text="no corner line")
        path = self.write("model.params", "")
        self.assert_fails(plots.params_corner, path, text="no corner line")

    def test_params_garbled(self):
        header = self.kept_header()
        line = "# corner fast_hot, offset sigma 12.541 mV"
        for garbled in ("# corner fast_hot", "# corner , offset sigma 12.541 mV", "# corner fast hot, offset sigma 12.541 mV",
                        "# corner Fast_Hot, offset sigma 12.541 mV", "#corner fast_hot, offset sigma 12.541 mV",
                        "# corner fast_hot offset sigma 12.541 mV"):
            path = self.write("model.params", header.replace(line, garbled))
            self.assert_fails(plots.params_corner, path, text="garbled corner line")
        path = self.write("model.params", header.replace("12.541", "12,541"))
        self.assert_fails(plots.params_corner, path, text="not a number")

    def test_params_missing_file(self):
        self.assert_fails(plots.params_corner, os.path.join(self.folder.name, "none.params"), text="no parameter file")

if __name__ == "__main__":
    print("datasheet readers: running the tests")
    result = unittest.main(exit=False, verbosity=2).result
    failed = len(result.failures) + len(result.errors)
    print(f"{result.testsRun - failed} passed, {failed} failed")
    sys.exit(1 if failed or result.testsRun == 0 else 0)
