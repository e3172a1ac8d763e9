#!/usr/bin/env python3
# Logic through the stock OpenROAD flow
import json
import os
import subprocess
import sys
import tempfile

sys.path.insert(0, os.getcwd())

from qpll import cpu, flow  # noqa: E402

ROOT = os.getcwd()
LIBERTY = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "lib")
CORNERS = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
           "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib"}
REPORT_MINUTES = 5


def run_flow(work, cores):
    """Run the flow to its final report, printing each stage as it starts and ends."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise RuntimeError("FLOW_HOME is not set")
    # Yosys's abc hangs on a long TMPDIR, so the flow gets /tmp.
    env = dict(os.environ, FLOW_PROJECT=ROOT, TMPDIR="/tmp")
    command = ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={ROOT}/flow/config.mk",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    print("flow: " + " ".join(command), flush=True)
    with open(os.path.join(work, "flow.log"), "w") as log:
        process = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, env=env)
        for line in process.stdout:
            log.write(line)
            if line.startswith("Running ") or line.startswith("Elapsed time:"):
                print("flow: " + line.strip(), flush=True)
        status = process.wait()
    if status != 0:
        raise RuntimeError(f"the flow stopped with exit {status}, see {work}/flow.log")


def simulate_activity(work, results):
    """Run the routed netlist in tracking in Icarus, with the kit's cell models, and return its VCD."""
    cells = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.ref", "sky130_fd_sc_hd", "verilog")
    image = os.path.join(work, "activity_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "activity_tb", "-o", image,
                    os.path.join(ROOT, "flow", "activity_tb.sv"), os.path.join(results, "6_final.v"),
                    os.path.join(cells, "primitives.v"), os.path.join(cells, "sky130_fd_sc_hd.v")], check=True)
    result = subprocess.run(["vvp", "-n", image], cwd=work, capture_output=True, text=True,
                            timeout=REPORT_MINUTES * 60)
    summary = [line for line in result.stdout.splitlines() if line.startswith("activity:")]
    if result.returncode != 0 or len(summary) != 1:
        raise RuntimeError(f"the activity simulation stopped with exit {result.returncode} and no summary")
    print("flow: routed netlist in Icarus, " + summary[0], flush=True)
    return os.path.join(work, "activity.vcd")


def report_corner(work, results, corner, activity=None):
    """Run flow/report.tcl with one corner's library loaded and return its figures."""
    env = dict(os.environ, REPORT_LIBERTY=os.path.join(LIBERTY, CORNERS[corner]), RESULTS=results,
               SDC=os.path.join(ROOT, "flow", "constraint.sdc"))
    if activity:
        env.update(ACTIVITY_VCD=activity, ACTIVITY_SCOPE="activity_tb/dut")
    result = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", os.path.join(ROOT, "flow", "report.tcl")],
                            capture_output=True, text=True, env=env, timeout=REPORT_MINUTES * 60)
    with open(os.path.join(work, f"report_{corner}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"the {corner} report stopped with exit {result.returncode}")
    figures = flow.corner_report(result.stdout)
    if activity:
        figures["annotated_pins"] = flow.annotated_pins(result.stdout)
    return figures


def main():
    start = cpu.child_seconds()
    work = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="flow_")
    # Two threads route with about a tenth less CPU time than four (doc/failures/flow-cpu-budget.md).
    cores = int(os.environ.get("FLOW_CORES", min(2, os.cpu_count() or 1)))
    run_flow(work, cores)
    results = os.path.join(work, "results", "sky130hd", "pll_ctrl", "base")
    logs = os.path.join(work, "logs", "sky130hd", "pll_ctrl", "base")

    # judge the routing from the router's own metrics
    with open(os.path.join(logs, "5_2_route.json")) as handle:
        violations = flow.route_violations(json.load(handle))

    # time each corner alone, and take the power at typical from the activity in tracking
    activity = simulate_activity(work, results)
    reports = {}
    for corner in CORNERS:
        print(f"flow: timing and power at the {corner} corner", flush=True)
        reports[corner] = report_corner(work, results, corner, activity if corner == "typical" else None)
        figures = reports[corner]
        print(f"flow: {corner}: setup slack {figures['setup_slack_ns']:.3f} ns, "
              f"hold slack {figures['hold_slack_ns']:.3f} ns", flush=True)
    timed = {name: reports[name] for name in ("slow", "fast")}
    setup, setup_corner = flow.worst(timed, "setup_slack_ns")
    hold, hold_corner = flow.worst(timed, "hold_slack_ns")
    typical = reports["typical"]
    if typical["annotated_pins"] < typical["cells"]:
        raise RuntimeError(f"the gate-level run annotated only {typical['annotated_pins']} pins of "
                           f"{typical['cells']} cells, so its power would be the tool's guess")
    print(f"flow: worst setup slack at the {setup_corner} corner, worst hold slack at the {hold_corner} corner")
    print(f"flow: {typical['cells']} cells, {typical['cell_area_um2']:.0f} um2 of cells on a die of "
          f"{typical['die_area_um2']:.0f} um2, {typical['power_mw']:.3f} mW at typical with the "
          f"activity of the routed netlist in tracking, {typical['annotated_pins']} pins annotated (estimate)",
          flush=True)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"cells = {typical['cells']}")
    print(f"cell_area_um2 = {typical['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {typical['die_area_um2']:.1f}")
    print(f"power_mw = {typical['power_mw']:.4f}")
    cpu.report("flow", start)
    return 0


if __name__ == "__main__":
    sys.exit(main())
