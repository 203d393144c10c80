"""Calibration logic in Icarus: the self-checking bench around the model, and the reset test."""

import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# testbench top, and its sources from the project's root
BENCHES = {
    "fsm_tb": ["benches/fsm_tb.sv", "logic/hopcal.sv", "model/hopgen_model.sv"],
    "reset_tb": ["benches/reset_tb.sv", "logic/hopcal.sv"],
}

NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"


class BenchError(Exception):
    pass


def simulate(top, sources, folder, root=None):
    """Compile and run one testbench with Icarus, and return what it printed."""
    root = root or ROOT
    image = os.path.join(folder, top + ".vvp")
    paths = [os.path.join(root, source) for source in sources]
    for path in paths:
        if not os.path.isfile(path):
            raise BenchError(f"{top}: missing source {path}")
    try:
        built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", image] + paths,
                               capture_output=True, text=True)
    except FileNotFoundError as error:
        raise BenchError(f"{top}: iverilog is not installed") from error
    if built.returncode != 0:
        raise BenchError(f"{top}: compile failed\n{built.stdout}{built.stderr}")
    try:
        ran = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, cwd=folder)
    except FileNotFoundError as error:
        raise BenchError(f"{top}: vvp is not installed") from error
    text = ran.stdout + ran.stderr
    with open(os.path.join(folder, top + ".log"), "w") as log:
        log.write(text)
    if ran.returncode != 0:
        raise BenchError(f"{top}: simulation failed with exit code {ran.returncode}\n{text}")
    return text


def finished(text, top):
    """The run must end at $finish, with no error or fatal message from the simulator."""
    lines = text.splitlines()
    for line in lines:
        if line.startswith(("ERROR:", "FATAL:")):
            raise BenchError(f"{top}: {line}")
    if not any("$finish called" in line for line in lines):
        raise BenchError(f"{top}: the simulation did not reach $finish")


def figure(text, name, top):
    """The one line 'name = integer' that a bench prints."""
    values = [line for line in text.splitlines() if line.startswith(name + " =")]
    if len(values) != 1:
        raise BenchError(f"{top}: expected one '{name} =' line, found {len(values)}")
    found = re.fullmatch(name + r" = (\d+)", values[0].strip())
    if not found:
        raise BenchError(f"{top}: unreadable line '{values[0]}'")
    return int(found.group(1))


def fsm_figures(text):
    """failures and the longest calibration, in us, from the bench around the model."""
    finished(text, "fsm_tb")
    failures = figure(text, "failures", "fsm_tb")
    listed = sum(1 for line in text.splitlines() if line.startswith("FAIL "))
    if listed != failures:
        raise BenchError(f"fsm_tb: {listed} failures listed against a total of {failures}")
    times = []
    for line in text.splitlines():
        if line.startswith("calibration time "):
            found = re.fullmatch(r"calibration time \S+ " + NUMBER + " us", line.strip())
            if not found:
                raise BenchError(f"fsm_tb: unreadable line '{line}'")
            times.append(float(found.group(1)))
    if not times:
        raise BenchError("fsm_tb: no calibration time was printed")
    return failures, max(times)


def reset_figures(text):
    """The number of output bits that were unknown after reset."""
    finished(text, "reset_tb")
    unknown = figure(text, "unknown_outputs", "reset_tb")
    listed = sum(1 for line in text.splitlines() if line.startswith("unknown with "))
    if listed != unknown:
        raise BenchError(f"reset_tb: {listed} unknown bits listed against a total of {unknown}")
    return unknown


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "fsm")
    os.makedirs(folder, exist_ok=True)

    bench = simulate("fsm_tb", BENCHES["fsm_tb"], folder)
    failures, longest = fsm_figures(bench)
    reset = simulate("reset_tb", BENCHES["reset_tb"], folder)
    unknown = reset_figures(reset)

    for line in (bench + reset).splitlines():
        if line.startswith(("FAIL ", "unknown with ", "cases run", "checked ")):
            print(line)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    print(f"cal_time_us = {longest:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"fsm: {error}", file=sys.stderr)
        sys.exit(1)
