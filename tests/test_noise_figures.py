# Noise post script tests

import os
import unittest

from script_case import ROOT, ScriptCase

CASES = os.path.join(ROOT, "tests", "cases")
SCRIPT = os.path.join(ROOT, "benches", "noise_figures.py")
FIGURES = ["amplifier_uv", "sampling_uv", "autozero_uv", "input_uv"]

# Raw values of noise.sp and the figures that they give, worked out by hand
AT_85_C = {"raw_onoise_v": "3.264000000000e-04", "raw_cunit_f": "5.000000000000e-14",
           "raw_temp_c": "8.500000000000e+01"}
AT_85_C_FIGURES = [163.2, 111.184468, 157.238583, 252.4286]
AT_0_C = {"raw_onoise_v": "2.000000000000e-04", "raw_cunit_f": "4.600000000000e-14",
          "raw_temp_c": "0.000000000000e+00"}
AT_0_C_FIGURES = [100.0, 101.232121, 143.163838, 201.851001]


def write_log(path, raw, extra=()):
    """Lines as ngspice prints them in batch mode, with the raw values among them."""
    lines = ["Circuit: * run at tt, 1.8 v, 85 c",
             "Doing analysis at TEMP = 85.000000 and TNOM = 27.000000",
             "No. of Data Rows : 121"]
    lines += [f"{name} = {value}" for name, value in raw.items()]
    lines += list(extra) + ["Note: Simulation executed from .control section"]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


class NoiseFiguresTest(ScriptCase):
    script = SCRIPT
    data_file = "run.log"
    figure_names = FIGURES

    def figures_of(self, raw, extra=()):
        write_log(self.path, raw, extra)
        result = self.run_script()
        figures = self.figures(result)
        # The figures come in this order, the input last
        self.assertEqual([line.split(" = ")[0] for line in result.stdout.splitlines()
                          if " = " in line], FIGURES)
        return [figures[name] for name in FIGURES]

    def assert_figures(self, measured, expected):
        for name, value, answer in zip(FIGURES, measured, expected):
            self.assertAlmostEqual(value, answer, delta=1e-3, msg=name)

    def test_known_answer_at_85_c(self):
        self.assert_figures(self.figures_of(AT_85_C), AT_85_C_FIGURES)

    def test_known_answer_at_0_c(self):
        self.assert_figures(self.figures_of(AT_0_C), AT_0_C_FIGURES)

    def test_raw_values_in_any_order(self):
        raw = dict(reversed(list(AT_85_C.items())))
        self.assert_figures(self.figures_of(raw), AT_85_C_FIGURES)

    def test_figure_lines_in_log_are_ignored(self):
        self.assert_figures(self.figures_of(AT_85_C, ["input_uv = 1", "amplifier_uv = 2"]),
                            AT_85_C_FIGURES)

    def test_missing_raw_value(self):
        for name in AT_85_C:
            with self.subTest(name=name):
                write_log(self.path, {key: value for key, value in AT_85_C.items()
                                      if key != name})
                self.assert_fails(self.run_script(), f"has no line for {name}")

    def test_value_not_finite(self):
        write_log(self.path, dict(AT_85_C, raw_onoise_v="nan"))
        self.assert_fails(self.run_script(), "raw_onoise_v is not finite")

    def test_value_not_numeric(self):
        write_log(self.path, dict(AT_85_C, raw_cunit_f="5.0e-14F"))
        self.assert_fails(self.run_script(), "raw_cunit_f is not numeric")

    def test_capacitance_not_positive(self):
        write_log(self.path, dict(AT_85_C, raw_cunit_f="-5.0e-14"))
        self.assert_fails(self.run_script(), "raw_cunit_f is not positive")

    def test_negative_noise(self):
        write_log(self.path, dict(AT_85_C, raw_onoise_v="-3.264e-04"))
        self.assert_fails(self.run_script(), "raw_onoise_v is negative")

    def test_value_printed_twice(self):
        write_log(self.path, AT_85_C, ["raw_temp_c = 2.700000000000e+01"])
        self.assert_fails(self.run_script(), "raw_temp_c more than once")

    def test_missing_log(self):
        self.assert_fails(self.run_script(), "no log file")

    def test_empty_log(self):
        self.assert_fails(self.run_script("--log", "empty.txt", directory=CASES),
                          "has no line for raw_onoise_v, raw_cunit_f, raw_temp_c")

    def test_garbled_log(self):
        self.assert_fails(self.run_script("--log", "noise_garbled.log", directory=CASES),
                          "raw_onoise_v is not numeric")


if __name__ == "__main__":
    unittest.main()
