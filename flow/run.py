#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# run.py    stock ORFS flow of pll_ctrl and its routed figures
# ------------------------------------------------------------------------------

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def setting(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


# ==============================================================================
# Settings
# ==============================================================================

flow_home = Path(setting("FLOW_HOME"))
pdk_root = Path(setting("PDK_ROOT"))
run = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
# One thread by default: on this shared machine a second thread cost half as
# much CPU again in pin access for the same result.
cores = os.environ.get("NUM_CORES", "1")

library = pdk_root / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
rules = pdk_root / "sky130A/libs.tech/openlane"
# Routing checks and area do not depend on the library, so they are read at
# the slow corner only.
corners = {
    "slow":    (library / "sky130_fd_sc_hd__ss_100C_1v60.lib", rules / "rules.openrcx.sky130A.max.calibre",
                ["routing", "timing", "area"]),
    "fast":    (library / "sky130_fd_sc_hd__ff_n40C_1v95.lib", rules / "rules.openrcx.sky130A.min.calibre",
                ["timing"]),
    "typical": (library / "sky130_fd_sc_hd__tt_025C_1v80.lib", rules / "rules.openrcx.sky130A.nom.calibre",
                ["power"]),
}
groups = {
    "routing": {"drc_markers", "antenna_violations", "route_violations"},
    "timing":  {"setup_slack", "hold_slack"},
    "area":    {"core_area_um2", "cell_area_um2", "cell_count"},
    "power":   {"power_mw"},
}

for path in [flow_home / "Makefile", FLOW / "config.mk", FLOW / "pll_ctrl.sdc", FLOW / "results.tcl"]:
    if not path.is_file():
        fail(f"{path} is missing")
for tool in ["make", "openroad", "yosys"]:
    if shutil.which(tool) is None:
        fail(f"{tool} is not installed")

# ==============================================================================
# Stock flow
# ==============================================================================

# Each run starts from synthesis, since the stock Makefile trusts any result
# already in its folders.
run.mkdir(parents=True, exist_ok=True)
for folder in ["logs", "objects", "reports", "results"]:
    shutil.rmtree(run / folder, ignore_errors=True)

# The run stops at 'route'. The finishing steps after it (density fill, off by
# default, the final report with its images and the GDS merge in KLayout)
# only connect the power pins of the added cells in the database, which
# results.tcl does as well, and no figure reads their reports or GDS.
# Variables given to an outer make (make flow CORNER=ss) would override the
# settings of the stock Makefile through MAKEFLAGS, so MAKEFLAGS is dropped
# and they stay plain environment, below config.mk.
start = time.monotonic()
command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
           f"WORK_HOME={run}", f"NUM_CORES={cores}", "route"]
outer = {"MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"}
environment = {name: value for name, value in os.environ.items() if name not in outer}
with open(run / "flow.log", "w") as log:
    status = subprocess.run(command, cwd=run, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
if status != 0:
    tail = (run / "flow.log").read_text(errors="replace").splitlines()[-30:]
    print("\n".join(tail), file=sys.stderr)
    fail(f"the stock flow ended with status {status}, see {run / 'flow.log'}")

routed = run / "results/sky130hd/pll_ctrl/base/5_route.odb"
if not routed.is_file():
    fail(f"the stock flow wrote no {routed}")

# ==============================================================================
# Routed figures, one library corner a session
# ==============================================================================

results = {}
for corner, (liberty, rcx, wanted) in corners.items():
    for path in [liberty, rcx]:
        if not path.is_file():
            fail(f"{path} is missing")
    expected = set().union(*(groups[group] for group in wanted))
    environment = dict(os.environ, FLOW_LIB=str(liberty), FLOW_ODB=str(routed), FLOW_RCX=str(rcx),
                       FLOW_SDC=str(FLOW / "pll_ctrl.sdc"), FLOW_SPEF=str(run / f"final_{corner}.spef"),
                       FLOW_FIGURES=" ".join(wanted))
    folder = run / f"results_{corner}"
    folder.mkdir(exist_ok=True)
    process = subprocess.run(["openroad", "-no_init", "-exit", "-threads", cores, str(FLOW / "results.tcl")],
                             cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "results.log").write_text(process.stdout + process.stderr)
    if process.returncode != 0:
        print(process.stdout[-3000:] + process.stderr[-3000:], file=sys.stderr)
        fail(f"results.tcl at the {corner} corner ended with status {process.returncode}")
    figures = {}
    for line in process.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = expected - figures.keys()
    if missing:
        fail(f"results.tcl at the {corner} corner printed no {', '.join(sorted(missing))}")
    results[corner] = figures

wall = time.monotonic() - start
usage = resource.getrusage(resource.RUSAGE_CHILDREN)

# ==============================================================================
# Figures
# ==============================================================================

slow, fast, typical = results["slow"], results["fast"], results["typical"]
print("run flow: stock ORFS 'make route' on sky130hd with CORNERS = slow fast "
      "(ss_100C_1v60, ff_n40C_1v95) and a 5% early and late derate; the finishing steps "
      "(final report, images, GDS merge in KLayout) are not run, so no GDS is written; slack read "
      "by openroad on 5_route.odb with the power pins of the added cells connected as the final "
      "report does, one library corner loaded at a time, with parasitics extracted by OpenRCX "
      "(max rules at slow, min at fast); DRC markers, antenna check and area read once, in the "
      "slow session; power at tt_025C_1v80 with nominal rules, every data input toggling 0.1 "
      "times a 16 ns cycle and both clocks at 62.5 MHz")
print(f"route_violations = {int(slow['route_violations'])}")
print(f"route_drc_markers = {int(slow['drc_markers'])}")
print(f"antenna_violations = {int(slow['antenna_violations'])}")
print(f"setup_slack_slow_ns = {slow['setup_slack']:.4f}")
print(f"hold_slack_slow_ns = {slow['hold_slack']:.4f}")
print(f"setup_slack_fast_ns = {fast['setup_slack']:.4f}")
print(f"hold_slack_fast_ns = {fast['hold_slack']:.4f}")
print(f"core_area_um2 = {slow['core_area_um2']:.1f}")
print(f"cell_area_um2 = {slow['cell_area_um2']:.1f}")
print(f"cell_count = {int(slow['cell_count'])}")
print(f"power_typical_mw = {typical['power_mw']:.4f}")
print(f"cpu_flow_s = {usage.ru_utime + usage.ru_stime:.1f}")
print(f"wall_flow_s = {wall:.1f}")
