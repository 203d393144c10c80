"""Model bench: every bank code of the three oscillators at one corner, the model fitted to them, and the
model calibrated by the logic in Icarus."""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CARRIERS = {1: 3432e6, 2: 3960e6, 3: 4488e6}
BANDS = (1, 2, 3)
BITS = 5
CODES = tuple(range(2 ** BITS))
RESET_CODE = 13
DRIFT_TEMPERATURES = (-40.0, 85.0)

# code runs
# Each tank starts from a current kick near its final swing: a source across the tank carries the kick in
# the operating point and lets go within 1 ps, which leaves that current in the coil. A run of 1.4 ns can
# then be read from 0.2 ns, which holds at least three periods down to 2.9 GHz. The tank frequency moves about 0.03% for 1% of swing, so the kick is learnt
# from code to code. Each run scales it by the ratio of its settled swing to its first cycle's, with that
# ratio's distance from 1 taken 1.4 times, because 1.4 ns is not long enough for the swing to settle
# fully. Codes and kicks change by alter between the runs of one ngspice, which saves re-reading the deck.
# The runs are read early: at tt, a 20 ns run read band 1 at code 13 0.07% higher at its end than in this
# window, because the oscillator bias settles slowly. Every code carries that alike, so the fit takes it
# up, but the carrier figures of the transistors carry it too.
STEP = 3e-12
RUN = 1.4e-9
READ_FROM = 0.2e-9
FIRST_CYCLE = 0.35e-9
SETTLED_SWING_FROM = 1.0e-9
FIRST_KICK = 24e-3
KICK_GAIN = 1.4
KICK_RANGE = (2e-3, 0.1)
SWEEPS = (tuple(range(16)), tuple(range(31, 15, -1)))
# largest amplitude pull that the fit looks for
PULL_RANGE = 0.5

# hop run at the reset code: band 3 selected, then band 1 from HOP_AT; selects have 100 ps edges through 1 kohm
# The swing steps between the two states by about 1% at once, too little to read a relaxation from, so
# band 2, which stays deselected, starts 8% low and its swing's relaxation gives the loaded Q.
HOP_AT = 1.2e-9
HOP_STOP = 4.8e-9
HOP_SETTLED_FROM = 2.0e-9
RELAXATION_KICK = 0.92

SIMULATOR_ERRORS = ("error", "fatal")


class Lines:
    """Text of a deck, one line at a time."""

    def __init__(self):
        self.lines = []

    def add(self, *lines):
        self.lines.extend(lines)

    def text(self):
        return "\n".join(self.lines) + "\n"


def add_oscillators(deck, environment, codes, kicks):
    """The bias and the three oscillators on their coils at {band: code}, each tank kicked by kicks[band] (A)."""
    deck.add(".options klu", "vdd vdd 0 {vdd}", "xref vdd ibias reference_current",
             "xbias vdd 0 ibias nb_vco nb_buf nb_pre vbs vbc bias")
    deck.add(*(line for line, _ in coils().values()))
    vdd = float(environment["SIGNOFF_VDD"])
    for band in BANDS:
        bits = " ".join(f"code{band}_{bit}" for bit in range(BITS))
        deck.add(f"xvco{band} vdd 0 tank{band}_p tank{band}_n vtail{band} nb_vco {bits} lcvco")
        for bit in range(BITS):
            deck.add(f"vb{band}{bit} b{band}{bit} 0 {vdd * (codes[band] >> bit & 1):g}",
                     f"rc{band}{bit} b{band}{bit} code{band}_{bit} 1k")
        deck.add(f"ikick{band} tank{band}_n tank{band}_p pwl(0 {kicks[band]:.6g} 1p 0)")


def netlist(title, environment, selects, codes, kicks, quad=False):
    """The oscillators with every load that they see in the generator: coils, bias, and the drawn core with
    its feed wires and lo wires. The prescaler and its counter load are left out, because nothing of them
    reaches a tank, and so is the mixer quad unless asked for. codes and kicks (A) are {band: value}, and
    selects are source values."""
    deck = Lines()
    deck.add(f"* {title}", f'.include "{environment["SIGNOFF_HEADER"]}"', f'.include "{environment["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/circuits/hopgen.spice"', f'.include "{ROOT}/benches/mixer_quad.spice"',
             f'.include "{ROOT}/benches/reference_current.spice"')
    add_oscillators(deck, environment, codes, kicks)
    deck.add("xcore vdd 0 feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3",
             "+ cal_busy vbs vbc nb_buf lo_p lo_n hopcore",
             "xloads tank1_p tank1_n tank2_p tank2_n tank3_p tank3_n feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n",
             "+ lo_p lo_n vbs vtail1 vtail2 vtail3 vdd 0 port_loads")
    if quad:
        deck.add("vmix vmix 0 {vdd}", "xmix vmix 0 lo_p lo_n mixer_quad")
    for band in BANDS:
        deck.add(f"vs{band} s{band} 0 {selects[band]}", f"rs{band} s{band} sel{band} 1k", f"rcs{band} cal_sel{band} 0 1k")
    deck.add("rcb cal_busy 0 1k")
    return deck


def code_runs(deck, runs, kicks, vdd):
    """Control lines for a list of (codes, file, temperature) runs in one ngspice, each with the three
    oscillators at {band: code}. The kick of each band starts at kicks[band] and is relearnt after every
    run; a run with no file is only a probe for the kick. Each run echoes the kick that its own swing asks
    for. A temperature other than None replaces the corner's from that run on; the kit's models follow
    option temp exactly as they follow a .temp line."""
    deck.add(".control", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(f"v(tank{band}_p) v(tank{band}_n)" for band in BANDS))
    deck.add(*(f"let next{band} = {kicks[band]:.6g}" for band in BANDS))
    for codes, name, temperature in runs:
        if temperature is not None:
            deck.add(f"option temp={temperature:g}")
        for band in BANDS:
            deck.add(*(f"alter vb{band}{bit} dc = {vdd * (codes[band] >> bit & 1):g}" for bit in range(BITS)))
            deck.add(f"alter @ikick{band}[pwl] = [ 0 $&next{band} 1p 0 ]")
        deck.add(f"tran {STEP * 1e12:g}p {RUN * 1e9:g}n 0 {STEP * 1e12:g}p")
        for band in BANDS:
            deck.add(f"let tank{band} = v(tank{band}_p) - v(tank{band}_n)",
                     f"meas tran first{band} pp tank{band} from=0 to={FIRST_CYCLE * 1e9:g}n",
                     f"meas tran settled{band} pp tank{band} from={SETTLED_SWING_FROM * 1e9:g}n to={RUN * 1e9:g}n",
                     f"let next{band} = next{band} * (1 + {KICK_GAIN:g} * (settled{band} / first{band} - 1))")
        deck.add("echo kick " + " ".join(f"{codes[band]} $&next{band}" for band in BANDS))
        if name:
            deck.add(f"wrdata {name} " + " ".join(f"tank{band}" for band in BANDS))
    deck.add(".endc", ".end")
    return deck


def simulate(text, name, folder):
    """Runs a deck with ngspice in folder and returns its log; any error line or exit code fails."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as stream:
        stream.write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(log)
    failed = [line for line in log.split("\n")
              if line.lower().startswith(SIMULATOR_ERRORS) or "timestep too small" in line.lower()]
    if done.returncode or failed:
        raise waves.MeasureError(f"ngspice failed in {name}: {(failed or ['exit code %d' % done.returncode])[0]}")
    return log


def learnt_kicks(log):
    """{band: {code: kick}} from the kick lines that the code runs echo; the last run of a code wins."""
    found = {band: {} for band in BANDS}
    for line in log.split("\n"):
        fields = line.split()
        if fields[:1] != ["kick"]:
            continue
        try:
            if len(fields) != 7:
                raise ValueError
            pairs = [(int(fields[index]), float(fields[index + 1])) for index in (1, 3, 5)]
        except ValueError:
            raise waves.MeasureError(f"unreadable kick line: {line.strip()}") from None
        for band, (code, kick) in zip(BANDS, pairs):
            if not KICK_RANGE[0] < kick < KICK_RANGE[1]:
                raise waves.MeasureError(f"band {band} at code {code} asks for a kick of {kick} A")
            found[band][code] = kick
    return found


# measurements

def crossing_frequency(time, value, start, stop, least_crossings=6):
    """Frequency from a straight line through every zero crossing in the window, rising and falling alike."""
    rising = waves.rising_crossings(time, value, start, stop)
    falling = waves.rising_crossings(time, -value, start, stop)
    crossings = numpy.concatenate([rising, falling])
    order = numpy.argsort(crossings)
    if len(crossings) < least_crossings:
        raise waves.MeasureError(f"{len(crossings)} zero crossings between {start:.4g} and {stop:.4g} s, fewer than {least_crossings}")
    kinds = numpy.concatenate([numpy.ones(len(rising)), numpy.zeros(len(falling))])[order]
    if numpy.any(kinds[1:] == kinds[:-1]):
        raise waves.MeasureError(f"rising and falling crossings do not alternate between {start:.4g} and {stop:.4g} s")
    half_period = numpy.polyfit(numpy.arange(len(crossings)), crossings[order], 1)[0]
    return 1 / (2 * half_period)


def swing(time, value, start, stop, least_cycles=2):
    """Mean peak to peak of the whole cycles in the window."""
    found = waves.cycles(time, value, start, stop)
    if len(found) < least_cycles:
        raise waves.MeasureError(f"{len(found)} whole cycles between {start:.4g} and {stop:.4g} s, fewer than {least_cycles}")
    return float(numpy.mean([peak_to_peak for _, _, peak_to_peak in found]))


def read_code_run(path):
    """{band: (frequency, differential peak to peak)} of one code run."""
    data = waves.read_wrdata(path, [f"tank{band}" for band in BANDS])
    return {band: (crossing_frequency(data["time"], data[f"tank{band}"], READ_FROM, RUN),
                   swing(data["time"], data[f"tank{band}"], READ_FROM, RUN)) for band in BANDS}


def capacitance(hertz, inductance):
    return 1 / ((2 * math.pi * hertz) ** 2 * inductance)


def fit_bank(frequencies, inductance, swings=None):
    """C0 from code 0, each bit's capacitance from its one-hot code and the amplitude pull from the last
    code, from {code: Hz} and {code: V pp}. With no swings, or one swing at every code, the pull is 0.

    The frequency falls as the tank's swing falls below its swing at code 0, as more bits and their
    switches' loss come in, which a sum of bit capacitances alone leaves out. For a trial pull the
    one-hot frequencies are taken back to code 0's swing and give C0 and the bits, and the pull is the
    one that then puts the last code on its transistor frequency.
    """
    missing = [code for code in (0, *(2 ** bit for bit in range(BITS)), CODES[-1]) if code not in frequencies]
    if missing:
        raise waves.MeasureError(f"no frequency at code {', '.join(map(str, missing))}")

    def bank(pull):
        c0 = capacitance(frequencies[0], inductance)
        bits = [capacitance(frequencies[2 ** bit] / amplitude_factor(swings, 2 ** bit, pull), inductance) - c0
                for bit in range(BITS)]
        return c0, bits

    def miss(pull):
        return bank_frequency(inductance, *bank(pull), CODES[-1], pull, swings) - frequencies[CODES[-1]]

    if swings is None or swings[CODES[-1]] == swings[0]:
        return (*bank(0.0), 0.0)
    low, high = -PULL_RANGE, PULL_RANGE
    if miss(low) * miss(high) > 0:
        raise waves.MeasureError(f"no amplitude pull within +-{PULL_RANGE} puts the last code on its frequency")
    for _ in range(60):
        middle = (low + high) / 2
        if miss(low) * miss(middle) <= 0:
            high = middle
        else:
            low = middle
    pull = (low + high) / 2
    return (*bank(pull), pull)


def amplitude_factor(swings, code, pull):
    """The frequency at code over that of its LC alone: 1 - pull (swing at code 0 / swing at code - 1)."""
    if swings is None or pull == 0:
        return 1.0
    return 1 - pull * (swings[0] / swings[code] - 1)


def bank_frequency(inductance, c0, bits, code, pull=0.0, swings=None):
    total = c0 + sum(bits[bit] for bit in range(BITS) if code >> bit & 1)
    return amplitude_factor(swings, code, pull) / (2 * math.pi * math.sqrt(inductance * total))


def worst_relative(found, reference):
    """Largest |found - reference| / reference in percent over every key of reference, and its key."""
    missing = [key for key in reference if key not in found]
    if missing or not reference:
        raise waves.MeasureError(f"nothing to compare at {missing[0] if missing else 'any point'}")
    key = max(reference, key=lambda key: abs(found[key] - reference[key]) / reference[key])
    return 100 * abs(found[key] - reference[key]) / reference[key], key


def largest_step(frequencies):
    """Largest step between adjacent codes in percent of the lower of the two frequencies, and its lower code."""
    if any(code not in frequencies for code in CODES):
        raise waves.MeasureError("the bank sweep misses a code")
    steps = {code: abs(frequencies[code] - frequencies[code + 1]) / min(frequencies[code], frequencies[code + 1])
             for code in CODES[:-1]}
    code = max(steps, key=steps.get)
    return 100 * steps[code], code


def coils(path=os.path.join(ROOT, "circuits", "hopgen.spice")):
    """{band: (instance line, inductance in H)} of the coils in the generator's netlist, which the decks copy."""
    found = {}
    with open(path) as stream:
        for line in stream:
            match = re.match(r"\s*xcoil(\d)\s+tank\1_p\s+tank\1_n\s+vdd\s+coil\s.*\bl=([0-9.]+)n\b", line)
            if match:
                found[int(match.group(1))] = (line.strip(), float(match.group(2)) * 1e-9)
    if sorted(found) != list(BANDS):
        raise waves.MeasureError(f"{path}: coils found for bands {sorted(found)}, not 1 to 3")
    return found


def relaxation(times, values):
    """Time constant, start and end of A(t) = end - (end - start) exp(-t / tau) fitted to the samples (least
    squares, tau searched on a logarithmic grid). Works for a rising or a falling relaxation."""
    times, values = numpy.asarray(times) - times[0], numpy.asarray(values)
    if len(times) < 6:
        raise waves.MeasureError(f"{len(times)} cycles to fit a relaxation to, fewer than 6")
    best = None
    for tau in numpy.geomspace(20e-12, 20e-9, 600):
        shape = numpy.exp(-times / tau)
        matrix = numpy.column_stack([numpy.ones_like(times), shape])
        (end, depth), *_ = numpy.linalg.lstsq(matrix, values, rcond=None)
        residual = numpy.sum((matrix @ [end, depth] - values) ** 2)
        if best is None or residual < best[0]:
            best = (residual, tau, end + depth, end)
    _, tau, start, end = best
    if tau in (20e-12, 20e-9):
        raise waves.MeasureError(f"the relaxation's time constant runs off the searched range ({tau:.3g} s)")
    return tau, start, end


def gate_timing(time, gate, pin_edge, vdd, rising):
    """Driver delay and time constant of a switch gate: 10 to 90% of the supply over ln 9 is the time constant,
    and the delay runs from the select's half-supply point at the pin to where that exponential starts."""
    wave = gate if rising else vdd - gate
    low = waves.rising_crossings(time, wave - 0.1 * vdd, pin_edge, time[-1])
    high = waves.rising_crossings(time, wave - 0.9 * vdd, pin_edge, time[-1])
    if not len(low) or not len(high):
        raise waves.MeasureError(f"the gate does not cross 10% and 90% of the supply after {pin_edge:.4g} s")
    tau = (high[0] - low[0]) / math.log(9)
    return low[0] - tau * math.log(10 / 9) - pin_edge, tau


# runs

def bank_sweep(environment):
    """Frequency and swing of each band at every code, with the kick that each code asked for."""
    folder = environment["SIGNOFF_DIR"]
    vdd = float(environment["SIGNOFF_VDD"])
    selects = {band: "{vdd}" for band in BANDS}
    jobs = []
    for index, codes in enumerate(SWEEPS):
        runs = [({band: codes[0] for band in BANDS}, None, None)]
        runs += [({band: code for band in BANDS}, f"code{code}.txt", None) for code in codes]
        first = {band: FIRST_KICK for band in BANDS}
        deck = netlist(f"model bench: codes {codes[0]} to {codes[-1]}", environment, selects, runs[0][0], first)
        code_runs(deck, runs, first, vdd)
        jobs.append((deck.text(), f"sweep{index}"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        logs = list(pool.map(lambda job: simulate(job[0], job[1], folder), jobs))
    corner = float(environment["SIGNOFF_TEMP"])
    if any(temperature != corner for log in logs for temperature in run_temperatures(log)):
        raise waves.MeasureError(f"a code run did not run at the corner's {corner:g} C")
    kicks = {band: {} for band in BANDS}
    for log in logs:
        for band, found in learnt_kicks(log).items():
            kicks[band].update(found)
    frequencies = {band: {} for band in BANDS}
    swings = {band: {} for band in BANDS}
    for code in CODES:
        for band, (hertz, peak_to_peak) in read_code_run(os.path.join(folder, f"code{code}.txt")).items():
            frequencies[band][code] = hertz
            swings[band][code] = peak_to_peak
    return frequencies, swings, kicks


def gate_node(path, band):
    """The M1 gate of a band's switch as ngspice names it: flattened into the core by its extraction, or
    inside the switch instance of the schematic."""
    with open(path) as stream:
        text = stream.read()
    if re.search(rf"\bxsw{band}_gate1_p\b", text):
        return f"xcore.xsw{band}_gate1_p"
    if re.search(r"^\s*\.subckt\s+hopswitch\b", text, re.MULTILINE | re.IGNORECASE):
        return f"xcore.xsw{band}.gate1_p"
    raise waves.MeasureError(f"{path}: no gate of switch {band}, flattened or in a hopswitch")


def hop_run(environment, kicks):
    """Band 3 selected, then band 1 from HOP_AT, at the reset code, each tank started with kicks[band] (A).
    Returns the record."""
    vdd = float(environment["SIGNOFF_VDD"])
    edge = 100e-12
    selects = {1: f"pwl(0 0 {HOP_AT:.4g} 0 {HOP_AT + edge:.4g} {vdd:g})", 2: "0",
               3: f"pwl(0 {vdd:g} {HOP_AT:.4g} {vdd:g} {HOP_AT + edge:.4g} 0)"}
    deck = netlist("model bench: hop from band 3 to band 1", environment, selects, {band: RESET_CODE for band in BANDS},
                   kicks, quad=True)
    deck.add(f".tran {STEP * 1e12:g}p {HOP_STOP * 1e9:g}n 0 {STEP * 1e12:g}p", ".control",
             "save v(lo_p) v(lo_n) v(sel1)"
             + " ".join(f" v(tank{band}_p) v(tank{band}_n)" for band in BANDS)
             + f" v({gate_node(environment['SIGNOFF_NETLIST'], 1)}) v({gate_node(environment['SIGNOFF_NETLIST'], 3)})",
             "run", "set wr_singlescale", "set wr_vecnames", "let lo = v(lo_p) - v(lo_n)", "let pin1 = v(sel1)",
             f"let gate1 = v({gate_node(environment['SIGNOFF_NETLIST'], 1)})",
             f"let gate3 = v({gate_node(environment['SIGNOFF_NETLIST'], 3)})",
             *(f"let tank{band} = v(tank{band}_p) - v(tank{band}_n)" for band in BANDS),
             "wrdata hop.txt lo pin1 gate1 gate3 tank1 tank2 tank3", ".endc", ".end")
    simulate(deck.text(), "hop", environment["SIGNOFF_DIR"])
    return waves.read_wrdata(os.path.join(environment["SIGNOFF_DIR"], "hop.txt"),
                             ["lo", "pin1", "gate1", "gate3", "tank1", "tank2", "tank3"])


def hop_parameters(data, vdd, selected_swings):
    """Hop parameters of the model from the hop record, and the record's own amplitude error 1 ns after the
    select edge. selected_swings is each band's tank swing at the reset code from the bank sweep."""
    time = data["time"]
    pin = waves.rising_crossings(time, data["pin1"] - vdd / 2, HOP_AT - 50e-12, HOP_AT + 1e-9)
    if len(pin) != 1:
        raise waves.MeasureError(f"the select of band 1 crosses half supply {len(pin)} times at the hop")
    pin = pin[0]
    rise_delay, rise_tau = gate_timing(time, data["gate1"], pin, vdd, rising=True)
    fall_delay, fall_tau = gate_timing(time, data["gate3"], pin, vdd, rising=False)
    settled_from, stop = HOP_AT + HOP_SETTLED_FROM, HOP_STOP
    found = {"driver_delay": max(rise_delay, fall_delay), "gate_tau": max(rise_tau, fall_tau)}

    # loaded Q from band 2's relaxation, which also gives its deselected swing
    cycles = waves.cycles(time, data["tank2"], 0.0, stop)
    tau, _, settled_swing = relaxation([start for start, _, _ in cycles], [peak for _, _, peak in cycles])
    loaded_q = tau * 2 * math.pi * CARRIERS[2] / 2

    # tank swings before and after the hop
    before = {band: swing(time, data[f"tank{band}"], READ_FROM, HOP_AT) for band in (1, 3)}
    after = {band: swing(time, data[f"tank{band}"], settled_from, stop) for band in (1, 3)}
    deselected = {1: before[1] / after[1], 2: settled_swing / selected_swings[2], 3: after[3] / before[3]}

    # lo over tank, band 2 taken between its neighbours
    gain = {3: swing(time, data["lo"], READ_FROM, HOP_AT) / before[3], 1: swing(time, data["lo"], settled_from, stop) / after[1]}
    gain[2] = (gain[1] + gain[3]) / 2
    _, transistors = waves.hop_errors(time, data["lo"], pin, 1e-9, settled_from, stop)
    for band in BANDS:
        found[f"deselected{band}"] = deselected[band]
        found[f"lo_gain{band}"] = gain[band]
        found[f"relax_tau{band}"] = 2 * loaded_q / (2 * math.pi * CARRIERS[band])
    return found, transistors


def temperature_runs(environment, codes, kicks):
    """{temperature: {band: Hz}} at the given codes, at each end of the temperature range that is not the
    corner's own, each a probe for the kick and then the run that is read."""
    folder = environment["SIGNOFF_DIR"]
    corner = float(environment["SIGNOFF_TEMP"])
    temperatures = [temperature for temperature in DRIFT_TEMPERATURES if temperature != corner]
    runs = [(codes, name, temperature) for temperature in temperatures
            for name in (None, f"temp{temperature:g}.txt")]
    deck = netlist("model bench: calibrated codes at the ends of the temperature range", environment,
                   {band: "{vdd}" for band in BANDS}, codes, kicks)
    log = simulate(code_runs(deck, runs, kicks, float(environment["SIGNOFF_VDD"])).text(), "temperatures", folder)
    ran = run_temperatures(log)
    if ran != [temperature for _, _, temperature in runs]:
        raise waves.MeasureError(f"the temperature runs ran at {ran} C, not {[temperature for _, _, temperature in runs]} C")
    return {temperature: {band: hertz for band, (hertz, _) in
                          read_code_run(os.path.join(folder, f"temp{temperature:g}.txt")).items()}
            for temperature in temperatures}


def run_temperatures(log):
    """The temperature of every analysis in an ngspice log, in order."""
    return [float(value) for value in re.findall(r"Doing analysis at TEMP = ([-+0-9.eE]+)", log)]


# the model in Icarus

def write_parameters(path, inductances, banks, swings, hop):
    with open(path, "w") as stream:
        for band in BANDS:
            c0, bits, pull = banks[band]
            stream.write(f"inductance {band} 0 {inductances[band]:.9e}\n")
            stream.write(f"c0 {band} 0 {c0:.9e}\n")
            for bit in range(BITS):
                stream.write(f"bit {band} {bit} {bits[bit]:.9e}\n")
            stream.write(f"pull {band} 0 {pull:.9e}\n")
            for code in CODES:
                stream.write(f"amplitude {band} {code} {swings[band][code]:.6e}\n")
            for name in ("lo_gain", "deselected", "relax_tau"):
                stream.write(f"{name} {band} 0 {hop[f'{name}{band}']:.6e}\n")
        stream.write(f"driver_delay 0 0 {hop['driver_delay']:.6e}\n")
        stream.write(f"gate_tau 0 0 {hop['gate_tau']:.6e}\n")


def run_model(folder, parameters):
    """Compiles the model bench with the model and the calibration logic, runs it, and returns its output."""
    sources = [os.path.join(ROOT, name) for name in ("benches/model_tb.sv", "model/hopgen_model.sv", "logic/hopcal.sv")]
    missing = [name for name in sources if not os.path.exists(name)]
    if missing:
        raise waves.MeasureError(f"no {', '.join(missing)}")
    binary = os.path.join(folder, "model_tb.vvp")
    for command, name in ((["iverilog", "-g2012", "-o", binary, *sources], "iverilog"),
                          (["vvp", "-n", binary, f"+model_params={parameters}"], "vvp")):
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True)
        with open(os.path.join(folder, f"{name}.log"), "w") as stream:
            stream.write(done.stdout + done.stderr)
        if done.returncode:
            lines = (done.stdout + done.stderr).strip().split("\n")
            raise waves.MeasureError(f"{name} failed: {lines[-1] if lines else 'exit code %d' % done.returncode}")
    return done.stdout


def read_model_output(text):
    """The model bench's report: frequency at every code, end codes, calibration time, faults and the hop."""
    found = {"frequency": {band: {} for band in BANDS}, "end_code": {}}
    for line in text.split("\n"):
        fields = line.split()
        try:
            if fields[:1] == ["frequency"] and len(fields) == 4:
                found["frequency"][int(fields[1])][int(fields[2])] = float(fields[3])
            elif fields[:1] == ["end_code"] and len(fields) == 3:
                found["end_code"][int(fields[1])] = int(fields[2])
            elif len(fields) == 3 and fields[1] == "=" and fields[0] in ("cal_time_us", "cal_fault", "hop_lo_1ns",
                                                                         "hop_lo_settled"):
                found[fields[0]] = float(fields[2])
        except (ValueError, KeyError):
            raise waves.MeasureError(f"unreadable model bench line: {line.strip()}") from None
    missing = [name for name in ("cal_time_us", "cal_fault", "hop_lo_1ns", "hop_lo_settled") if name not in found]
    missing += [f"end code of band {band}" for band in BANDS if band not in found["end_code"]]
    missing += [f"frequencies of band {band}" for band in BANDS if sorted(found["frequency"][band]) != list(CODES)]
    if missing:
        raise waves.MeasureError(f"the model bench did not report {', '.join(missing)}")
    if any(not 0 <= code <= CODES[-1] for code in found["end_code"].values()):
        raise waves.MeasureError(f"an end code lies off the bank: {found['end_code']}")
    return found


def main():
    environment = dict(os.environ)
    folder = environment["SIGNOFF_DIR"]
    vdd = float(environment["SIGNOFF_VDD"])

    # every code, transistors
    frequencies, swings, kicks = bank_sweep(environment)
    for band in BANDS:
        print(f"band {band} transistors, MHz by code: " + " ".join(f"{frequencies[band][code] / 1e6:.2f}" for code in CODES))
    step, step_code = largest_step_of_all(frequencies)
    spread, spread_band = worst_relative({band: frequencies[band][RESET_CODE] for band in BANDS}, CARRIERS)

    # model parameters
    inductances = {band: inductance for band, (_, inductance) in coils().items()}
    banks = {band: fit_bank(frequencies[band], inductances[band], swings[band]) for band in BANDS}
    hop_kicks = {band: kicks[band][RESET_CODE] * (RELAXATION_KICK if band == 2 else 1) for band in BANDS}
    hop, hop_transistors = hop_parameters(hop_run(environment, hop_kicks), vdd,
                                          {band: swings[band][RESET_CODE] for band in BANDS})
    for band in BANDS:
        c0, bits, pull = banks[band]
        print(f"band {band} fit: L {inductances[band] * 1e9:.4g} nH, C0 {c0 * 1e15:.2f} fF, bits "
              + " ".join(f"{bit * 1e15:.2f}" for bit in bits) + f" fF, amplitude pull {pull:.4f}")
    print("hop fit: " + ", ".join(f"{name} {value:.4g}" for name, value in hop.items()))
    parameters = os.path.join(folder, "model_params.txt")
    write_parameters(parameters, inductances, banks, swings, hop)

    # the model, calibrated by the logic
    report = read_model_output(run_model(folder, parameters))
    agreement, (band, code) = worst_relative_of_all(report["frequency"], frequencies)
    print(f"model against transistors: worst at band {band} code {code}")
    codes = report["end_code"]
    print("end codes: " + ", ".join(f"band {band} code {codes[band]}" for band in BANDS)
          + (", cal_fault raised" if report["cal_fault"] else ""))
    cal_error, _ = worst_relative({band: report["frequency"][band][codes[band]] for band in BANDS}, CARRIERS)

    # drift at the calibrated codes, transistors
    corner = float(environment["SIGNOFF_TEMP"])
    reference = {band: frequencies[band][codes[band]] for band in BANDS}
    drifts = temperature_runs(environment, codes, {band: kicks[band][codes[band]] for band in BANDS})
    if not drifts:
        raise waves.MeasureError("no temperature run for the drift")
    drift = 0.0
    for temperature, found in drifts.items():
        worst, band = worst_relative(found, reference)
        print(f"drift from {corner:g} to {temperature:g} C: {worst:.3f}% at band {band}")
        drift = max(drift, worst)

    model_hop = 100 * abs(report["hop_lo_1ns"] - report["hop_lo_settled"]) / report["hop_lo_settled"]
    figures = {"model_error_pct": agreement, "bank_step_pct": step, "cal_error_pct": cal_error,
               "cal_time_us": report["cal_time_us"], "spread_pct": spread, "drift_pct": drift,
               "hop_amplitude_1ns_model_pct": model_hop, "hop_amplitude_1ns_transistors_pct": hop_transistors}
    print(f"largest step at band {step_code[0]} between codes {step_code[1]} and {step_code[1] + 1}; "
          f"worst spread at band {spread_band}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def largest_step_of_all(frequencies):
    """Largest step over every band, with (band, lower code)."""
    found = {band: largest_step(frequencies[band]) for band in BANDS}
    band = max(found, key=lambda band: found[band][0])
    return found[band][0], (band, found[band][1])


def worst_relative_of_all(found, reference):
    """worst_relative over every band of {band: {code: value}} dictionaries, with (band, code)."""
    flat_found = {(band, code): value for band in found for code, value in found[band].items()}
    flat_reference = {(band, code): value for band in reference for code, value in reference[band].items()}
    return worst_relative(flat_found, flat_reference)


if __name__ == "__main__":
    waves.run(main)
