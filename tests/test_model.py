import numpy as np
import pytest

from maltau import model

PERIOD = 10e-9
STEP = 0.1e-9
VREF = 0.4
VDD = 1.8
C_S = {1: 21e-15, 2: 40e-15, 4: 83e-15, 8: 158e-15}
OFFSETS = {15: 1e-3, 8: 2e-3, 4: -1e-3, 2: 0.5e-3, 1: 3e-3}


def window(time, start, stop, level):
    return np.where((time >= start) & (time < stop), level, 0.0)


def core_record(c_int=3.3e-12, c_s=C_S, offsets=OFFSETS, codes=(8, 4, 2, 1), event=True, held=True, sign=1):
    """A core record that follows the per-cycle law exactly, with known C_int, C_s and rests.

    Code 15 for 60 periods, then 45 periods at each code in turn. Each section
    rests, takes a 40 uA step and holds 0.2 uA per unit, or at code 1 (with
    event) takes a 400 fC event and holds 0.23 uA after 20 quiet periods.
    """
    time = np.arange(0, 2.6e-6, STEP)
    starts = [(15, 0)] + [(code, 60 + 45 * index) for index, code in enumerate(codes)]
    current = np.zeros_like(time)
    pins = np.full(time.shape, 15)
    for code, first in starts[1:]:
        begin = first * PERIOD
        pins[time >= begin - 3e-9] = code
        step = begin + 22 * PERIOD
        if code == 1 and event:
            current += window(time, step, step + 10e-9, 40e-6)
            if held:
                current += window(time, begin + 43 * PERIOD, 2.6e-6, 0.23e-6)
        else:
            current += window(time, step, step + 8e-9, 40e-6)
            if held:
                current += window(time, step + 8e-9, begin + 44 * PERIOD, 0.2e-6 * code)
            current += window(time, begin + 44 * PERIOD, begin + 44 * PERIOD + 8e-9, -40e-6)

    # per-cycle law: charge in at the start of a cycle, shared with the bank at mid-cycle
    cycles = len(time) // round(PERIOD / STEP)
    per_cycle = round(PERIOD / STEP)
    charge = current[:cycles * per_cycle].reshape(cycles, per_cycle).sum(axis=1) * STEP
    code_of = pins[::per_cycle][:cycles]
    state, before, after = 0.0, np.zeros(cycles), np.zeros(cycles)
    for n in range(cycles):
        share = sum(value for bit, value in c_s.items() if code_of[n] & bit)
        before[n] = state + charge[n] / c_int
        after[n] = before[n] * c_int / (c_int + share)
        state = after[n]
    index = np.minimum(np.arange(len(time)) // per_cycle, cycles - 1)
    phase = (time % PERIOD) / PERIOD
    excursion = np.where(phase < 0.5, before[index], after[index])
    offset = np.array([offsets[code] for code in code_of])[index]
    vint = VREF + offset + sign * excursion

    columns = {"v(vint)": vint, "v(syn)": np.full_like(time, VREF), "v(vref)": np.full_like(time, VREF),
               "v(phi1)": np.where(phase < 0.45, VDD, 0.0), "i(vmeter)": current}
    latched = code_of[index]
    for bit in range(4):
        columns[f"v(phi2e_{bit})"] = np.where((phase > 0.5) & (phase < 0.85) & (latched & (1 << bit) > 0), VDD, 0.0)
        columns[f"v(code_{bit})"] = np.where(pins & (1 << bit), VDD, 0.0)
    return time, columns


def test_core_parameters_known_answer():
    time, columns = core_record()
    found = model.core_parameters(time, columns)
    assert found["c_int"] == pytest.approx(3.3e-12, rel=0.01)
    for code, value in C_S.items():
        assert found["c_s"][code] == pytest.approx(value, rel=0.005)
        assert found["offsets"][code] == pytest.approx(OFFSETS[code], abs=0.05e-3)
    assert found["offset"] == pytest.approx(np.mean([OFFSETS[code] for code in C_S]), abs=0.05e-3)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-6)


@pytest.mark.parametrize("c_s, codes", [
    ({1: 19e-15, 2: 42e-15, 4: 79e-15, 8: 166e-15}, (2, 8, 4, 1)),
    ({1: 22e-15, 2: 39e-15, 4: 84e-15, 8: 157e-15}, (4, 2, 8, 1)),
])
def test_core_parameters_keep_each_bit_apart(c_s, codes):
    time, columns = core_record(c_int=3.1e-12, c_s=c_s, codes=codes)
    found = model.core_parameters(time, columns)
    assert found["c_int"] == pytest.approx(3.1e-12, rel=0.01)
    for code, value in c_s.items():
        assert found["c_s"][code] == pytest.approx(value, rel=0.005)


def test_core_parameters_refuse_steps_far_from_the_circuit():
    # code 1 switching eight units' worth leaves the held level far from the step
    time, columns = core_record(c_s={1: 160e-15, 2: 84e-15, 4: 39e-15, 8: 22e-15}, codes=(2, 8, 4, 1))
    with pytest.raises(model.ModelError, match="moved"):
        model.core_parameters(time, columns)


def test_core_parameters_refuse_a_record_without_event():
    time, columns = core_record(event=False)
    with pytest.raises(model.ModelError, match="event"):
        model.core_parameters(time, columns)


def test_core_parameters_refuse_a_missing_code():
    time, columns = core_record(codes=(8, 4, 1))
    with pytest.raises(model.ModelError, match=r"codes \[2\]"):
        model.core_parameters(time, columns)


def test_core_parameters_refuse_a_record_without_held_current():
    time, columns = core_record(held=False)
    with pytest.raises(model.ModelError, match="held current"):
        model.core_parameters(time, columns)


def test_core_parameters_refuse_a_falling_vint():
    time, columns = core_record(sign=-1)
    with pytest.raises(model.ModelError):
        model.core_parameters(time, columns)


def test_core_parameters_refuse_a_cut_record():
    time, columns = core_record()
    keep = time < 2.3e-6
    with pytest.raises(model.ModelError):
        model.core_parameters(time[keep], {name: value[keep] for name, value in columns.items()})


def test_model_tau_keeps_the_per_cycle_law():
    assert model.model_tau(1.0, np.e - 1, 1e8) == pytest.approx(PERIOD)
    assert model.model_tau(3.2e-12, 20e-15, 1e8) == pytest.approx(1.605e-6, rel=1e-3)


@pytest.mark.parametrize("model_taus, transistor_taus, worst, code", [
    ({1: 1.05, 4: 1.0, 15: 0.98}, {1: 1.0, 4: 1.0, 15: 1.0}, 5.0, 1),
    ({1: 0.98, 4: 1.0, 15: 1.05}, {1: 1.0, 4: 1.0, 15: 1.0}, 5.0, 15),
    ({1: 1.0, 4: 0.94, 15: 1.03}, {1: 1.0, 4: 1.0, 15: 1.0}, 6.0, 4),
])
def test_worst_difference_takes_the_largest_magnitude(model_taus, transistor_taus, worst, code):
    assert model.worst_difference(model_taus, transistor_taus) == pytest.approx((worst, code))


def test_worst_difference_is_against_the_transistors():
    # 2 against 1 is +100 %, not -50 %
    assert model.worst_difference({1: 2.0}, {1: 1.0})[0] == pytest.approx(100)


def test_worst_difference_refuses_unequal_codes():
    with pytest.raises(model.ModelError):
        model.worst_difference({1: 1.0, 4: 1.0}, {1: 1.0, 15: 1.0})
    with pytest.raises(model.ModelError):
        model.worst_difference({}, {})


def test_printed_reads_one_figure():
    text = "gm_us = 4.125\noffset_na = -12.5\n"
    assert model.printed(text, "gm_us") == pytest.approx(4.125)
    assert model.printed(text, "offset_na") == pytest.approx(-12.5)


@pytest.mark.parametrize("text", ["", "gm_us = \n", "gm_us = fast\n", "gm_us = 1\ngm_us = 2\n",
                                  "gm_us = nan\n", "gm_us_max = 3\n"])
def test_printed_refuses_a_missing_or_garbled_figure(text):
    with pytest.raises(model.ModelError):
        model.printed(text, "gm_us")


def test_compose_replaces_the_cells(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title line\n.include spice/maltau_gm.spice\n.include benches/x.spice\nvdd vdd 0 1\n")
    text = model.compose(deck, ["/h.spice", "/n.spice"], [("maltau_code", 4)])
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1:4] == [".include /h.spice", ".include /n.spice", ".param maltau_code=4"]
    assert ".include spice/maltau_gm.spice" not in lines
    assert ".include benches/x.spice" in lines


def test_parameter_figures_give_the_weight_per_charge():
    values = {"maltau_c_int": 3.2e-12, "maltau_offset": 1e-3, "maltau_gain": 500.0, "maltau_gm_ota": 600e-6,
              "maltau_i_supply": 360e-6, "maltau_g_m": 4e-6, "maltau_i_rest": 20e-9,
              "maltau_i_stand": 480e-9,
              "maltau_c_s1": 20e-15, "maltau_c_s2": 41e-15, "maltau_c_s4": 82e-15, "maltau_c_s8": 166e-15}
    figures = model.parameter_figures(values, {})
    assert figures["weight_ua_per_pc"] == pytest.approx(1.25)
    assert figures["c_s_code15_ff"] == pytest.approx(309)
    assert figures["c_s_code8_ff"] == pytest.approx(166)
    assert figures["supply_ua"] == pytest.approx(360)
    assert figures["i_rest_na"] == pytest.approx(20)
    assert figures["i_stand_na"] == pytest.approx(480)
