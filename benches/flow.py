"""hopcal through the stock OpenROAD flow on sky130hd, then routed timing at two slow corners and a fast one."""

import os
import re
import resource
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW = os.path.join(ROOT, "flow")
WORK = os.path.join(ROOT, "build", "flow")

# Liberty corner, the flow's variable that names its file, and the extraction rules it is timed with
CORNERS = {
    "ss_n40C_1v60": ("SLOW_COLD_LIB_FILES", "SLOW_RCX_RULES"),
    "ss_100C_1v60": ("SLOW_HOT_LIB_FILES", "SLOW_RCX_RULES"),
    "ff_n40C_1v95": ("FAST_LIB_FILES", "FAST_RCX_RULES"),
}


class FlowError(Exception):
    pass


# report parsers

SLACK_LINE = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
TROUBLE = re.compile(r"^\s*(\[?warning|\[?error|no paths found)", re.IGNORECASE)
BANNER = ("OpenROAD ", "Features included", "This program is licensed", "Components of this program",
          "[INFO ORD-0030]")


def sta_slacks(text):
    """Worst setup and hold slack (ns) of one corner's report_checks output."""
    worst = {"max": None, "min": None}
    path_type = slack = None
    started = False

    def close_path():
        if path_type is None or slack is None:
            raise FlowError("a timing path without its path type or slack")
        if worst[path_type] is None or slack < worst[path_type]:
            worst[path_type] = slack

    for line in text.splitlines():
        if line.startswith(BANNER):
            continue
        if TROUBLE.search(line):
            raise FlowError(f"timing report: {line.strip()}")
        if line.startswith("Startpoint:"):
            if started:
                close_path()
            started = True
            path_type = slack = None
            continue
        match = PATH_TYPE.match(line)
        if match:
            if path_type is not None:
                raise FlowError("two path types in one timing path")
            path_type = match.group(1)
            continue
        match = SLACK_LINE.match(line)
        if match:
            if slack is not None:
                raise FlowError("two slacks in one timing path")
            slack = float(match.group(1))
            if (slack < 0) != (match.group(2) == "VIOLATED"):
                raise FlowError(f"slack {slack} marked {match.group(2)}")
    if started:
        close_path()
    if worst["max"] is None or worst["min"] is None:
        raise FlowError("the timing report lacks setup or hold paths")
    return worst["max"], worst["min"]


def worst_of_corners(slacks):
    """Worst setup and worst hold slack over every corner, from {corner: (setup, hold)}."""
    missing = sorted(set(CORNERS) - set(slacks))
    unknown = sorted(set(slacks) - set(CORNERS))
    if missing or unknown:
        raise FlowError(f"timed corners {sorted(slacks)}, expected {sorted(CORNERS)}")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def corner_timing(reports):
    """Each corner's slacks and the worst setup and hold over them, from {corner: report text}."""
    slacks = {corner: sta_slacks(text) for corner, text in reports.items()}
    return slacks, worst_of_corners(slacks)


def drc_count(text):
    """Violations listed in the detailed router's DRC report (three lines each)."""
    count = 0
    expected = "type"
    for line in text.splitlines():
        if not line.strip():
            continue
        if expected == "type" and line.startswith("violation type: "):
            count += 1
            expected = "srcs"
        elif expected == "srcs" and line.startswith("\tsrcs:"):
            expected = "bbox"
        elif expected == "bbox" and re.match(r"^\tbbox = \(.*\) - \(.*\) on Layer \S+$", line):
            expected = "type"
        else:
            raise FlowError(f"DRC report: unexpected line {line!r}")
    if expected != "type":
        raise FlowError("DRC report ends inside a violation")
    return count


def antenna_count(text):
    """Violating nets in check_antennas' report, which lists only those."""
    nets = []
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("Net: "):
            nets.append(False)
        elif nets and line.startswith("  "):
            if "(VIOLATED)" in line:
                nets[-1] = True
        else:
            raise FlowError(f"antenna report: unexpected line {line!r}")
    if not all(nets):
        raise FlowError("antenna report: a net listed without a violated ratio")
    return len(nets)


def route_log_counts(text):
    """The router's last DRC count and check_antennas' last count of violating nets in the route log."""
    drc = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", text, re.MULTILINE)
    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.", text, re.MULTILINE)
    if not drc or not antenna:
        raise FlowError("the route log lacks the router's or the antenna check's final count")
    return int(drc[-1]), int(antenna[-1])


def violations(drc_report, antenna_report, route_log):
    """DRC plus antenna violations of the routed design, each cross-checked against the route log."""
    drc = drc_count(drc_report)
    antenna = antenna_count(antenna_report)
    logged = route_log_counts(route_log)
    if (drc, antenna) != logged:
        raise FlowError(f"the reports give {drc} DRC and {antenna} antenna violations, the route log "
                        f"{logged[0]} and {logged[1]}")
    return drc + antenna


# running the flow

def read(path):
    if not os.path.isfile(path):
        raise FlowError(f"missing {os.path.relpath(path, ROOT)}")
    with open(path) as handle:
        return handle.read()


def run(command, log, env):
    with open(log, "w") as handle:
        status = subprocess.run(command, cwd=WORK, env=env, stdout=handle, stderr=subprocess.STDOUT).returncode
    if status:
        tail = read(log).splitlines()[-20:]
        raise FlowError(f"{command[0]} exited with {status} ({os.path.relpath(log, ROOT)}):\n" + "\n".join(tail))


def flow_settings(make, env):
    names = tuple(sorted({name for pair in CORNERS.values() for name in pair})) + (
        "SDC_FILE", "RESULTS_DIR", "REPORTS_DIR", "LOG_DIR")
    output = subprocess.run(make + [f"print-{name}" for name in names], cwd=WORK, env=env,
                            capture_output=True, text=True)
    if output.returncode:
        raise FlowError(f"make could not read the flow's settings:\n{output.stderr}")
    settings = {}
    for line in output.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names:
            settings[name] = value.strip()
    for name in names:
        if not settings.get(name) or len(settings[name].split()) != 1:
            raise FlowError(f"{name} should name one file or folder, not {settings.get(name)!r}")
    for corner, (library, _) in CORNERS.items():
        if os.path.basename(settings[library]) != f"sky130_fd_sc_hd__{corner}.lib":
            raise FlowError(f"{library} is {settings[library]}, not the {corner} Liberty")
    return settings


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # Stale results would pass for new ones, so every run starts from an empty folder.
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "--no-print-directory", f"--file={flow_home}/Makefile",
            f"DESIGN_CONFIG={FLOW}/config.mk", f"WORK_HOME={WORK}"]
    settings = flow_settings(make, env)

    # RTL to routed design
    run(make + ["route"], os.path.join(WORK, "flow.log"), env)

    # parasitics and timing, one corner a session
    routed = os.path.join(settings["RESULTS_DIR"], "5_route.odb")
    if not os.path.isfile(routed):
        raise FlowError("the flow left no routed design")

    # The two slow corners share the maximum-RC extraction.
    spefs = {}
    for rules in sorted({rules for _, rules in CORNERS.values()}):
        spef = os.path.join(WORK, f"hopcal_{rules.lower()}.spef")
        extract_env = dict(env, ROUTED_ODB=routed, ROUTED_SPEF=spef, RCX_RULES=settings[rules])
        run(["openroad", "-threads", "1", "-exit", os.path.join(FLOW, "extract.tcl")],
            os.path.join(WORK, f"extract_{rules.lower()}.log"), extract_env)
        if not os.path.isfile(spef):
            raise FlowError(f"extraction with {rules} wrote no SPEF")
        spefs[rules] = spef

    reports = {}
    for corner, (library, rules) in CORNERS.items():
        corner_env = dict(env, ROUTED_ODB=routed, ROUTED_SPEF=spefs[rules], SDC_FILE=settings["SDC_FILE"],
                          CORNER_LIB=settings[library])
        report = os.path.join(WORK, f"sta_{corner}.rpt")
        run(["openroad", "-threads", "1", "-exit", os.path.join(FLOW, "sta.tcl")], report, corner_env)
        reports[corner] = read(report)
    slacks, (setup, hold) = corner_timing(reports)
    for corner, (corner_setup, corner_hold) in slacks.items():
        print(f"{corner}: setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")

    found = violations(read(os.path.join(settings["REPORTS_DIR"], "5_route_drc.rpt")),
                       read(os.path.join(settings["REPORTS_DIR"], "drt_antennas.log")),
                       read(os.path.join(settings["LOG_DIR"], "5_2_route.log")))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow and timing CPU time: {used.ru_utime + used.ru_stime:.0f} s")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {found}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
