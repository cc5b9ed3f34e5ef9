#!/usr/bin/env python3
"""Harden fda_gain_control in the kit's stock OpenROAD flow and print its slack, routing and area figures."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import MeasureError, cli  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
STAGES = Path("sky130hd") / "fda_gain_control" / "base"

# An unconstrained check reports a slack of about 1e30 s.
LARGEST_SLACK = 1e-6


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / "flow"
    return ROOT / "build" / "flow"


def make(work, *targets, log=None):
    home = os.environ.get("FLOW_HOME")
    if not home:
        raise MeasureError("FLOW_HOME is not set, so the stock flow cannot be found")
    command = ["make", "-C", home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=2", *targets]
    result = subprocess.run(command, stdout=log or subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise MeasureError(f"make {' '.join(targets) or 'finish'} failed ({result.returncode}); see {log.name if log else work}")
    return result.stdout


def flow_variable(work, name):
    """A variable as the flow's Makefile sees it."""
    printed = make(work, f"print-{name}")
    match = re.search(rf"^{name}: (.+)$", printed, re.MULTILINE)
    if not match or not match.group(1).strip():
        raise MeasureError(f"the flow gives no {name}")
    return match.group(1).strip()


def metrics(path, keys, optional=()):
    if not path.is_file():
        raise MeasureError(f"missing report {path}")
    report = json.loads(path.read_text())
    missing = [key for key in keys if key not in report]
    if missing:
        raise MeasureError(f"{path.name} has no {', '.join(missing)}")
    values = {key: report[key] for key in [*keys, *optional] if key in report}
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{path.name}: {key} is {value!r}")
    return values


def slack(work):
    log = work / "slack.log"
    environment = dict(os.environ, RESULTS_DIR=str(work / "results" / STAGES),
                       SLOW_LIB_FILES=flow_variable(work, "SLOW_LIB_FILES"),
                       FAST_LIB_FILES=flow_variable(work, "FAST_LIB_FILES"))
    with open(log, "w") as handle:
        result = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(FLOW / "slack.tcl")],
                                env=environment, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"openroad failed on the slack script; see {log}")

    # Only the two figures are expected, so a warning from the SDC or the SPEF fails too.
    unexpected = [line for line in text.splitlines() if line.strip() and not re.match(r"(setup|hold)_slack_s = ", line)]
    if unexpected:
        raise MeasureError(f"unexpected output from the slack script: {unexpected[0]!r}; see {log}")

    figures = {}
    for name in ("setup_slack", "hold_slack"):
        match = re.search(rf"^{name}_s = (\S+)$", text, re.MULTILINE)
        if not match:
            raise MeasureError(f"no {name}_s line in {log}")
        seconds = float(match.group(1))
        if not math.isfinite(seconds) or abs(seconds) >= LARGEST_SLACK:
            raise MeasureError(f"{name} is {seconds} s, so no path was timed; see {log}")
        figures[f"{name}_ns"] = seconds * 1e9
    return figures


def gds_drc(work):
    """Errors that the kit's KLayout deck finds in the stock GDS, front and back end and off-grid."""
    deck = Path(os.environ.get("PDK_ROOT", "")) / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    if not deck.is_file():
        raise MeasureError(f"no KLayout deck at {deck}; is PDK_ROOT set?")
    report, log = work / "gds_drc.xml", work / "gds_drc.log"
    command = ["klayout", "-b", "-r", str(deck), "-rd", f"input={work / 'results' / STAGES / '6_final.gds'}",
               "-rd", "topcell=fda_gain_control", "-rd", f"report={report}",
               "-rd", "feol=true", "-rd", "beol=true", "-rd", "offgrid=true", "-rd", "thr=1"]
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not report.is_file():
        raise MeasureError(f"the KLayout deck did not run to its report; see {log}")
    text = report.read_text(errors="replace")
    if "<report-database>" not in text:
        raise MeasureError(f"{report} is not a KLayout report")
    return text.count("<item>")


def main(argv=None):
    work = work_folder()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    with open(work / "flow.log", "w") as log:
        make(work, log=log)
    logs = work / "logs" / STAGES
    for result in ("6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"):
        if not (work / "results" / STAGES / result).is_file():
            raise MeasureError(f"the flow wrote no {result}")

    figures = slack(work)

    route = metrics(logs / "5_2_route.json",
                    ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
                    ["detailedroute__antenna__violating__pins"])
    figures["route_violations"] = sum(route.values())

    # the router's last count in its log must agree with the metric
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", (logs / "5_2_route.log").read_text())
    if not counts or int(counts[-1]) != route["detailedroute__route__drc_errors"]:
        raise MeasureError(f"5_2_route.log's last DRT-0199 count {counts[-1:]} disagrees with 5_2_route.json")

    # The GDS carries pin boxes on the pin layer only, which the router's own count cannot see.
    figures["gds_drc_errors"] = gds_drc(work)

    # The design's instance count has the tap cells in it and the fill cells out.
    final = metrics(logs / "6_report.json", ["finish__design__instance__area",
                                             "finish__design__instance__count__stdcell",
                                             "finish__design__instance__count__class:tap_cell"])
    figures["area_um2"] = final["finish__design__instance__area"]
    figures["cell_count"] = (final["finish__design__instance__count__stdcell"]
                             - final["finish__design__instance__count__class:tap_cell"])
    cli.report(figures)


if __name__ == "__main__":
    sys.exit(cli.run(main))
