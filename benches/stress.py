"""Stress bench: the worst voltage across any two terminals of every MOSFET of the generator."""

import os
import re
import subprocess
import sys

import numpy

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import waves  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BANDS = (1, 2, 3)
BITS = 5
RATING = 1.95
GENERATOR = "xgen"
TERMINALS = ("drain", "gate", "source", "body")
PAIRS = ((0, 1), (0, 2), (0, 3), (1, 2), (1, 3), (2, 3))

# Nets of the carrier path, by their own name in the schematic: tank and feed, bank, the switch nodes on
# either side of M1 (inside a hopswitch, or flattened into the drawn core), and lo.
CARRIER_NET = re.compile(r"(tank\d?_[pn]|feed\d_[pn]|bank\d_[pn]|sw\d?_[pn]|xsw\d_sw_[pn]|lo_[pn])")

# MOSFETs of the kit, which are subcircuits of its model files, and its other devices
KIT_MOSFET = re.compile(r"sky130_fd_pr__(special_)?[np]fet\w*")
KIT_DEVICE = re.compile(r"sky130_fd_pr__\w+")
GLOBAL_NETS = {"0", "gnd"}

# run (s)
# Every tank starts 60 mV a side off balance, which the coil shorts in the operating point, so it starts
# with about 24 mA in its coil, near its swing. Nothing before READ_FROM is read. The prescaler runs from
# the operating point on, with every bank at code 0 and each band selected in turn. Then pre_en falls,
# every bank steps to code 31 and the bands are selected again. The selects and pre_en have 100 ps edges
# through 1 kohm, and every bank bit has 1 kohm.
STEP = 3e-12
KICK = 0.06
READ_FROM = 2e-9
EDGE = 100e-12
SWITCH_AT = 14.5e-9
SELECTS = [(1, 0.0), (2, 6.5e-9), (3, 10.5e-9), (1, 14.5e-9), (2, 17.5e-9), (3, 20.5e-9)]
STOP = 23.5e-9
# a tank still growing by more than this over the first dwell's read gives no figure
MOST_GROWTH = 0.02


class Device:
    """One MOSFET of the flattened netlist: its path and its drain, gate, source and body nets."""

    def __init__(self, name, nets):
        self.name = name
        self.nets = tuple(nets)

    def __repr__(self):
        return f"{self.name} ({', '.join(f'{terminal} {net}' for terminal, net in zip(TERMINALS, self.nets))})"


# netlist

def logical_lines(path, skip=(), seen=None):
    """The lines of a deck as ngspice reads them, with continuations joined, comments and control
    blocks dropped, lower case, and every .include followed except into the files in skip. The first
    line of the top file is its title."""
    seen = [] if seen is None else seen
    path = os.path.abspath(path)
    if path in seen:
        raise waves.MeasureError(f"{path} includes itself")
    try:
        with open(path) as stream:
            raw = stream.read().split("\n")
    except OSError as error:
        raise waves.MeasureError(f"no netlist: {error}") from None
    if not seen:
        raw = raw[1:]
    lines = []
    for text in raw:
        text = re.split(r"\s[$;]|^[$;]", text)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise waves.MeasureError(f"{path}: a continuation line with nothing to continue")
            lines[-1] += " " + text.lstrip()[1:]
        else:
            lines.append(text.strip())
    found = []
    control = False
    for line in lines:
        keyword = line.split()[0].lower()
        if keyword not in (".include", ".inc"):
            line = re.sub(r"\{[^}]*\}", lambda match: match.group(0).replace(" ", ""), line.lower())
            line = re.sub(r"\s*=\s*", "=", line)
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword in (".include", ".inc"):
            target = line.split(None, 1)[1].strip().strip("\"'")
            if not os.path.isabs(target):
                target = os.path.join(os.path.dirname(path), target)
            if os.path.abspath(target) not in [os.path.abspath(name) for name in skip]:
                found += logical_lines(target, skip, seen + [path])
        elif keyword == ".lib":
            raise waves.MeasureError(f"{path}: .lib is not read, only .include")
        elif keyword == ".end":
            break
        else:
            found.append(line)
    return found


def parse(lines):
    """The top level's element lines and {name: (ports, element lines)} of every subcircuit. The first
    definition of a name is kept, as ngspice keeps it."""
    top, subcircuits = [], {}
    current = None
    for line in lines:
        fields = line.split()
        if fields[0] == ".subckt":
            if current is not None:
                raise waves.MeasureError(f"subcircuit {fields[1]} is defined inside {current[0]}, which is not read")
            ports = []
            for field in fields[2:]:
                if "=" in field or field == "params:":
                    break
                ports.append(field)
            current = (fields[1], ports, [])
        elif fields[0] == ".ends":
            if current is None:
                raise waves.MeasureError(f"{line} closes no subcircuit")
            name, ports, body = current
            subcircuits.setdefault(name, (ports, body))
            current = None
        elif not fields[0].startswith("."):
            (top if current is None else current[2]).append(fields)
    if current is not None:
        raise waves.MeasureError(f"subcircuit {current[0]} has no .ends")
    return top, subcircuits


def flatten(elements, subcircuits, path="", nets=None):
    """Every MOSFET below a list of element lines, named by its instance path, with its nets named as
    ngspice names them: a port takes its parent's net, any other net its instance path."""
    nets = nets or {}
    found = []

    def net(name):
        if name in nets:
            return nets[name]
        if name in GLOBAL_NETS:
            return "0"
        return f"{path}.{name}" if path else name

    for fields in elements:
        name = f"{path}.{fields[0]}" if path else fields[0]
        if fields[0].startswith("m"):
            if len(fields) < 6:
                raise waves.MeasureError(f"MOSFET {name} has fewer than four nets and a model")
            found.append(Device(name, [net(node) for node in fields[1:5]]))
        elif fields[0].startswith("x"):
            nodes = [field for field in fields[1:] if "=" not in field and field != "params:"]
            if len(nodes) < 2:
                raise waves.MeasureError(f"instance {name} has no nets")
            kind, nodes = nodes[-1], nodes[:-1]
            if kind in subcircuits:
                ports, body = subcircuits[kind]
                if len(ports) != len(nodes):
                    raise waves.MeasureError(f"instance {name} gives {len(nodes)} nets to {kind}, which has {len(ports)} ports")
                found += flatten(body, subcircuits, name, {port: net(node) for port, node in zip(ports, nodes)})
            elif KIT_MOSFET.fullmatch(kind):
                if len(nodes) != 4:
                    raise waves.MeasureError(f"MOSFET {name} has {len(nodes)} nets, not four")
                found.append(Device(name, [net(node) for node in nodes]))
            elif not KIT_DEVICE.fullmatch(kind):
                raise waves.MeasureError(f"instance {name} is of {kind}, which no netlist defines")
    return found


def generator_devices(path, skip=()):
    """Every MOSFET of the generator instance in a deck."""
    top, subcircuits = parse(logical_lines(path, skip))
    devices = [device for device in flatten(top, subcircuits) if device.name.startswith(GENERATOR + ".")]
    if not devices:
        raise waves.MeasureError(f"{path}: no MOSFET under {GENERATOR}")
    return devices


def is_carrier_net(net):
    return bool(CARRIER_NET.fullmatch(net.split(".")[-1]))


# worst voltages

def peak_voltages(devices, data):
    """{device name: (volts, terminal pair, time)}, the largest voltage between any two terminals."""
    found = {}
    for device in devices:
        missing = [net for net in device.nets if net != "0" and net not in data]
        if missing:
            raise waves.MeasureError(f"no waveform of {', '.join(missing)} for {device.name}")
        levels = [numpy.zeros_like(data["time"]) if net == "0" else data[net] for net in device.nets]
        best = None
        for first, second in PAIRS:
            across = numpy.abs(levels[first] - levels[second])
            index = int(numpy.argmax(across))
            if best is None or across[index] > best[0]:
                best = (float(across[index]), f"{TERMINALS[first]} to {TERMINALS[second]}", float(data["time"][index]))
        found[device.name] = best
    return found


def worst(devices, peaks, allowance=lambda device: 0.0):
    """The device whose peak most exceeds its allowance, as (excess in V, device)."""
    if not devices:
        raise waves.MeasureError("no device to judge")
    excess = {device.name: peaks[device.name][0] - allowance(device) for device in devices}
    device = max(devices, key=lambda device: excess[device.name])
    return excess[device.name], device


# the run

def select_wave(band, vdd):
    points = [(0.0, vdd if SELECTS[0][0] == band else 0.0)]
    for selected, moment in SELECTS[1:]:
        level = vdd if selected == band else 0.0
        if level != points[-1][1]:
            points += [(moment, points[-1][1]), (moment + EDGE, level)]
    return " ".join(f"{time:.4g} {level:.4g}" for time, level in points)


def step_wave(start, end):
    return f"pwl(0 {start:.4g} {SWITCH_AT:.4g} {start:.4g} {SWITCH_AT + EDGE:.4g} {end:.4g})"


def circuit(environment):
    vdd = float(environment["SIGNOFF_VDD"])
    lines = ["* stress bench: every MOSFET of the generator, the prescaler running and then off",
             f'.include "{environment["SIGNOFF_HEADER"]}"', f'.include "{environment["SIGNOFF_NETLIST"]}"',
             f'.include "{ROOT}/circuits/hopgen.spice"', f'.include "{ROOT}/benches/mixer_quad.spice"',
             f'.include "{ROOT}/benches/reference_current.spice"',
             "vdd vdd 0 {vdd}", "vmix vmix 0 {vdd}", "xref vdd ibias reference_current"]
    for band in BANDS:
        lines += [f"vs{band} s{band} 0 pwl({select_wave(band, vdd)})", f"rs{band} s{band} sel{band} 1k",
                  f"rcs{band} cal_sel{band} 0 1k"]
    lines += ["rcb cal_busy 0 1k", f"vcode code 0 {step_wave(0, vdd)}", f"vpe pe 0 {step_wave(vdd, 0)}", "rpe pe pre_en 1k"]
    lines += [f"rc{band}{bit} code code{band}_{bit} 1k" for band in BANDS for bit in range(BITS)]
    codes = " ".join(f"code{band}_{bit}" for band in BANDS for bit in range(BITS))
    lines += [f"{GENERATOR} vdd 0 ibias sel1 sel2 sel3 cal_sel1 cal_sel2 cal_sel3 cal_busy",
              f"+ {codes} pre_en lo_p lo_n div_out hopgen",
              "xmix vmix 0 lo_p lo_n mixer_quad", "xload div_out div_load vdd 0 counter_input",
              ".subckt counter_input in out vdd vss",
              "xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
              "xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88",
              ".ends counter_input"]
    lines += [f".ic v({GENERATOR}.tank{band}_p)={{vdd+{KICK}}} v({GENERATOR}.tank{band}_n)={{vdd-{KICK}}}"
              for band in BANDS]
    return lines


def control(nets, chunk=40):
    """Control lines that save every net and write them in files of chunk nets each, with the tanks and
    div_out in run.txt."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    probes = [f"v({net})" for net in nets]
    for start in range(0, len(probes), chunk):
        lines.append("save " + " ".join(probes[start:start + chunk]))
    lines += ["save v(div_out) " + " ".join(f"v({GENERATOR}.tank{band}_p) v({GENERATOR}.tank{band}_n)" for band in BANDS),
              f"tran {STEP * 1e12:g}p {STOP * 1e9:g}n {READ_FROM * 1e9:g}n {STEP * 1e12:g}p"]
    for start in range(0, len(probes), chunk):
        lines.append(f"wrdata nets{start // chunk}.txt " + " ".join(probes[start:start + chunk]))
    lines += [*(f"let tank{band} = v({GENERATOR}.tank{band}_p) - v({GENERATOR}.tank{band}_n)" for band in BANDS),
              "let divided = v(div_out)", "wrdata run.txt tank1 tank2 tank3 divided", ".endc", ".end"]
    return lines


def simulate(path, folder):
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    with open(os.path.join(folder, "stress.log"), "w") as stream:
        stream.write(log)
    failed = [line for line in log.split("\n")
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if done.returncode or failed:
        raise waves.MeasureError(f"ngspice failed: {(failed or ['exit code %d' % done.returncode])[0]}")


def read_nets(folder, nets, chunk=40):
    data = {}
    for start in range(0, len(nets), chunk):
        part = nets[start:start + chunk]
        found = waves.read_wrdata(os.path.join(folder, f"nets{start // chunk}.txt"), [f"v({net})" for net in part])
        if "time" in data and not numpy.array_equal(data["time"], found["time"]):
            raise waves.MeasureError(f"nets{start // chunk}.txt has other time points than the first file")
        data["time"] = found["time"]
        data.update({net: found[f"v({net})"] for net in part})
    return data


def swing(time, value, start, stop):
    found = waves.cycles(time, value, start, stop)
    if len(found) < 2:
        raise waves.MeasureError(f"{len(found)} whole cycles between {start:.4g} and {stop:.4g} s, fewer than 2")
    return float(numpy.mean([peak_to_peak for _, _, peak_to_peak in found]))


def check_run(record, vdd):
    """The tanks must have reached their swing by READ_FROM, and the prescaler must have run, so div_out must
    both rise and fall while pre_en is high. Returns the number of div_out's edges then."""
    time = record["time"]
    start = max(READ_FROM, time[0])
    middle = (start + SELECTS[1][1]) / 2
    for band in BANDS:
        growth = swing(time, record[f"tank{band}"], middle, SELECTS[1][1]) / swing(time, record[f"tank{band}"], start, middle) - 1
        if growth > MOST_GROWTH:
            raise waves.MeasureError(f"tank {band} still grew {100 * growth:.1f}% after {READ_FROM * 1e9:g} ns")
    rising = waves.rising_crossings(time, record["divided"] - vdd / 2, start, SWITCH_AT)
    falling = waves.rising_crossings(time, vdd / 2 - record["divided"], start, SWITCH_AT)
    if not len(rising) or not len(falling):
        raise waves.MeasureError(f"div_out rose {len(rising)} and fell {len(falling)} times while pre_en was high")
    return len(rising) + len(falling)


def figures(devices, peaks, supply):
    """The bench's figures, and the device that sets each: the worst voltage on the carrier path and
    anywhere, and the worst excess over the higher of the rating and the supply."""
    carrier = [device for device in devices if any(is_carrier_net(net) for net in device.nets)]
    found = {"worst_v": worst(carrier, peaks), "all_worst_v": worst(devices, peaks),
             "over_rating_v": worst(devices, peaks, lambda device: max(RATING, supply))}
    return found, len(carrier)


def main():
    environment = dict(os.environ)
    folder = environment["SIGNOFF_DIR"]
    vdd = float(environment["SIGNOFF_VDD"])
    path = os.path.join(folder, "stress.sp")
    with open(path, "w") as stream:
        stream.write("\n".join(circuit(environment) + [".end"]) + "\n")
    devices = generator_devices(path, skip=[environment["SIGNOFF_HEADER"]])
    nets = sorted({net for device in devices for net in device.nets if net != "0"})
    with open(path, "w") as stream:
        stream.write("\n".join(circuit(environment) + control(nets)) + "\n")
    simulate(path, folder)

    edges = check_run(waves.read_wrdata(os.path.join(folder, "run.txt"), ["tank1", "tank2", "tank3", "divided"]), vdd)
    peaks = peak_voltages(devices, read_nets(folder, nets))
    found, carrier = figures(devices, peaks, vdd)
    print(f"{len(devices)} MOSFETs, {carrier} on the carrier path, {len(nets)} nets; div_out gave {edges} edges while running")
    for name, (volts, device) in found.items():
        _, pair, moment = peaks[device.name]
        print(f"{name}: {peaks[device.name][0]:.4f} V {pair} at {moment * 1e9:.3f} ns, {device}")
    above = sorted((device for device in devices if peaks[device.name][0] > RATING), key=lambda device: -peaks[device.name][0])
    print(f"{len(above)} MOSFETs above {RATING} V" + "".join(f"\n  {peaks[device.name][0]:.4f} V {device}" for device in above))
    for name, (volts, _) in found.items():
        print(f"{name} = {volts:.4f}")


if __name__ == "__main__":
    waves.run(main)
