#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# sar_flow.py  howl_sar through the stock OpenROAD flow
# ----------------------------------------------------------------------------
"""howl_sar from RTL to routed layout, judged one Liberty corner at a time."""

import os
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import sar_report  # noqa: E402
from sar_report import ReportError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "flow", "howl_sar")
STAGE = os.path.join("sky130hd", "howl_sar", "base")

FLOW_MINUTES = 20

# The sign-off reaches the flow last, when the transistor runs are done, so
# the router's pin access takes every core then.
FLOW_CORES = os.cpu_count() or 2
SESSION_MINUTES = 5

# Liberty and extraction rules of each judged corner
CORNERS = {
    "slow":    ("sky130_fd_sc_hd__ss_100C_1v60.lib", "rules.openrcx.sky130A.max.calibre"),
    "fast":    ("sky130_fd_sc_hd__ff_n40C_1v95.lib", "rules.openrcx.sky130A.min.calibre"),
    "typical": ("sky130_fd_sc_hd__tt_025C_1v80.lib", "rules.openrcx.sky130A.nom.calibre"),
}


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

def require_environment():
    for tool in ("make", "yosys", "openroad", "iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    makefile = os.path.join(os.environ["FLOW_HOME"], "Makefile")
    if not os.path.isfile(makefile):
        raise FlowError(f"no flow Makefile at {makefile}")


def run(command, log, cwd, minutes, env=None):
    """Runs a command with its output in log; a failure or time-out raises."""
    with open(log, "w") as handle:
        try:
            result = subprocess.run(command, cwd=cwd, env=env, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} ran past {minutes} minutes, see {log}") from None
    if result.returncode != 0:
        raise FlowError(f"{' '.join(command[:2])} failed ({result.returncode}), see {log}")
    with open(log) as handle:
        return handle.read()


def require(path):
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        raise FlowError(f"missing or empty file {path}")
    return path


def read(path):
    with open(require(path)) as handle:
        return handle.read()


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

def run_flow(work):
    """Stock flow to the final report; the flow's own files stay in work."""
    report_log = os.path.join(work, "logs", STAGE, "6_report.log")
    command = ["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
               f"DESIGN_CONFIG={os.path.join(DESIGN, 'config.mk')}",
               f"WORK_HOME={work}", f"NUM_CORES={FLOW_CORES}", report_log]
    run(command, os.path.join(work, "make.log"), work, FLOW_MINUTES)
    results = os.path.join(work, "results", STAGE)
    for name in ("6_final.odb", "6_final.v", "6_1_fill.sdc"):
        require(os.path.join(results, name))
    return results


def judge(work, results, corner, extra=None):
    """One openroad session with one Liberty corner loaded."""
    liberty, rules = CORNERS[corner]
    reports = os.path.join(work, "judge", corner)
    os.makedirs(reports, exist_ok=True)
    env = dict(os.environ)
    env.update({
        "HOWL_ROLE":      "power" if corner == "typical" else "timing",
        "HOWL_RESULTS":   results,
        "HOWL_REPORTS":   reports,
        "HOWL_LIBERTY":   os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref",
                                       "sky130_fd_sc_hd", "lib", liberty),
        "HOWL_RCX_RULES": os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech",
                                       "openlane", rules),
    })
    env.update(extra or {})
    for name in ("HOWL_LIBERTY", "HOWL_RCX_RULES"):
        require(env[name])
    command = ["openroad", "-no_init", "-no_splash", "-exit",
               os.path.join(DESIGN, "judge.tcl")]
    text = run(command, os.path.join(reports, "openroad.log"), work, SESSION_MINUTES, env)
    if "[ERROR" in text:
        raise FlowError(f"openroad reported an error, see {reports}/openroad.log")
    return text


def listen_activity(work, results):
    """Gate-level run of the routed netlist, calibration then listening."""
    cells = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref",
                         "sky130_fd_sc_hd", "verilog")
    folder = os.path.join(work, "listen")
    os.makedirs(folder, exist_ok=True)
    binary = os.path.join(folder, "listen.vvp")
    vcd = os.path.join(folder, "listen.vcd")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", binary,
         os.path.join(cells, "primitives.v"), os.path.join(cells, "sky130_fd_sc_hd.v"),
         os.path.join(results, "6_final.v"),
         os.path.join(ROOT, "tests", "sar", "howl_sar_listen_tb.sv")],
        os.path.join(folder, "iverilog.log"), work, SESSION_MINUTES)
    run(["vvp", "-n", binary, f"+vcd={vcd}"], os.path.join(folder, "vvp.log"),
        work, SESSION_MINUTES)
    return require(vcd)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    started = time.monotonic()
    require_environment()

    # a fresh folder every run, so nothing is taken from an earlier flow
    base = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build")
    work = os.path.abspath(os.path.join(base, "flow"))
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)

    results = run_flow(work)
    violations = sar_report.route_violations(
        read(os.path.join(work, "logs", STAGE, "5_2_route.json")))
    derate = sar_report.derate_pct(read(os.path.join(results, "6_1_fill.sdc")))

    slack = {}
    for corner in ("slow", "fast"):
        text = judge(work, results, corner)
        violations += sar_report.unrouted_nets(text)
        slack[corner] = (sar_report.worst_slack(text, "max"),
                         sar_report.worst_slack(text, "min"))

    vcd = listen_activity(work, results)
    text = judge(work, results, "typical", {"HOWL_VCD": vcd})
    annotated, unannotated = sar_report.activity_annotated(text)
    if annotated == 0 or unannotated != 0:
        raise FlowError(f"{annotated} pins annotated from the VCD, {unannotated} left")
    power_nw = 1e9 * sar_report.total_power_w(text)

    print(f"route_violations = {violations}")
    print(f"setup_slack_slow_ns = {slack['slow'][0]:.4f}")
    print(f"hold_slack_slow_ns = {slack['slow'][1]:.4f}")
    print(f"setup_slack_fast_ns = {slack['fast'][0]:.4f}")
    print(f"hold_slack_fast_ns = {slack['fast'][1]:.4f}")
    print(f"derate_pct = {derate:.4f}")
    print(f"logic_power_nw = {power_nw:.2f}")
    print(f"sar_flow: {(time.monotonic() - started) / 60:.1f} minutes", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (FlowError, ReportError) as error:
        print(f"sar_flow: {error}", file=sys.stderr)
        sys.exit(1)
