"""The calibration logic (rtl/sieve_cal.sv) through the kit's stock OpenROAD flow, and its figures.

Runs ORFS ($FLOW_HOME, platform ihp-sg13g2) on flow/config.mk to a routed layout (6_final, no density fill: that is the chip's), then the
platform's KLayout DRC deck on its GDS, and prints:
  routing_drc     detailed routing's DRC errors after its last iteration (5_2_route.json)
  antenna_nets    nets that break the antenna rule after routing's repair (5_2_route.json)
  drc_items       the kit's DRC deck's items on 6_final.gds, its density rules off (densityRules=false)
  violations      the sum of the three
  setup_slack_ns, hold_slack_ns: OpenSTA's worst slack over the slow and fast corners, the 5 % derates of
                  flow/sieve_cal.sdc applied, on the parasitics that the flow extracts (6_report.json)
  density_items   the deck's density rules' items, which count the block as a whole chip: they are the chip's, met
                  by its fill, and gate nothing here
The work goes to $SIGNOFF_DIR/orfs under signoff, or to build/flow. Any step that fails, and any figure that can't be
read, ends it with exit status 1.
"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "sieve_cal"
PLATFORM = "ihp-sg13g2"


class FlowError(Exception):
    """A step of the flow that failed, or a figure that it did not leave."""


def metric(path, name):
    """One metric of an ORFS step's JSON file."""
    try:
        value = json.loads(Path(path).read_text())[name]
    except FileNotFoundError:
        raise FlowError(f"no {path}") from None
    except (json.JSONDecodeError, KeyError):
        raise FlowError(f"{path} has no {name}") from None
    if not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {name} is {value!r}, not a number")
    return value


def drc_items(report):
    """The items of a KLayout report database, by category."""
    if not Path(report).is_file():
        raise FlowError(f"no DRC report {report}")
    text = Path(report).read_text()
    if "<report-database>" not in text:
        raise FlowError(f"{report} is not a KLayout report database")
    items = text[text.find("<items>"):]
    found = {}
    for category in re.findall(r"<item>.*?<category>'?([^<']+)'?</category>", items, re.DOTALL):
        found[category] = found.get(category, 0) + 1
    return found


def run(command, log, cwd=None, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{' '.join(map(str, command[:3]))} ... exited {result.returncode} (see {log})")


def main():
    work = Path(os.environ["SIGNOFF_DIR"]) / "orfs" if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    try:
        if not flow_home or not Path(flow_home, "Makefile").is_file():
            raise FlowError("FLOW_HOME does not name the OpenROAD flow")
        env = dict(os.environ, PROJECT_ROOT=str(ROOT))
        run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}", f"WORK_HOME={work}"],
            work / "flow.log", env=env)
        results = work / "results" / PLATFORM / DESIGN / "base"
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        gds = results / "6_final.gds"
        if not gds.is_file():
            raise FlowError(f"the flow wrote no {gds}")
        deck = Path(flow_home) / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"
        reports = {}
        for density in ("false", "true"):
            report = work / f"drc_density_{density}.lyrdb"
            run(["klayout", "-b", "-rd", f"in_gds={gds}", "-rd", f"report_file={report}", "-rd",
                 f"densityRules={density}", "-r", str(deck)], work / f"drc_density_{density}.log")
            reports[density] = drc_items(report)
        routing = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
        antenna = metric(logs / "5_2_route.json", "detailedroute__antenna__violating__nets")
        drc = sum(reports["false"].values())
        density = sum(reports["true"].values()) - drc
        setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
        hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
        cells = metric(logs / "6_report.json", "finish__design__instance__count__stdcell")
        area = metric(logs / "6_report.json", "finish__design__core__area")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for category, count in sorted(reports["false"].items()):
        print(f"flow: DRC {category}: {count}")
    for category, count in sorted(reports["true"].items()):
        if category not in reports["false"]:
            print(f"flow: density rule {category}: {count} (the chip's)")
    print(f"routing_drc = {routing}")
    print(f"antenna_nets = {antenna}")
    print(f"drc_items = {drc}")
    print(f"violations = {routing + antenna + drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"density_items = {density}")
    print(f"cells = {cells}")
    print(f"core_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
