"""Bank bench: every code of the drawn oscillator on each of the three coils, selected, at one corner."""

import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
import waves  # noqa: E402

ROOT = model.ROOT
BANDS = model.BANDS
BITS = model.BITS
REPORTED_CODES = (0, model.RESET_CODE, model.CODES[-1])


def netlist(title, environment, codes, kicks):
    """The three oscillators from the extraction, each on its coil and its selected switch, with the lead
    loads and the pair wells' junctions of the generator's netlist; the switch outputs drive the combiner.
    codes and kicks (A) are {band: value}."""
    deck = model.Lines()
    deck.add(f"* {title}", f'.include "{environment["SIGNOFF_HEADER"]}"', f'.include "{environment["SIGNOFF_NETLIST"]}"',
             *(f'.include "{ROOT}/{name}"' for name in ("circuits/hopgen.spice", "circuits/hopswitch.spice",
                                                       "circuits/combiner.spice", "circuits/bias.spice",
                                                       "benches/reference_current.spice")))
    model.add_oscillators(deck, environment, codes, kicks)

    # each switch selected through its select pin, as the radio drives it
    for band in BANDS:
        deck.add(f"xsw{band} vdd 0 feed{band}_p feed{band}_n out{band}_p out{band}_n sel{band} cal_sel{band} cal_busy vbs"
                 " hopswitch",
                 f"vs{band} s{band} 0 {{vdd}}", f"rs{band} s{band} sel{band} 1k", f"rcs{band} cal_sel{band} 0 1k")
    deck.add("rcb cal_busy 0 1k",
             "xcomb vdd 0 out1_p out1_n out2_p out2_n out3_p out3_n comb_p comb_n nb_buf vbc combiner")

    # lo is not in this bench, so the loads' lo nodes sit on ground
    deck.add("xloads tank1_p tank1_n tank2_p tank2_n tank3_p tank3_n feed1_p feed1_n feed2_p feed2_n feed3_p feed3_n",
             "+ 0 0 vbs vtail1 vtail2 vtail3 vdd 0 port_loads")
    return deck


def bank_sweep(environment):
    """{band: {code: Hz}} at every code, from two ngspice runs side by side, each sweeping half the codes."""
    folder = environment["SIGNOFF_DIR"]
    vdd = float(environment["SIGNOFF_VDD"])
    jobs = []
    for index, codes in enumerate(model.SWEEPS):
        runs = [({band: codes[0] for band in BANDS}, None, None)]
        runs += [({band: code for band in BANDS}, f"code{code}.txt", None) for code in codes]
        first = {band: model.FIRST_KICK for band in BANDS}
        deck = netlist(f"bank bench: codes {codes[0]} to {codes[-1]}", environment, runs[0][0], first)
        model.code_runs(deck, runs, first, vdd)
        jobs.append((deck.text(), f"sweep{index}"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        logs = list(pool.map(lambda job: model.simulate(job[0], job[1], folder), jobs))
    corner = float(environment["SIGNOFF_TEMP"])
    if any(temperature != corner for log in logs for temperature in model.run_temperatures(log)):
        raise waves.MeasureError(f"a code run did not run at the corner's {corner:g} C")
    for log in logs:
        model.learnt_kicks(log)
    frequencies = {band: {} for band in BANDS}
    for code in model.CODES:
        for band, (hertz, _) in model.read_code_run(os.path.join(folder, f"code{code}.txt")).items():
            frequencies[band][code] = hertz
    return frequencies


def main():
    frequencies = bank_sweep(dict(os.environ))
    for band in BANDS:
        print(f"band {band}, MHz at codes {', '.join(map(str, REPORTED_CODES))}: "
              + ", ".join(f"{frequencies[band][code] / 1e6:.1f}" for code in REPORTED_CODES))
    for band in BANDS:
        print(f"band {band}, MHz by code: " + " ".join(f"{frequencies[band][code] / 1e6:.2f}" for code in model.CODES))
    step, (band, code) = model.largest_step_of_all(frequencies)
    print(f"largest step at band {band} between codes {code} and {code + 1}")
    print(f"step_pct = {step:.4f}")


if __name__ == "__main__":
    waves.run(main)
