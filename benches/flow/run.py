#!/usr/bin/env python3
# ==========================================================================================
# run.py: stock OpenROAD flow on the control logic
# ==========================================================================================
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))

from figures import FlowError, corner_slacks, route_violations, worst_slacks  # noqa: E402

CONFIG    = ROOT / "flow" / "config.mk"
CORNERS   = ("slow", "fast")
# Every core: CI's simulations end about 20 min before the flow, which then routes alone, and
# detailed routing (about 60% of the flow's CPU) runs near one thread a core.
CORES     = len(os.sched_getaffinity(0))
RUN_NAME  = "asap7/adpll_ctrl/base"


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home:
        raise FlowError("FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder")
    if not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME={home} holds no flow Makefile")
    for name in ("openroad", "yosys", "klayout"):
        if shutil.which(name) is None:
            raise FlowError(f"{name} is not on PATH")
    return Path(home)


def sources():
    listing = subprocess.run(["make", "-s", "--no-print-directory", "ctrl-rtl"], cwd=ROOT,
                             env=flow_env(), capture_output=True, text=True)
    files = listing.stdout.split()
    if listing.returncode != 0 or not files:
        raise FlowError("make ctrl-rtl gave no source list:\n" + listing.stderr)
    paths = [ROOT / name for name in files]
    missing = [str(path) for path in paths if not path.is_file()]
    if missing:
        raise FlowError("missing sources: " + " ".join(missing))
    return " ".join(str(path) for path in paths)


def flow_command(home, work, *targets):
    return ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
            f"FLOW_RTL={sources()}", f"NUM_CORES={CORES}", *targets]


def flow_env():
    env = dict(os.environ)

    # A calling make's -j and jobserver would run the flow's stages out of order.
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEFILES", "MAKEOVERRIDES"):
        env.pop(name, None)

    # abc hangs with TERM unset or a long TMPDIR
    env["TMPDIR"] = "/tmp"
    env.setdefault("TERM", "dumb")
    return env


def logged(command, work, log, what):
    with open(log, "w") as out:
        done = subprocess.run(command, cwd=work, env=flow_env(), stdout=out,
                              stderr=subprocess.STDOUT)
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-40:]
        raise FlowError(f"{what} exited {done.returncode} ({log}):\n" + "\n".join(tail))


def library_lists(home, work):
    """The platform's slow and fast Liberty lists, as the flow itself expands them."""
    names = {"slow": "WC_NLDM_LIB_FILES", "fast": "BC_NLDM_LIB_FILES"}
    listing = subprocess.run(flow_command(home, work, *[f"print-{n}" for n in names.values()]),
                             cwd=work, env=flow_env(), capture_output=True, text=True)
    found = {}
    for line in listing.stdout.splitlines():
        key, _, value = line.partition(":")
        found[key.strip()] = value.split()
    lists = {corner: found.get(name, []) for corner, name in names.items()}
    for corner, files in lists.items():
        missing = [name for name in files if not Path(name).is_file()]
        if listing.returncode != 0 or not files or missing:
            raise FlowError(f"no usable {corner} Liberty list from the flow: {files}")
    return lists


def slack_report(home, work):
    results = work / "results" / RUN_NAME
    lists = library_lists(home, work)
    env = {"FLOW_SLOW_LIBS": " ".join(lists["slow"]), "FLOW_FAST_LIBS": " ".join(lists["fast"]),
           "FLOW_ODB": str(results / "6_final.odb"), "FLOW_SPEF": str(results / "6_final.spef"),
           "FLOW_SDC": str(ROOT / "flow" / "constraint.sdc"),
           "FLOW_REPORT": str(work / "slack.rpt"), "FLOW_PATHS": str(work / "paths")}
    for key in ("FLOW_ODB", "FLOW_SPEF"):
        read(Path(env[key]))
    (work / "slack.rpt").unlink(missing_ok=True)
    os.environ.update(env)
    logged(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
            str(HERE / "slack.tcl")], work, work / "slack.log", "the slack session")
    return read(work / "slack.rpt")


def read(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    try:
        home = flow_home()
        logged(flow_command(home, work, "finish"), work, work / "flow.log", "the flow")
        slacks = corner_slacks(slack_report(home, work), CORNERS)
        violations = route_violations(read(work / "logs" / RUN_NAME / "5_2_route.log"))
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        print(f"cpu_s = {cpu_seconds():.1f}")
        return 1

    worst = worst_slacks(slacks)
    for check in ("setup", "hold"):
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[check][corner]:.4f}")
    print(f"setup_slack_ns = {worst['setup'][0]:.4f}")
    print(f"hold_slack_ns = {worst['hold'][0]:.4f}")
    print(f"route_violations = {violations}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
