# Flow figures and flow script tests

import json
import os
import shutil
import subprocess
import tempfile
import unittest

from script_case import ROOT, ScriptCase

SCRIPT = os.path.join(ROOT, "flow", "flow_figures.py")
RUN_SCRIPT = os.path.join(ROOT, "flow", "run.sh")
CASES = os.path.join(ROOT, "tests", "cases")
RUN_PATH = os.path.join("sky130hd", "correction", "base")
FIGURES = ("setup_slack_ns", "hold_slack_ns", "route_violations", "logic_area_um2",
           "logic_power_uw")

# Case file and its place in a build folder
REPORTS = {
    "flow_corner_slack.txt": os.path.join("reports", RUN_PATH, "6_corner_slack.rpt"),
    "flow_finish.txt": os.path.join("reports", RUN_PATH, "6_finish.rpt"),
    "flow_route.json": os.path.join("logs", RUN_PATH, "5_2_route.json"),
    "flow_report.json": os.path.join("logs", RUN_PATH, "6_report.json"),
}

# Known answers of the case files
SETUP_NS, HOLD_NS, VIOLATIONS, AREA_UM2, POWER_UW = 31.25, 0.3125, 5, 2046.96, 36.6


def slack_table(slow, fast):
    """The hook's report with the given (group, slack) pairs of each corner."""
    sections = []
    for header, groups in ((("slow", "max"), slow), (("fast", "min"), fast)):
        lines = [f"Corner: {header[0]}, path delay: {header[1]}",
                 "Group                                    Slack",
                 "-" * 46]
        lines += [f"{name:<32}{slack:14.4f}" for name, slack in groups]
        sections.append("\n".join(lines) + "\n")
    return "\n".join(sections)


def build_run(folder, leave_out=None, texts=None):
    """Put the case reports where a run of the flow leaves them; texts replaces one
    report's contents by the name of its case file."""
    texts = texts or {}
    for case, place in REPORTS.items():
        if case == leave_out:
            continue
        path = os.path.join(folder, place)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        if case in texts:
            with open(path, "w") as handle:
                handle.write(texts[case])
        else:
            shutil.copy(os.path.join(CASES, case), path)


def case_text(case):
    with open(os.path.join(CASES, case)) as handle:
        return handle.read()


class FlowFiguresTest(ScriptCase):
    script = SCRIPT
    data_file = REPORTS["flow_corner_slack.txt"]
    figure_names = FIGURES

    def figures_of(self, **run):
        build_run(self.directory.name, **run)
        return self.figures(self.run_script())

    def test_known_answer(self):
        print("flow_figures: known answer of the case reports")
        figures = self.figures_of()
        self.assertAlmostEqual(figures["setup_slack_ns"], SETUP_NS, places=4)
        self.assertAlmostEqual(figures["hold_slack_ns"], HOLD_NS, places=4)
        self.assertEqual(figures["route_violations"], VIOLATIONS)
        self.assertAlmostEqual(figures["logic_area_um2"], AREA_UM2, places=2)
        self.assertAlmostEqual(figures["logic_power_uw"], POWER_UW, places=3)

    def test_negative_slack_keeps_its_sign(self):
        print("flow_figures: negative slack at both corners")
        table = slack_table([("asynchronous", 3.5), ("clk", -1.25)],
                            [("asynchronous", -0.05), ("clk", 0.2)])
        figures = self.figures_of(texts={"flow_corner_slack.txt": table})
        self.assertAlmostEqual(figures["setup_slack_ns"], -1.25, places=4)
        self.assertAlmostEqual(figures["hold_slack_ns"], -0.05, places=4)

    def test_worst_group_in_both_orders(self):
        print("flow_figures: worst path group, first and last")
        for low_first in (True, False):
            with self.subTest(low_first=low_first):
                setup, hold = [12.5, 7.25], [0.4, 0.8]
                if not low_first:
                    setup.reverse()
                    hold.reverse()
                table = slack_table(list(zip(("asynchronous", "clk"), setup)),
                                    list(zip(("asynchronous", "clk"), hold)))
                figures = self.figures_of(texts={"flow_corner_slack.txt": table})
                self.assertAlmostEqual(figures["setup_slack_ns"], 7.25, places=4)
                self.assertAlmostEqual(figures["hold_slack_ns"], 0.4, places=4)

    def test_power_of_slow_corner_in_both_orders(self):
        print("flow_figures: slow corner power with the fast table first")
        text = case_text("flow_finish.txt")
        slow = text.index("Corner: slow\nGroup")
        fast = text.index("Corner: fast\nGroup")
        swapped = text[:slow] + text[fast:] + text[slow:fast]
        figures = self.figures_of(texts={"flow_finish.txt": swapped})
        self.assertAlmostEqual(figures["logic_power_uw"], POWER_UW, places=3)

    def test_folder_as_argument(self):
        with tempfile.TemporaryDirectory() as folder:
            build_run(folder)
            figures = self.figures(self.run_script(folder))
        self.assertAlmostEqual(figures["setup_slack_ns"], SETUP_NS, places=4)

    def test_missing_reports(self):
        print("flow_figures: each report left out in turn")
        for case in REPORTS:
            with self.subTest(case=case):
                with tempfile.TemporaryDirectory() as folder:
                    build_run(folder, leave_out=case)
                    result = self.run_script(folder)
                self.assert_fails(result, "no report")

    def test_empty_report(self):
        build_run(self.directory.name, texts={"flow_corner_slack.txt": ""})
        self.assert_fails(self.run_script(), "is empty")

    def test_garbled_slack(self):
        build_run(self.directory.name, texts={"flow_corner_slack.txt":
                                              case_text("flow_slack_garbled.txt")})
        self.assert_fails(self.run_script(), "is not a number")

    def test_missing_corner(self):
        text = case_text("flow_corner_slack.txt")
        build_run(self.directory.name, texts={
            "flow_corner_slack.txt": text[:text.index("Corner: fast")]})
        self.assert_fails(self.run_script(), "'Corner: fast, path delay: min', not one")

    def test_slack_table_without_groups(self):
        text = case_text("flow_corner_slack.txt")
        cut = text[:text.index("asynchronous")] + "\n" + text[text.index("Corner: fast"):]
        build_run(self.directory.name, texts={"flow_corner_slack.txt": cut})
        self.assert_fails(self.run_script(), "lists no path group")

    def test_power_that_does_not_add_up(self):
        text = case_text("flow_finish.txt").replace("3.66e-05 100.0%", "7.32e-05 100.0%")
        build_run(self.directory.name, texts={"flow_finish.txt": text})
        self.assert_fails(self.run_script(), "does not add up")

    def test_power_without_total(self):
        text = case_text("flow_finish.txt")
        start = text.index("\nTotal", text.index("Corner: slow\nGroup")) + 1
        text = text[:start] + text[text.index("\n", start) + 1:]
        build_run(self.directory.name, texts={"flow_finish.txt": text})
        self.assert_fails(self.run_script(), "no total power of corner slow")

    def test_power_of_missing_corner(self):
        text = case_text("flow_finish.txt")
        text = text[:text.index("Corner: slow\nGroup")]
        build_run(self.directory.name, texts={"flow_finish.txt": text})
        self.assert_fails(self.run_script(), "no power of corner slow")

    def test_invalid_metrics(self):
        build_run(self.directory.name, texts={"flow_route.json": "{\"detailedroute__"})
        self.assert_fails(self.run_script(), "not valid JSON")

    def test_missing_metric(self):
        metrics = json.loads(case_text("flow_report.json"))
        del metrics["finish__design__instance__area__stdcell"]
        build_run(self.directory.name, texts={"flow_report.json": json.dumps(metrics)})
        self.assert_fails(self.run_script(), "no metric finish__design__instance__area__stdcell")

    def test_negative_count(self):
        metrics = json.loads(case_text("flow_route.json"))
        metrics["detailedroute__route__drc_errors"] = -1
        build_run(self.directory.name, texts={"flow_route.json": json.dumps(metrics)})
        self.assert_fails(self.run_script(), "not a count")


# A stand-in for the flow's Makefile: every step passes, except the one named in FAKE_FAIL,
# which fails, and the one named in FAKE_SLOW, which hangs. finish copies FAKE_RUN's reports.
FAKE_MAKEFILE = """\
STEPS = synth floorplan place cts route finish
.PHONY: $(STEPS)
$(STEPS):
\t@test "$(FAKE_FAIL)" != "$@"
\t@if [ "$(FAKE_SLOW)" = "$@" ]; then sleep 60; fi
\t@test -f "$(DESIGN_CONFIG)" && test -f "$(POST_FINAL_REPORT_TCL)"
\t@if [ "$@" = finish ]; then cp -r "$(FAKE_RUN)/." "$(WORK_HOME)/"; fi
"""


class FlowScriptTest(ScriptCase):
    script = RUN_SCRIPT
    data_file = "build"
    figure_names = FIGURES

    def setUp(self):
        super().setUp()
        self.flow_home = os.path.join(self.directory.name, "flow_home")
        self.pdk_root = os.path.join(self.directory.name, "pdk")
        self.fake_run = os.path.join(self.directory.name, "fake_run")
        os.makedirs(self.flow_home)
        os.makedirs(os.path.join(self.pdk_root, "sky130A"))
        os.makedirs(self.fake_run)
        with open(os.path.join(self.flow_home, "Makefile"), "w") as handle:
            handle.write(FAKE_MAKEFILE)
        build_run(self.fake_run)

    def run_script(self, *arguments, **environment):
        variables = dict(os.environ, FLOW_HOME=self.flow_home, PDK_ROOT=self.pdk_root,
                         FAKE_RUN=self.fake_run, SIGNOFF_DIR=self.path)
        variables.update(environment)
        return subprocess.run(["bash", self.script, *arguments], cwd=ROOT, env=variables,
                              capture_output=True, text=True, timeout=120)

    def test_run_prints_figures(self):
        print("run.sh: every step of a stand-in flow passes")
        figures = self.figures(self.run_script())
        self.assertAlmostEqual(figures["setup_slack_ns"], SETUP_NS, places=4)
        self.assertAlmostEqual(figures["logic_power_uw"], POWER_UW, places=3)
        for step in ("synth", "floorplan", "place", "cts", "route", "finish"):
            self.assertIn(f"flow: {step}\n", self.output)
        self.assertTrue(os.path.isfile(os.path.join(self.path, "corner_slack.tcl")))

    def test_earlier_run_is_cleared(self):
        build_run(self.path)
        shutil.rmtree(self.fake_run)
        os.makedirs(self.fake_run)
        self.assert_fails(self.run_script(), "no report")

    def test_failed_step(self):
        print("run.sh: the route step fails")
        result = self.run_script(FAKE_FAIL="route")
        self.assert_fails(result, "route failed")
        self.assertNotIn("flow: finish", result.stdout)

    def test_timed_out_step(self):
        print("run.sh: the place step hangs")
        result = self.run_script(FAKE_SLOW="place", FLOW_STEP_SECONDS="1")
        self.assert_fails(result, "place timed out")

    def test_build_folder_inside_flow_home(self):
        inside = os.path.join(self.flow_home, "build")
        self.assert_fails(self.run_script(inside), "inside FLOW_HOME")
        self.assertFalse(os.path.exists(inside))

    def test_missing_flow_home(self):
        self.assert_fails(self.run_script(FLOW_HOME=""), "FLOW_HOME does not hold the flow")


if __name__ == "__main__":
    unittest.main()
