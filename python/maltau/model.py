"""The model bench: block runs for the Verilog-A model's parameters, the model, and the transistor decays.

Usage: python3 -m maltau.model          the model bench, run by signoff as a command
       python3 -m maltau.model sweep    tau of the model at every code and clock, the same way
       python3 -m maltau.model table SWEEPS RUN OUT.csv
signoff sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST. The runs print "name = value"
lines, and exit non-zero when a simulation or a measurement fails.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from maltau import equation, fit, kit, post, waveform

ROOT = kit.ROOT
OSDI = ROOT / "build" / "model" / "maltau.osdi"
CODES = (1, 4, 15)
GM_DECK = ROOT / "benches" / "blocks" / "gm_dc.sp"


class ModelError(ValueError):
    pass


# DECKS

def compose(deck, includes, params=()):
    """A deck with its own .include lines of spice/ replaced by the given files."""
    title, _, body = Path(deck).read_text().partition("\n")
    kept = [line for line in body.splitlines() if not line.lower().startswith(".include spice/")]
    head = [f".include {path}" for path in includes] + [f".param {name}={value}" for name, value in params]
    return "\n".join([title] + head + kept) + "\n"


def printed(text, name):
    """The number an ngspice run printed as "name = number"."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"{name} printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise ModelError(f"{name} = {found[0]} is not a number") from error
    if not np.isfinite(value):
        raise ModelError(f"{name} = {found[0]} is not finite")
    return value


# CORE BLOCK RUN

BANK_CODES = (1, 2, 4, 8)  # one bit each, so C_s of a code is the sum over its bits
CORE_COLUMNS = (["v(vint)", "v(syn)", "v(vref)", "v(phi1)"] + [f"v(phi2e_{bit})" for bit in range(4)]
                + [f"v(code_{bit})" for bit in range(4)] + ["i(vmeter)"])
STEP_CURRENT = 20e-6  # steps and events lie above this, the held currents below 10 uA
HELD_CURRENT = (0.02e-6, 10e-6)


def code_segments(time, columns):
    """Runs of one code in a record: (code, start, stop) from the code pins."""
    vdd = np.max(columns["v(phi1)"])
    bits = [(columns[f"v(code_{bit})"] > vdd / 2).astype(int) for bit in range(4)]
    code = sum(bit << index for index, bit in enumerate(bits))
    return [(value, time[first], time[min(last, len(time) - 1)]) for value, first, last in post.segments(time, code)]


def run_end(mask, first):
    """Index of the last sample of the run of True in mask that starts at first."""
    falls = np.flatnonzero(~mask[first:])
    return first + falls[0] - 1 if len(falls) else len(mask) - 1


def section_windows(time, current, start, stop, period):
    """The step up and the held current after it in one code's section.

    Returns (step start, step end, held start, held end). The step is the first
    run above STEP_CURRENT; the held current is the first run within HELD_CURRENT
    after it that lasts five periods or more, which skips the step's own edges.
    """
    inside = (time >= start) & (time < stop)
    above = inside & (current > STEP_CURRENT)
    if not above.any():
        raise ModelError(f"no charge step between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    first = np.flatnonzero(above)[0]
    last = run_end(above, first) + 1
    held = inside & (time > time[last]) & (current > HELD_CURRENT[0]) & (current < HELD_CURRENT[1])
    index = last
    while held[index:].any():
        held_first = index + np.flatnonzero(held[index:])[0]
        held_last = run_end(held, held_first)
        if time[held_last] - time[held_first] >= 5 * period:
            return time[first], time[last], time[held_first], time[held_last]
        index = held_last + 1
    raise ModelError(f"no held current after the step at {time[first] * 1e9:.0f} ns")


def mean_current(time, current, start, stop):
    inside = (time >= start) & (time <= stop)
    return equation.running_integral(time[inside], current[inside])[-1] / (time[inside][-1] - time[inside][0])


def event_capacitance(time, current, phase_ends, values, event, period, minimum=10):
    """C_int from the charge of an event over the step of the strobes, at its charge centre."""
    event_start, event_end, quiet_end = event
    before = (phase_ends < event_start) & (phase_ends > event_start - 15 * period)
    after = (phase_ends > event_end + 3 * period) & (phase_ends < min(event_end + 20 * period, quiet_end))
    if np.count_nonzero(before) < minimum or np.count_nonzero(after) < minimum:
        raise ModelError("too few strobes around the event")
    inside = (time > event_start - 2e-9) & (time < event_end + 2e-9)
    charge = equation.running_integral(time[inside], current[inside])[-1]
    centre = equation.running_integral(time[inside], time[inside] * current[inside])[-1] / charge
    level_before = np.polyval(np.polyfit(phase_ends[before] - centre, values[before], 1), 0)
    level_after = np.polyval(np.polyfit(phase_ends[after] - centre, values[after], 2), 0)
    if level_after - level_before <= 0:
        raise ModelError("vint did not step up at the event")
    return charge / (level_after - level_before)


def core_parameters(time, columns, minimum=10, passes=4):
    """C_s at each one-bit code, C_int and the rest offset from a core record.

    C_int is the charge of the one event that has quiet periods after it, over
    the step of vint, each side fitted by a polynomial of the strobes at the end
    of phi1 and taken at the event's charge centre. At each code C_s is the
    charge per cycle of a held current (I T) over the rise of vint - syn, where
    the syn-side switch opens, from the rest before the step to the level that
    the current holds. Both levels are where their strobes settle with the
    per-cycle ratio C_int/(C_int + C_s), which starts from the nominal unit and
    is refined from the C_s found; a C_s that still moves after the last pass
    means steps far from the circuit, and fails. The offset is the settled period mean of
    vint against vref before each step, averaged over the codes.
    """
    current = columns["i(vmeter)"]
    across = columns["v(vint)"] - columns["v(syn)"]
    phase_ends, sampled = fit.strobe(time, columns["v(phi1)"], {"vint": columns["v(vint)"]})
    period = float(np.median(np.diff(phase_ends)))

    # SECTIONS
    sections, event = {}, None
    for code, start, stop in code_segments(time, columns):
        if code not in BANK_CODES:
            continue
        if code in sections:
            raise ModelError(f"code {code} has two sections")
        step_start, step_end, held_start, held_end = section_windows(time, current, start, stop, period)
        bit = BANK_CODES.index(code)
        opens, strobed = fit.strobe(time, columns[f"v(phi2e_{bit})"], {"across": across}, lead=0.1e-9)
        resting = (opens > start + 4 * period) & (opens < step_start)
        driven = (opens > held_start + 3 * period) & (opens < held_end)
        if np.count_nonzero(resting) < minimum or np.count_nonzero(driven) < minimum:
            raise ModelError(f"too few cycles at rest or under the held current at code {code}")
        held = mean_current(time, current, held_start + period, held_end)
        sections[code] = (opens[resting], strobed["across"][resting], strobed["across"][driven], held)
        if held_start - step_end > 15 * period:
            if event is not None:
                raise ModelError("more than one event is followed by quiet periods")
            event = (step_start, step_end, held_start)
    missing = [code for code in BANK_CODES if code not in sections]
    if missing:
        raise ModelError(f"no charge-per-cycle section at codes {missing}")
    if event is None:
        raise ModelError("no event with quiet periods after it")
    c_int = event_capacitance(time, current, phase_ends, sampled["vint"], event, period, minimum)

    # CHARGE PER CYCLE AND REST
    c_s, offsets = {}, {}
    for code, (edges, resting, driven, held) in sections.items():
        share, moved = c_int * code / post.UNIT_RATIO, np.inf
        for _ in range(passes):
            ratio = c_int / (c_int + share)
            rise = fit.asymptote(driven, ratio) - fit.asymptote(resting, ratio)
            if rise <= 0:
                raise ModelError(f"vint - syn did not rise under the held current at code {code}")
            moved, share = abs(held * period / rise / share - 1), held * period / rise
        if moved > 1e-3:
            raise ModelError(f"C_s at code {code} moved {moved * 100:.2g} % in the last pass")
        c_s[code] = share
        means = equation.means_between(time, columns["v(vint)"] - columns["v(vref)"], edges)
        offsets[code] = fit.asymptote(means, ratio)
    return {"c_int": c_int, "c_s": c_s, "offsets": offsets, "offset": float(np.mean(list(offsets.values()))),
            "period": period}


# COMPARISON

def model_tau(c_int, c_s, clock):
    """tau of the averaged leak, T / ln(1 + C_s/C_int)."""
    return 1 / (clock * np.log1p(c_s / c_int))


def worst_difference(model, transistors):
    """Largest |model / transistors - 1| in % over the codes of both maps, with its code."""
    if not model or set(model) != set(transistors):
        raise ModelError(f"codes differ: model {sorted(model)}, transistors {sorted(transistors)}")
    differences = {code: (model[code] / transistors[code] - 1) * 100 for code in model}
    code = max(differences, key=lambda key: abs(differences[key]))
    return abs(differences[code]), code


def decay_taus(path, only=None):
    """Fitted tau of the decay at each code of a tau record (only: that code alone)."""
    taus = {}
    for code, times, values, _, period, _ in post.decays(path):
        if code in CODES and (only is None or code == only):
            taus[code] = fit.decay(times, values, period)[0]
    wanted = [only] if only is not None else list(CODES)
    missing = [code for code in wanted if code not in taus]
    if missing:
        raise ModelError(f"{path}: no decay at codes {missing}")
    return taus


# BENCH

def parameters(folder, cells):
    """The model's parameters from block runs of the core, its OTA, maltau_gm and the whole cell."""
    kit.simulate(compose(ROOT / "benches/model/core.sp", cells), folder / "core")
    time, columns = waveform.read(folder / "core" / "core.txt", CORE_COLUMNS)
    core = core_parameters(time, columns)
    ota_log = kit.simulate(compose(ROOT / "benches/model/ota.sp", cells), folder / "ota")
    gm_log = kit.simulate(compose(GM_DECK, cells), folder / "gm")
    supply_log = kit.simulate(compose(ROOT / "benches/model/supply.sp", cells + [ROOT / "spice/maltau.spice"]),
                              folder / "supply")
    values = {"maltau_clock": 1 / core["period"], "maltau_c_int": core["c_int"], "maltau_offset": core["offset"],
              "maltau_gain": printed(ota_log, "ota_gain"), "maltau_gm_ota": printed(ota_log, "ota_gm_us") * 1e-6,
              "maltau_g_m": printed(gm_log, "gm_us") * 1e-6, "maltau_i_rest": printed(gm_log, "offset_na") * 1e-9,
              "maltau_i_stand": printed(gm_log, "standing_na") * 1e-9,
              "maltau_i_supply": (printed(supply_log, "supply_ua") - printed(supply_log, "isyn_ua")) * 1e-6}
    for code, c_s in core["c_s"].items():
        values[f"maltau_c_s{code}"] = c_s
    extra = {f"offset_code{code}_mv": offset * 1e3 for code, offset in sorted(core["offsets"].items())}
    return values, extra


def parameter_figures(values, extra):
    figures = {"c_int_pf": values["maltau_c_int"] * 1e12}
    figures.update({f"c_s_code{code}_ff": values[f"maltau_c_s{code}"] * 1e15 for code in BANK_CODES})
    figures["c_s_code15_ff"] = sum(values[f"maltau_c_s{code}"] for code in BANK_CODES) * 1e15
    figures["offset_mv"] = values["maltau_offset"] * 1e3
    figures.update(extra)
    figures.update({"ota_gain": values["maltau_gain"], "ota_gm_us": values["maltau_gm_ota"] * 1e6,
                    "supply_ua": values["maltau_i_supply"] * 1e6, "g_m_us": values["maltau_g_m"] * 1e6,
                    "i_rest_na": values["maltau_i_rest"] * 1e9, "i_stand_na": values["maltau_i_stand"] * 1e9})
    # isyn step per charge of an event, G_m/C_int: uS over pF is uA per pC
    figures["weight_ua_per_pc"] = figures["g_m_us"] / figures["c_int_pf"]
    return figures


def simulate_model(deck, values, folder, header):
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make model")
    params = [(name, f"{value:.6g}" if isinstance(value, float) else value) for name, value in values.items()]
    includes = [header, ROOT / "model/maltau.spice"]
    kit.simulate(compose(deck, includes, params), folder, init=[f"osdi {OSDI}"])


def bench(folder, header, netlist):
    folder = Path(folder)
    cells = [header, netlist]
    values, extra = parameters(folder, cells)
    figures = parameter_figures(values, extra)

    # MODEL
    model = {}
    for code in CODES:
        run = folder / f"model_code{code}"
        simulate_model(ROOT / "benches/tau.sp", dict(values, maltau_code=code), run, header)
        model.update(decay_taus(run / "tau.txt", only=code))

    # TRANSISTORS
    run = folder / "transistors"
    kit.simulate(compose(ROOT / "benches/tau.sp", cells + [ROOT / "spice/maltau.spice"]), run)
    transistors = decay_taus(run / "tau.txt")

    for code in CODES:
        figures[f"tau_model_code{code}_ns"] = model[code] * 1e9
        figures[f"tau_transistors_code{code}_ns"] = transistors[code] * 1e9
        figures[f"tau_difference_code{code}_pct"] = (model[code] / transistors[code] - 1) * 100
    figures["tau_error_pct"], _ = worst_difference(model, transistors)
    return figures


# SWEEP

CLOCKS_MHZ = (12.5, 25, 50, 100)
TABLE_HEADER = "source,corner,clock_mhz,code,tau_us,nominal_us"


def sweep_decay(path, clock):
    """tau of the one decay in a sweep record, from strobes a clock period apart after the event."""
    time, columns = waveform.read(path, ["v(vint)", "v(xdut.phi1)"])
    edges, sampled = fit.strobe(time, columns["v(xdut.phi1)"], {"vint": columns["v(vint)"]})
    keep = edges > 7 / clock
    return fit.decay(edges[keep], sampled["vint"][keep], 1 / clock)[0]


def sweep(folder, header, netlist, corner):
    """tau of the model at every code and clock, at the corner of its block runs."""
    folder = Path(folder)
    values, extra = parameters(folder, [header, netlist])
    lines = [TABLE_HEADER]
    figures = parameter_figures(values, extra)
    for clock_mhz in CLOCKS_MHZ:
        clock = clock_mhz * 1e6
        worst = 0.0
        for code in range(1, 16):
            nominal = post.nominal_tau(code, 1 / clock)
            run = folder / f"model_{clock_mhz:g}mhz_code{code}"
            simulate_model(ROOT / "benches/sweeps/tau_model.sp",
                           dict(values, maltau_clock=clock, maltau_code=code,
                                maltau_stop=f"{5 / clock + 3 * nominal:.6g}"), run, header)
            tau = sweep_decay(run / "decay.txt", clock)
            lines.append(f"model,{corner},{clock_mhz:g},{code},{tau * 1e6:.6g},{nominal * 1e6:.6g}")
            worst = max(worst, abs(tau / nominal - 1) * 100, key=abs)
        # signoff takes no dot in a figure's name, so 12.5 MHz prints as 12p5mhz
        figures[f"tau_against_nominal_{clock_mhz:g}mhz_max_pct".replace(".", "p")] = worst
    (folder / "tau_model.csv").write_text("\n".join(lines) + "\n")
    return figures


def table(sweeps, run, out):
    """One CSV of the model sweeps of each corner with the tau bench's transistor points beside them."""
    lines = [TABLE_HEADER]
    corners = sorted(path.name for path in Path(sweeps).iterdir() if (path / "tau_model.csv").is_file()) \
        if Path(sweeps).is_dir() else []
    if not corners:
        raise ModelError(f"no model sweep under {sweeps}")
    for corner in corners:
        text = (Path(sweeps) / corner / "tau_model.csv").read_text().splitlines()
        if not text or text[0] != TABLE_HEADER:
            raise ModelError(f"{sweeps}/{corner}/tau_model.csv has no header {TABLE_HEADER}")
        lines += text[1:]
        record = Path(run) / "tau" / corner / "tau.txt"
        for code, tau in sorted(decay_taus(record).items()):
            lines.append(f"transistor,{corner},100,{code},{tau * 1e6:.6g},{post.nominal_tau(code, 1e-8) * 1e6:.6g}")
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


def signoff_environment(names=("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")):
    try:
        return [os.environ[name] for name in names]
    except KeyError as error:
        raise ModelError(f"{error.args[0]} is not set; this runs as a command bench of signoff") from error


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["table"] and len(argv) == 4:
            table(*argv[1:])
            return 0
        if argv == ["sweep"]:
            figures = sweep(*signoff_environment(("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")))
        elif not argv:
            figures = bench(*signoff_environment())
        else:
            raise ModelError(f"unknown arguments {argv}")
    except (kit.SimulationError, ModelError, fit.FitError, waveform.WaveformError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    post.print_figures(figures)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
