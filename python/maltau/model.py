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
BANK_CODE = 15  # code of the charge-per-cycle run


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

CORE_COLUMNS = ["v(vint)", "v(syn)", "v(vref)", "v(phi1)", "v(phi2e_3)", "i(vmeter)"]


def current_windows(time, current):
    """Times of the DC step and of the event in the injected current.

    The DC part lies between 0.5 and 10 uA; the event is above 20 uA.
    """
    event = current > 20e-6
    if not event.any():
        raise ModelError("the injected current has no event")
    event_times = time[event]
    # the event's own edges pass through the DC range, so only time before it counts
    steady = (current > 0.5e-6) & (current < 10e-6) & (time < event_times[0] - 1e-9)
    if not steady.any():
        raise ModelError("the injected current has no DC step before the event")
    steady_times = time[steady]
    return (steady_times[0], steady_times[-1]), (event_times[0], event_times[-1])


def core_parameters(time, columns, window=30):
    """C_int, the bank's C_s at the run's code and the rest offset from a core record.

    C_s is the change of the bank's charge per cycle (I T) over the change of
    vint - syn where the syn-side switch opens, between the rest and a DC
    current; both are the asymptotes of their windows. The offset is the mean
    of vint over the periods of the rest window, against vref. C_int is the
    charge of one event over the step of vint, each side of the event fitted
    by a polynomial of the strobes at the end of phi1 and taken at the event's
    charge centre.
    """
    current = columns["i(vmeter)"]
    (step_start, step_end), (event_start, event_end) = current_windows(time, current)

    # CHARGE PER CYCLE
    opens, sampled = fit.strobe(time, columns["v(phi2e_3)"],
                                {"across": columns["v(vint)"] - columns["v(syn)"]}, lead=0.1e-9)
    period = float(np.median(np.diff(opens)))
    across = sampled["across"]
    resting = np.flatnonzero(opens < step_start)[-window:]
    driven = np.flatnonzero((opens > step_start + period) & (opens < step_end))
    if len(resting) < window or len(driven) < window:
        raise ModelError("too few cycles at rest or under the DC current")
    ratio = post.UNIT_RATIO / (post.UNIT_RATIO + BANK_CODE)
    rest_across = fit.asymptote(across[resting], ratio)
    _, driven_across, _ = fit.decay(opens[driven], across[driven], period)
    inside = (time > step_start + period) & (time < step_end)
    step_current = float(np.mean(current[inside]))
    if driven_across - rest_across <= 0:
        raise ModelError("vint - syn did not rise under the DC current")
    c_s = step_current * period / (driven_across - rest_across)

    # REST OFFSET
    means = equation.means_between(time, columns["v(vint)"], opens[resting])
    reference = equation.means_between(time, columns["v(vref)"], opens[resting])
    offset = float(np.mean(means) - np.mean(reference))

    # C_INT
    ends, values = fit.strobe(time, columns["v(phi1)"], {"vint": columns["v(vint)"]})
    values = values["vint"]
    before = (ends < event_start) & (ends > event_start - 15 * period)
    after = (ends > event_end + 3 * period) & (ends < event_end + 20 * period)
    if np.count_nonzero(before) < 10 or np.count_nonzero(after) < 10:
        raise ModelError("too few strobes around the event")
    inside = (time > event_start - 2e-9) & (time < event_end + 2e-9)
    integral = equation.running_integral(time[inside], current[inside])
    charge = integral[-1]
    centre = equation.running_integral(time[inside], time[inside] * current[inside])[-1] / charge
    level_before = np.polyval(np.polyfit(ends[before] - centre, values[before], 1), 0)
    level_after = np.polyval(np.polyfit(ends[after] - centre, values[after], 2), 0)
    if level_after - level_before <= 0:
        raise ModelError("vint did not step up at the event")
    c_int = charge / (level_after - level_before)
    return {"c_int": c_int, "c_s": c_s, "offset": offset, "period": period}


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
    """The model's parameters from the block runs of the core and of maltau_gm."""
    kit.simulate(compose(ROOT / "benches/model/core.sp", cells), folder / "core")
    time, columns = waveform.read(folder / "core" / "core.txt", CORE_COLUMNS)
    core = core_parameters(time, columns)
    gm_log = kit.simulate(compose(ROOT / "benches/blocks/gm_dc.sp", cells), folder / "gm")
    return {"maltau_clock": 1 / core["period"], "maltau_c_int": core["c_int"],
            "maltau_c_unit": core["c_s"] / BANK_CODE, "maltau_offset": core["offset"],
            "maltau_g_m": printed(gm_log, "gm_us") * 1e-6, "maltau_i_rest": printed(gm_log, "offset_na") * 1e-9}


def parameter_figures(values):
    return {"c_int_pf": values["maltau_c_int"] * 1e12, "c_unit_ff": values["maltau_c_unit"] * 1e15,
            "offset_mv": values["maltau_offset"] * 1e3, "g_m_us": values["maltau_g_m"] * 1e6,
            "i_rest_na": values["maltau_i_rest"] * 1e9}


def simulate_model(deck, values, folder, header):
    if not OSDI.is_file():
        raise ModelError(f"{OSDI} is missing: run make model")
    params = [(name, f"{value:.6g}" if isinstance(value, float) else value) for name, value in values.items()]
    includes = [header, ROOT / "model/maltau.spice"]
    kit.simulate(compose(deck, includes, params), folder, init=[f"osdi {OSDI}"])


def bench(folder, header, netlist):
    folder = Path(folder)
    cells = [header, netlist]
    values = parameters(folder, cells)
    figures = parameter_figures(values)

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
    values = parameters(folder, [header, netlist])
    lines = [TABLE_HEADER]
    figures = parameter_figures(values)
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
