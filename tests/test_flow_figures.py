#!/usr/bin/env python3
# =============================================================================
# test_flow_figures.py      Known answers and bad inputs for flow figures
# =============================================================================

import os
import shutil
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import checks

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "flow", "torcol_flow_figures.py")
CASES = os.path.join(ROOT, "tests", "cases", "flow_figures")

# The timing reports come from the routed sequencer, each with the worst
# path of every group and check at one corner. Setup is worst at slow
# (0.730 ns against 1.428 ns at fast) and hold at fast (0.127 ns against
# 0.375 ns at slow). The violated report tightens the switch outputs to a
# 1 ns budget and a hold of 1.5 ns, which gives -0.270 ns of setup and
# -0.729 ns of hold slack at slow.
SLOW_SETUP, SLOW_HOLD = 0.730, 0.375
FAST_SETUP, FAST_HOLD = 1.428, 0.127
VIOLATED_SETUP, VIOLATED_HOLD = -0.270, -0.729

# The router's last iteration left no violations in the routed run, and 2
# in the rerouted case, after 12, 0 and 3 in earlier iterations.
ROUTE_CLEAN = 0
ROUTE_REROUTED = 2


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def swapped_corners(text):
    """Return a report with its slow and fast corner names exchanged."""
    return (text.replace("Corner: slow", "Corner: other")
                .replace("Corner: fast", "Corner: slow")
                .replace("Corner: other", "Corner: fast"))


def run(route, reports):
    """Run the script on a route log and timing reports given as texts."""
    folder = tempfile.mkdtemp(prefix="flow_figures_")
    paths = []
    for index, text in enumerate([route] + reports):
        path = os.path.join(folder, f"input_{index}.txt")
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)
        paths.append(path)
    result = subprocess.run([sys.executable, SCRIPT, *paths], capture_output=True, text=True)
    shutil.rmtree(folder)
    return result.returncode, result.stdout


def figures(stdout):
    found = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


# -----------------------------------------------------------------------------
# Cases
# -----------------------------------------------------------------------------

def check_answer(route, reports, setup, hold, violations):
    code, stdout = run(route, reports)
    values = figures(stdout)
    assert code == 0, f"exit {code}"
    assert len(values) == 3 and len(stdout.splitlines()) == 3, stdout
    assert abs(values.get("setup_slack_ns", 99) - setup) < 5e-4, f"setup {values}"
    assert abs(values.get("hold_slack_ns", 99) - hold) < 5e-4, f"hold {values}"
    assert values.get("route_violations") == violations, f"violations {values}"


def check_fails(route, reports, reason):
    code, stdout = run(route, reports)
    assert code != 0, f"{reason}: exit 0"
    assert not figures(stdout), f"{reason}: printed {stdout}"


def main():
    route = case("route.log")
    rerouted = case("route_rerouted.log")
    slow = case("timing_slow.rpt")
    fast = case("timing_fast.rpt")
    violated = case("timing_slow_violated.rpt")
    route_cut = route[:route.index("[INFO DRT-0198]")]
    truncated = slow[:slow.rindex("slack (MET)")]
    cases = [
        ("slow setup worse, fast hold worse",
         lambda: check_answer(route, [slow, fast], SLOW_SETUP, FAST_HOLD, ROUTE_CLEAN)),
        ("reports in the other order",
         lambda: check_answer(route, [fast, slow], SLOW_SETUP, FAST_HOLD, ROUTE_CLEAN)),
        ("fast setup worse, slow hold worse",
         lambda: check_answer(route, [swapped_corners(slow), swapped_corners(fast)],
                              SLOW_SETUP, FAST_HOLD, ROUTE_CLEAN)),
        ("negative slack kept negative",
         lambda: check_answer(route, [violated, fast], VIOLATED_SETUP, VIOLATED_HOLD,
                              ROUTE_CLEAN)),
        ("last routing iteration counts",
         lambda: check_answer(rerouted, [slow, fast], SLOW_SETUP, FAST_HOLD, ROUTE_REROUTED)),
        ("missing fast report", lambda: check_fails(route, [slow, None], "missing report")),
        ("one corner only", lambda: check_fails(route, [slow], "one corner")),
        ("one corner twice", lambda: check_fails(route, [slow, slow], "one corner twice")),
        ("missing route log", lambda: check_fails(None, [slow, fast], "missing route log")),
        ("garbled slack",
         lambda: check_fails(route, [slow.replace("0.730   slack", "0.7x0   slack"), fast],
                             "garbled slack")),
        ("slack without its verdict",
         lambda: check_fails(route, [slow.replace("0.730   slack (MET)", "0.730   slack"), fast],
                             "slack without verdict")),
        ("negative slack marked met",
         lambda: check_fails(route, [violated.replace("(VIOLATED)", "(MET)"), fast],
                             "negative slack marked met")),
        ("violated slack that reads zero",
         lambda: check_fails(route, [violated.replace("-0.270   slack", "-0.000   slack"), fast],
                             "violated zero")),
        ("report ends inside a path", lambda: check_fails(route, [truncated, fast], "truncated")),
        ("no paths found",
         lambda: check_fails(route, ["No paths found.\n", fast], "no paths")),
        ("hold paths missing",
         lambda: check_fails(route, [slow.replace("Path Type: min", "Path Type: max"), fast],
                             "hold paths missing")),
        ("garbled violation count",
         lambda: check_fails(route.replace("violations = 0.", "violations = 0x."), [slow, fast],
                             "garbled count")),
        ("routing not complete",
         lambda: check_fails(route_cut, [slow, fast], "routing not complete")),
        ("no violation count",
         lambda: check_fails("[INFO DRT-0198] Complete detail routing.\n", [slow, fast],
                             "no count")),
    ]
    return checks.run(cases)


if __name__ == "__main__":
    sys.exit(main())
