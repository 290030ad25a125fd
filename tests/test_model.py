import numpy as np
import pytest

from maltau import model

PERIOD = 10e-9
VREF = 0.4


def core_record(c_int=3.3e-12, c_s=310e-15, offset=2e-3, current=3e-6, charge_current=40e-6,
                event=True, sign=1):
    """A core record whose vint holds one value a period, with a known C_int, C_s and offset."""
    step = 0.1e-9
    time = np.arange(0, 3e-6, step)
    period_index = np.floor(time / PERIOD).astype(int)
    phase = (time % PERIOD) / PERIOD
    phi1 = np.where(phase < 0.45, 1.8, 0.0)
    phi2e = np.where((phase > 0.5) & (phase < 0.85) & (time < 2.5e-6), 1.8, 0.0)

    fast = c_int / (c_int + c_s)
    slow = c_int / (c_int + c_s / 15)
    excursion = np.zeros(300)
    for n in range(1, 300):
        if n < 160:
            excursion[n] = 0
        elif n < 220:
            excursion[n] = fast * excursion[n - 1] + sign * current * PERIOD / c_s * (1 - fast)
        elif n < 250:
            excursion[n] = fast * excursion[n - 1]
        else:
            excursion[n] = slow * excursion[n - 1]
        if event and n == 271:
            excursion[n] += charge_current * 10e-9 / c_int
    vint = VREF + offset + excursion[period_index]

    injected = np.where((time >= 1.6e-6) & (time < 2.2e-6), current, 0.0)
    if event:
        injected = injected + np.where((time >= 2.7e-6) & (time < 2.71e-6), charge_current, 0.0)
    columns = {"v(vint)": vint, "v(syn)": np.full_like(time, VREF), "v(vref)": np.full_like(time, VREF),
               "v(phi1)": phi1, "v(phi2e_3)": phi2e, "i(vmeter)": injected}
    return time, columns


def test_core_parameters_known_answer():
    time, columns = core_record()
    found = model.core_parameters(time, columns)
    assert found["c_int"] == pytest.approx(3.3e-12, rel=0.01)
    assert found["c_s"] == pytest.approx(310e-15, rel=0.01)
    assert found["offset"] == pytest.approx(2e-3, abs=0.05e-3)
    assert found["period"] == pytest.approx(PERIOD, rel=1e-6)


def test_core_parameters_follow_each_capacitor():
    time, columns = core_record(c_int=1.6e-12, c_s=620e-15, offset=-3e-3)
    found = model.core_parameters(time, columns)
    assert found["c_int"] == pytest.approx(1.6e-12, rel=0.01)
    assert found["c_s"] == pytest.approx(620e-15, rel=0.01)
    assert found["offset"] == pytest.approx(-3e-3, abs=0.05e-3)


def test_core_parameters_refuse_a_record_without_event():
    time, columns = core_record(event=False)
    with pytest.raises(model.ModelError):
        model.core_parameters(time, columns)


def test_core_parameters_refuse_a_falling_vint():
    time, columns = core_record(sign=-1)
    with pytest.raises(model.ModelError):
        model.core_parameters(time, columns)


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
