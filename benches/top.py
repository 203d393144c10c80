"""Whole generator at one corner: trim search, then the hop sequence with the prescaler check."""

import math
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CARRIERS = {1: 3432e6, 2: 3960e6, 3: 4488e6}
BANDS = (1, 2, 3)
LAST_CODE = 31
RESET_CODE = 13
# nominal frequency step per code at tt (%), for the first guess
STEP_PCT = 0.6
# at most this many trim runs; each measures all three oscillators
TRIM_RUNS = 5

# trim runs: band selected in each dwell, its start and end, and the window read (s)
TRIM_DWELLS = [(1, 0.0, 6e-9, 3.5e-9), (2, 6e-9, 10.5e-9, 8e-9), (3, 10.5e-9, 15e-9, 12.5e-9)]

# hop run: start-up on band 1, then the sequence 1, 2, 3, 1, 3, 2, 1 in dwells of 6.5 ns
FIRST_DWELL = 8e-9
DWELL = 6.5e-9
SEQUENCE = (1, 2, 3, 1, 3, 2, 1)
SETTLED_FROM = 4.5e-9

# The check counts from two reference cycles after pre_en, well before the calibration logic opens its
# first window, so the prescaler must start faster than the logic needs.
REFERENCE = 66e6
PRESCALER_WAIT = 2 / REFERENCE
DIVIDED_CYCLES = 2
PRESCALE = 32


def hop_edges():
    """Times of the select edges of the six hops, and the band that each one selects."""
    return [(FIRST_DWELL + (index - 1) * DWELL, band) for index, band in enumerate(SEQUENCE) if index > 0]


def dwell_windows():
    """Each dwell of the hop run as (band, start, end)."""
    starts = [0.0] + [edge for edge, _ in hop_edges()]
    ends = starts[1:] + [FIRST_DWELL + (len(SEQUENCE) - 1) * DWELL]
    return list(zip(SEQUENCE, starts, ends))


def select_waves(dwells, vdd):
    """PWL text of each band's select for a list of (band, start, end) dwells, with 100 ps edges."""
    edge = 100e-12
    found = {}
    for band in BANDS:
        points = [(0.0, vdd if dwells[0][0] == band else 0.0)]
        for selected, start, _ in dwells[1:]:
            level = vdd if selected == band else 0.0
            if level != points[-1][1]:
                points += [(start, points[-1][1]), (start + edge, level)]
        found[band] = " ".join(f"{time:.4g} {level:.4g}" for time, level in points)
    return found


def deck(codes, dwells, stop, vdd, header, netlist, pre_en_at=None, name="run"):
    """The testbed at the given codes, with the selects of the dwells and the counter's input on div_out."""
    selects = select_waves(dwells, vdd)
    pre_en = f"pwl(0 0 {pre_en_at:.4g} 0 {pre_en_at + 100e-12:.4g} {vdd})" if pre_en_at is not None else "0"
    lines = [f"* {name}", f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT}/benches/testbed.spice"',
             "vdd vdd 0 {vdd}", "vmix vmix 0 {vdd}", f"vpe pe 0 {pre_en}"]
    lines += [f"vs{band} s{band} 0 pwl({selects[band]})" for band in BANDS]
    lines += ["xtb vdd vmix s1 s2 s3 pe lo_p lo_n div_out testbed "
              + " ".join(f"code{band}={codes[band]}" for band in BANDS),
              "xload div_out div_load vdd 0 counter_input"]
    lines += [".subckt counter_input in out vdd vss",
              "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              "xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
              ".ends counter_input"]
    # each tank starts 0.2 V a side off balance, near its final swing, so that the dwells can be short
    lines += [f".ic v(xtb.xgen.tank{band}_p)={{vdd+0.2}} v(xtb.xgen.tank{band}_n)={{vdd-0.2}}" for band in BANDS]
    lines += [f".tran 3p {stop * 1e9:.6g}n 0 3p", ".control",
              "save v(lo_p) v(lo_n) v(xtb.sel1) v(xtb.sel2) v(xtb.sel3) v(div_out) i(vdd)", "run",
              "set wr_singlescale", "set wr_vecnames", "let lo = v(lo_p) - v(lo_n)", "let supply = -i(vdd)"]
    lines += [f"let sel{band} = v(xtb.sel{band})" for band in BANDS]
    lines += [f"wrdata {name}.txt lo sel1 sel2 sel3 div_out supply", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(codes, dwells, stop, environment, name, pre_en_at=None):
    folder = environment["SIGNOFF_DIR"]
    vdd = float(environment["SIGNOFF_VDD"])
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(deck(codes, dwells, stop, vdd, environment["SIGNOFF_HEADER"], environment["SIGNOFF_NETLIST"],
                          pre_en_at, name))
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).split("\n")
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode or failed:
        raise waves.MeasureError(f"ngspice failed in {name}: {(failed or ['exit code %d' % done.returncode])[0]}")
    return waves.read_wrdata(os.path.join(folder, f"{name}.txt"), ["lo", "sel1", "sel2", "sel3", "div_out", "supply"])


def trim_frequencies(codes, environment, name):
    data = simulate(codes, [(band, start, end) for band, start, end, _ in TRIM_DWELLS], TRIM_DWELLS[-1][2],
                    environment, name)
    return {band: waves.frequency(data["time"], data["lo"], start, end) for band, _, end, start in TRIM_DWELLS}


def error_pct(hertz, band):
    return 100 * (hertz - CARRIERS[band]) / CARRIERS[band]


def next_code(tried):
    """The next code to try for one oscillator, from {code: error in %}, or None once the nearest is known.

    A positive error is a high frequency, which wants more capacitance, so a higher code. The first guess
    takes the nominal step per code; later ones draw a line through the two codes nearest the carrier.
    The search ends when the best code's neighbour toward the carrier has been tried, or is off the bank.
    """
    best = min(tried, key=lambda code: abs(tried[code]))
    toward = best + 1 if tried[best] > 0 else best - 1
    if not 0 <= toward <= LAST_CODE or toward in tried:
        return None
    if len(tried) == 1:
        guess = best + round(tried[best] / STEP_PCT)
    else:
        first, second = sorted(tried, key=lambda code: abs(tried[code]))[:2]
        slope = (tried[second] - tried[first]) / (second - first)
        guess = round(first - tried[first] / slope) if slope < 0 else toward
    guess = min(LAST_CODE, max(0, guess))
    return toward if guess in tried else guess


def trim(environment, log):
    """Nearest code of each oscillator, each measured while selected. Returns codes and their errors in %."""
    tried = {band: {} for band in BANDS}
    codes = {band: RESET_CODE for band in BANDS}
    for step in range(TRIM_RUNS):
        measured = trim_frequencies(codes, environment, f"trim_run{step}")
        for band in BANDS:
            tried[band][codes[band]] = error_pct(measured[band], band)
        following = {band: next_code(tried[band]) for band in BANDS}
        if all(code is None for code in following.values()):
            break
        # a band that is done keeps its best code while the others go on
        codes = {band: following[band] if following[band] is not None else
                 min(tried[band], key=lambda known: abs(tried[band][known])) for band in BANDS}
    codes = {band: min(tried[band], key=lambda known: abs(tried[band][known])) for band in BANDS}
    for band in BANDS:
        log(f"band {band}: " + ", ".join(f"code {code} {tried[band][code]:+.3f}%" for code in sorted(tried[band])))
    return codes, {band: tried[band][codes[band]] for band in BANDS}


def analyse_hops(data, vdd):
    """Figures of the hop run: carrier error, hop errors at 1 and 2 ns, least swing and power."""
    time, lo = data["time"], data["lo"]
    figures = {"carrier_error_pct": 0.0, "swing_mvpp": float("inf")}
    settled = {}
    for index, (band, start, end) in enumerate(dwell_windows()):
        period, swing = waves.settled(time, lo, start + SETTLED_FROM if index else end - 3e-9, end)
        settled[index] = (start, end, period)
        figures["carrier_error_pct"] = max(figures["carrier_error_pct"], abs(error_pct(1 / period, band)))
        figures["swing_mvpp"] = min(figures["swing_mvpp"], 1000 * swing)
    for delay, suffix in ((2e-9, ""), (1e-9, "_1ns")):
        worst_period, worst_amplitude = 0.0, 0.0
        for index, (moment, band) in enumerate(hop_edges(), start=1):
            pin = waves.rising_crossings(time, data[f"sel{band}"] - vdd / 2, moment - 50e-12, moment + 1e-9)
            if len(pin) != 1:
                raise waves.MeasureError(f"the select of band {band} crosses half supply {len(pin)} times at the hop at {moment:.4g} s")
            _, end, _ = settled[index]
            period, amplitude = waves.hop_errors(time, lo, pin[0], delay, moment + SETTLED_FROM, end)
            worst_period, worst_amplitude = max(worst_period, period), max(worst_amplitude, amplitude)
        figures[f"hop_period{suffix}_pct"] = worst_period
        figures[f"hop_amplitude{suffix}_pct"] = worst_amplitude
    start, end = FIRST_DWELL - 4e-9, FIRST_DWELL
    inside = (time >= start) & (time <= end)
    figures["power_mw"] = 1000 * vdd * waves.numpy.trapezoid(data["supply"][inside], time[inside]) / (time[inside][-1] - time[inside][0])
    return figures


def divided_error(data, vdd, start, stop):
    """Carrier error in % as the calibration counter sees it, 32 times the div_out frequency against band 1's carrier.
    A div_out that never toggles reads as a 100% error."""
    edges = waves.rising_crossings(data["time"], data["div_out"] - vdd / 2, start, stop)
    if len(edges) < DIVIDED_CYCLES + 1:
        return 100.0, f"div_out gave {len(edges)} rising edges between {start:.4g} and {stop:.4g} s"
    hertz = PRESCALE * (len(edges) - 1) / (edges[-1] - edges[0])
    return abs(error_pct(hertz, 1)), f"div_out x 32 = {hertz / 1e6:.2f} MHz"


def main():
    environment = dict(os.environ)
    vdd = float(environment["SIGNOFF_VDD"])
    codes, errors = trim(environment, print)
    print("trimmed codes: " + ", ".join(f"band {band} code {codes[band]}" for band in BANDS))

    hop_end = FIRST_DWELL + (len(SEQUENCE) - 1) * DWELL
    pre_en_at = hop_end
    check_from = pre_en_at + PRESCALER_WAIT
    # whole tenths of a nanosecond, so the deck's stop time is exactly the one measured against
    stop = math.ceil((check_from + (DIVIDED_CYCLES + 1.5) * PRESCALE / CARRIERS[1]) * 1e10) / 1e10
    dwells = dwell_windows() + [(1, hop_end, stop)]
    data = simulate(codes, dwells, stop, environment, "hops", pre_en_at)
    figures = analyse_hops(data, vdd)

    divided, note = divided_error(data, vdd, check_from, stop)
    print(f"prescaler after pre_en: {note}, error {divided:.3f}%")
    figures["carrier_error_pct"] = max(figures["carrier_error_pct"], divided)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    waves.run(main)
