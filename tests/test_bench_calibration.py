"""Each bench deck measured on networks with a known answer, and on deliberately wrong twins."""

import math
import re
from types import SimpleNamespace

import pytest

from bench_calibration import (BENCHES, DB_TOLERANCE, RELATIVE_TOLERANCE, BenchError, close_enough, figures, measure,
                               prepare, without_dut)
from conftest import calibration_rows

Z0 = 50
LOAD = 50e-15
PIN_LINE = "let pin_dbm = 10*log10(ain^2/(8*100)/1e-3)"


def db(value):
    return 20 * math.log10(abs(value))


def sweep(low, high):
    """The decks' grid, 100 points a decade from 0.1 GHz."""
    points = [1e8 * 10 ** (k / 100) for k in range(301)]
    return [f for f in points if low * 0.9999 <= f <= high * 1.0001]


def s_parameters(y11, y12, y21, y22):
    """S of one side from its Y, against 50 ohm; the differential S against 100 ohm is the same."""
    a11, a12, a21, a22 = (y * Z0 for y in (y11, y12, y21, y22))
    d = (1 + a11) * (1 + a22) - a12 * a21
    return ((1 - a11) * (1 + a22) + a12 * a21) / d, -2 * a12 / d, -2 * a21 / d, ((1 + a11) * (1 - a22) + a12 * a21) / d


def reflection(y):
    return (1 - Z0 * y) / (1 + Z0 * y)


# Shunt feedback per side: gm 40 mS, RF 500 ohm, RL 100 ohm, and the 50 fF bench load
def feedback(f):
    gm, rf, rl = 40e-3, 500, 100
    return 1 / rf, -1 / rf, gm - 1 / rf, 1 / rf + 1 / rl + 2j * math.pi * f * LOAD


# Series 50 ohm per side, 1 kohm from the input to VSS
def series(f):
    return 1 / 50 + 1 / 1000, -1 / 50, -1 / 50, 1 / 50 + 2j * math.pi * f * LOAD


def worst(figure, network, low, high):
    return max(db(figure(*network(f))) for f in sweep(low, high))


def operating_reflection(y11, y12, y21, y22):
    return reflection(y11 - y12 * y21 / y22)


def s11(*y):
    return s_parameters(*y)[0]


def s12(*y):
    return s_parameters(*y)[1]


def s21(*y):
    return s_parameters(*y)[2]


def s22(*y):
    return s_parameters(*y)[3]


# 1.2 V over 600 ohm, plus the 100 uA reference that the sink draws through VDD
IDD_MA = 1.2 / 600 * 1e3 + 0.1

# 10 mS into 1 kohm and 50 + 50 fF: pole at 1.5915 GHz, -3 dB against the gain at 0.1 GHz
POLE = 1 / (2 * math.pi * 1e3 * 100e-15)
RC_GAIN_DB = db(10e-3 * 1e3 / (1 + 1j * 1e9 / POLE))
RC_BW_GHZ = POLE * math.sqrt(10 ** 0.3 * (1 + (1e8 / POLE) ** 2) - 1) / 1e9

# Rollett K from Y: (2 g11 g22 - Re y12 y21) / |y12 y21| = 1 + 2 * 50 / 1000
K_SERIES = 1.1


# Rollett K on the grid of the sparam and cm decks

def k_sweep():
    """ngspice spreads the 370 points of dec 100 evenly from 10 MHz to 50 GHz, so they miss the decades."""
    return [1e7 * 5000 ** (k / 369) for k in range(370)]


def rollett(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def closed_form_k(g11, g22, y12, y21):
    """K from Y where y12 and y21 are real."""
    return (2 * g11 * g22 - y12 * y21) / abs(y12 * y21)


def rollett_with_s12_squared(s11, s12, s21, s22):
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12) ** 2)


def rollett_with_s12_read_as_s21(s11, s12, s21, s22):
    return rollett(s11, s12, s12, s22)


def rollett_sweep(network, figure=rollett):
    return [figure(*s_parameters(*network(f))) for f in k_sweep()]


def k_min(network, figure=rollett):
    return min(rollett_sweep(network, figure))


def k_max(network):
    return max(rollett_sweep(network))


def k_min_ghz(network):
    values = rollett_sweep(network)
    return k_sweep()[values.index(min(values))] / 1e9


def j_omega(f):
    return 2j * math.pi * f


# Per side: 50 ohm at the input; 500 ohm and 200 ohm + 1 pF at the output; 50 mS forward, +1 mS reverse
def below_one(f):
    branch = 1 / (200 + 1 / (j_omega(f) * 1e-12))
    return 1 / 50, 1e-3, 50e-3, 1 / 500 + branch + j_omega(f) * LOAD


# Per side: 200 ohm and 100 ohm + 5 nH at the input; 125 ohm at the output; 40 mS forward, -4 mS reverse
def above_one(f):
    branch = 1 / (100 + j_omega(f) * 5e-9)
    return 1 / 200 + branch, -4e-3, 40e-3, 1 / 125 + j_omega(f) * LOAD


# Symmetric networks as (own side, other side) blocks of Y. A differential port of 50 ohm per side
# sees own - other against 50 ohm, and a common-mode port of 25 ohm sees 2 (own + other) against 25 ohm,
# which is own + other against 50 ohm.
def cross_coupled_below_one(f):
    trap = 1 / (100 + 1 / (j_omega(f) * 2.8e-12 + 1 / (j_omega(f) * 1e-9)))
    own = (1 / 100 + trap, 0, 40e-3, 1 / 200 + 1 / 400 + j_omega(f) * LOAD)
    other = (0, 2e-3, 0, -1 / 400)
    return own, other


def cross_coupled_above_one(f):
    branch = 1 / (100 + j_omega(f) * 5e-9)
    own = (1 / 100 + branch, 0, 40e-3, 1 / 200 + 1 / 400 + j_omega(f) * LOAD)
    other = (0, 1e-3, 0, -1 / 400)
    return own, other


CROSS_COUPLED = [pytest.param("cross_coupled_below_one.spice", cross_coupled_below_one, id="below_one"),
                 pytest.param("cross_coupled_above_one.spice", cross_coupled_above_one, id="above_one")]


def differential(halves):
    def network(f):
        own, other = halves(f)
        return tuple(mine - theirs for mine, theirs in zip(own, other))
    return network


def common(halves):
    def network(f):
        own, other = halves(f)
        return tuple(mine + theirs for mine, theirs in zip(own, other))
    return network


def open_gain_db(network, f=1e9):
    y11, y12, y21, y22 = network(f)
    return db(-y21 / y22)


def noise_figure_db(temp, reference=290):
    """L pad of 50 ohm series and 100 ohm shunt from a 50 ohm source, per side:
    F = 1 + (T / T0) (Rs / Rsrc + (Rs + Rsrc)^2 / (Rp Rsrc)) = 1 + 3 T / T0; the 50 fF load cancels out."""
    return 10 * math.log10(1 + 3 * (temp + 273.15) / reference)


def iip3_dbm(g1=0.02, g3=0.1, volts=28.28e-3):
    """Cubic i = g1 vd + g3 vd^3 with the input matched, so vd = vs / 2 and P = vd^2 / 200 at the tone.
    IM3 = 3/4 g3 A^3 against g1 A gives A^2 = 4/3 g1 / g3; the two-tone compression 9/4 g3 A^2 / g1 is kept."""
    amplitude = volts / 2
    ideal = 10 * math.log10(4 / 3 * g1 / g3 / 200 / 1e-3)
    return ideal + 10 * math.log10(1 - 9 / 4 * g3 / g1 * amplitude ** 2)


class Calibration:
    """Measures on a network and judges each figure, recording the values for the run's summary."""

    def __init__(self, record_property):
        self.record_property = record_property
        self.network = None

    def measure(self, bench, network, temp=27, patches=()):
        self.network = network.removesuffix(".spice") + (f" at {temp} C" if temp != 27 else "")
        return measure(bench, network, temp, patches)

    def record(self, name, measured, hand, expected, held):
        self.record_property("calibration", {"network": self.network, "figure": name, "measured": measured,
                                             "hand": hand, "expected": expected, "held": held})
        assert held, f"{self.network}: {name} = {measured:.4g} against a hand {hand:.4g}, expected {expected}"

    def lands(self, name, measured, hand):
        self.record(name, measured, hand, f"within {tolerance(name)}", close_enough(name, measured, hand))

    def misses(self, name, measured, hand):
        self.record(name, measured, hand, f"off by over {tolerance(name)}", not close_enough(name, measured, hand))


def tolerance(name):
    return f"{DB_TOLERANCE:g} dB" if re.search(r"_db[a-z]*$", name) else f"{RELATIVE_TOLERANCE:.0%}"


@pytest.fixture
def calibration(record_property):
    return Calibration(record_property)


# Known answers

def test_supply_current(calibration):
    calibration.lands("idd_ma", calibration.measure("dc", "supply_load.spice")["idd_ma"], IDD_MA)


def test_gain_and_bandwidth(calibration):
    found = calibration.measure("ac", "rc_amplifier.spice")
    calibration.lands("gain_db", found["gain_db"], RC_GAIN_DB)
    calibration.lands("bw_ghz", found["bw_ghz"], RC_BW_GHZ)


def test_input_match_in_both_terminations(calibration):
    found = calibration.measure("ac", "shunt_feedback.spice")
    operating = worst(operating_reflection, feedback, 1e8, 2e9)
    terminated = worst(s11, feedback, 1e8, 2e9)
    assert abs(operating - terminated) > 3
    calibration.lands("s11_db", found["s11_db"], operating)
    calibration.lands("s11_term_db", found["s11_term_db"], terminated)
    calibration.lands("s12_db", found["s12_db"], worst(s12, feedback, 1e8, 1e10))


def test_isolation_of_a_series_resistor(calibration):
    found = calibration.measure("ac", "series_resistor.spice")
    calibration.lands("s12_db", found["s12_db"], worst(s12, series, 1e8, 1e10))


def test_hand_rollett_agrees_with_the_closed_forms():
    # at frequencies where every branch is open or shorted
    def k_at(network, f):
        return rollett(*s_parameters(*network(f)))

    assert round(k_min(feedback), 3) == 1.632
    assert k_min(feedback) == pytest.approx(closed_form_k(1 / 500, 1 / 500 + 1 / 100, -1 / 500, 40e-3 - 1 / 500))
    assert k_min(series) == pytest.approx(K_SERIES)
    assert k_at(below_one, 1e3) == pytest.approx(closed_form_k(1 / 50, 1 / 500, 1e-3, 50e-3))
    assert k_at(above_one, 1e13) == pytest.approx(closed_form_k(1 / 200, 1 / 125, -4e-3, 40e-3))
    for f in (1e3, 1e13):
        assert k_at(common(cross_coupled_below_one), f) == pytest.approx(closed_form_k(2 / 100, 1 / 200, 2e-3, 40e-3))
        assert k_at(differential(cross_coupled_below_one), f) == pytest.approx(
            closed_form_k(2 / 100, 1 / 200 + 2 / 400, -2e-3, 40e-3))
    assert k_at(common(cross_coupled_above_one), 1e13) == pytest.approx(closed_form_k(1 / 100, 1 / 200, 1e-3, 40e-3))
    assert k_at(differential(cross_coupled_above_one), 1e13) == pytest.approx(
        closed_form_k(1 / 100, 1 / 200 + 2 / 400, -1e-3, 40e-3))


def test_stability_of_a_non_reciprocal_network_below_one(calibration):
    found = calibration.measure("sparam", "nonreciprocal_below_one.spice")
    calibration.lands("k_min", found["k_min"], k_min(below_one))


def test_stability_of_a_non_reciprocal_network_above_one(calibration):
    found = calibration.measure("sparam", "nonreciprocal_above_one.spice")
    calibration.lands("k_min", found["k_min"], k_min(above_one))


def test_stability_of_the_shunt_feedback_network(calibration):
    found = calibration.measure("sparam", "shunt_feedback.spice")
    calibration.lands("k_min", found["k_min"], k_min(feedback))


@pytest.mark.parametrize("network,halves", CROSS_COUPLED)
def test_stability_of_the_differential_mode_of_a_cross_coupled_network(calibration, network, halves):
    found = calibration.measure("sparam", network)
    calibration.lands("k_min", found["k_min"], k_min(differential(halves)))


@pytest.mark.parametrize("network,halves", CROSS_COUPLED)
def test_common_mode_of_a_cross_coupled_network(calibration, network, halves):
    found = calibration.measure("cm", network)
    hand = common(halves)
    calibration.lands("k_min", found["k_min"], k_min(hand))
    calibration.lands("k_min_ghz", found["k_min_ghz"], k_min_ghz(hand))
    calibration.lands("gain_db", found["gain_db"], open_gain_db(hand))


def test_hand_minima_lie_on_both_sides_of_one_at_both_ends_and_inside():
    assert k_min(below_one) < 1 < k_min(above_one)
    assert k_min_ghz(below_one) == pytest.approx(0.01) and k_min_ghz(above_one) == pytest.approx(50)
    assert k_min(common(cross_coupled_below_one)) < 1 < k_min(common(cross_coupled_above_one))
    assert 1 < k_min_ghz(common(cross_coupled_below_one)) < 10
    assert k_min_ghz(common(cross_coupled_above_one)) == pytest.approx(50)


def test_stability_of_a_reciprocal_series_resistor_just_above_one(calibration):
    found = calibration.measure("sparam", "series_resistor.spice")
    calibration.lands("k_min", found["k_min"], K_SERIES)
    calibration.lands("s11_term_db", found["s11_term_db"], worst(s11, series, 1e8, 2e9))


def test_stability_bench_reflection_of_the_terminated_two_port(calibration):
    found = calibration.measure("sparam", "shunt_feedback.spice")
    calibration.lands("s11_term_db", found["s11_term_db"], worst(s11, feedback, 1e8, 2e9))


@pytest.mark.parametrize("temp", [27, 85])
def test_noise_figure_of_an_attenuator(calibration, temp):
    found = calibration.measure("noise", "attenuator.spice", temp)
    calibration.lands("nf_db", found["nf_db"], noise_figure_db(temp))


def test_iip3_of_a_cubic(calibration):
    calibration.lands("iip3_dbm", calibration.measure("ip3", "cubic.spice")["iip3_dbm"], iip3_dbm())


def test_iip3_floor_of_a_linear_network(calibration):
    found = calibration.measure("ip3", "shunt_feedback.spice")["iip3_dbm"]
    calibration.record("iip3_dbm", found, 40, "above the hand value", found > 40)


# Deliberately wrong twins must miss

def test_noise_figure_referred_to_the_circuit_temperature_misses(calibration):
    twin = [("let t0 = 290", "let t0 = 358.15")]
    found = calibration.measure("noise", "attenuator.spice", 85, twin)["nf_db"]
    calibration.lands("nf_db", found, noise_figure_db(85, 358.15))
    calibration.misses("nf_db", found, noise_figure_db(85))


def test_noise_figure_referred_to_300_kelvin_moves_by_the_hand_amount(calibration):
    # A 300 K reference can shift NF by 10 log10(300/290) = 0.147 dB at most, inside the 0.2 dB tolerance.
    found = calibration.measure("noise", "attenuator.spice", 85, [("let t0 = 290", "let t0 = 300")])["nf_db"]
    calibration.record("nf_db", found, noise_figure_db(85, 300), "within 0.01 dB",
                       abs(found - noise_figure_db(85, 300)) < 0.01)
    calibration.record("nf_db", found, noise_figure_db(85), "over 0.1 dB below",
                       noise_figure_db(85) - found > 0.1)


def test_input_match_read_from_the_terminated_two_port_misses(calibration):
    twin = [("let s11db = db(mag(2*(v(bp)-v(bn))/v(src) - 1) + 1e-20)", "let s11db = db(mag(ac1.s11) + 1e-20)")]
    found = calibration.measure("ac", "shunt_feedback.spice", patches=twin)["s11_db"]
    calibration.misses("s11_db", found, worst(operating_reflection, feedback, 1e8, 2e9))


def test_reflection_at_the_swapped_port_misses(calibration):
    twin = [("let s11term = db(mag(ac1.s11) + 1e-20)", "let s11term = db(mag(s22) + 1e-20)")]
    found = calibration.measure("ac", "shunt_feedback.spice", patches=twin)["s11_term_db"]
    calibration.lands("s11_term_db", found, worst(s22, feedback, 1e8, 2e9))
    calibration.misses("s11_term_db", found, worst(s11, feedback, 1e8, 2e9))


def test_isolation_at_the_swapped_port_misses(calibration):
    twin = [("let s12db = db(mag(s12) + 1e-20)", "let s12db = db(mag(ac1.s21) + 1e-20)")]
    found = calibration.measure("ac", "shunt_feedback.spice", patches=twin)["s12_db"]
    calibration.lands("s12_db", found, worst(s21, feedback, 1e8, 1e10))
    calibration.misses("s12_db", found, worst(s12, feedback, 1e8, 1e10))


K_NETWORKS = [pytest.param("nonreciprocal_below_one.spice", below_one, id="below_one"),
              pytest.param("nonreciprocal_above_one.spice", above_one, id="above_one")]


@pytest.mark.parametrize("network,hand", K_NETWORKS)
def test_k_with_s12_squared_misses(calibration, network, hand):
    twin = [("2*mag(s12*s21)", "2*mag(s12)^2")]
    found = calibration.measure("sparam", network, patches=twin)["k_min"]
    calibration.lands("k_min", found, k_min(hand, rollett_with_s12_squared))
    calibration.misses("k_min", found, k_min(hand))


@pytest.mark.parametrize("network,hand", K_NETWORKS)
def test_k_with_the_port_2_drive_read_as_s21_misses(calibration, network, hand):
    twin = [("let s21 = ac1.s21", "let s21 = s12")]
    found = calibration.measure("sparam", network, patches=twin)["k_min"]
    calibration.lands("k_min", found, k_min(hand, rollett_with_s12_read_as_s21))
    calibration.misses("k_min", found, k_min(hand))


@pytest.mark.parametrize("network,hand", K_NETWORKS)
def test_k_with_s12_and_s21_both_swapped_is_unchanged(calibration, network, hand):
    # Rollett K is symmetric in S12 and S21, so a full swap is no error that K can show.
    twin = [("let s21 = ac1.s21", "let s21 = s12\nlet s12 = ac1.s21")]
    found = calibration.measure("sparam", network, patches=twin)["k_min"]
    calibration.lands("k_min", found, k_min(hand))


@pytest.mark.parametrize("network,hand", K_NETWORKS)
def test_k_maximum_in_place_of_the_minimum_misses(calibration, network, hand):
    found = calibration.measure("sparam", network, patches=[("vecmin(rollett)", "vecmax(rollett)")])["k_min"]
    calibration.lands("k_min", found, k_max(hand))
    calibration.misses("k_min", found, k_min(hand))


# Differential drive and read-out where the common mode is meant: the differential two-port
CM_AS_DIFFERENTIAL = [("En nn VSS IN VSS 1", "En nn VSS IN VSS -1"),
                      ("(v(bp)+v(bn))/v(src)", "(v(bp)-v(bn))/v(src)"),
                      ("(v(op)+v(on))/v(src)", "(v(op)-v(on))/v(src)"),
                      ("(v(op)+v(on))/v(rev)", "(v(op)-v(on))/v(rev)"),
                      ("(v(bp)+v(bn))/v(rev)", "(v(bp)-v(bn))/v(rev)"),
                      ("(v(outp)+v(outn))/(v(inp)+v(inn))", "(v(outp)-v(outn))/(v(inp)-v(inn))")]


@pytest.mark.parametrize("network,halves", CROSS_COUPLED)
def test_common_mode_bench_driven_differentially_misses(calibration, network, halves):
    found = calibration.measure("cm", network, patches=CM_AS_DIFFERENTIAL)
    calibration.lands("k_min", found["k_min"], k_min(differential(halves)))
    calibration.misses("k_min", found["k_min"], k_min(common(halves)))
    calibration.lands("gain_db", found["gain_db"], open_gain_db(differential(halves)))
    calibration.misses("gain_db", found["gain_db"], open_gain_db(common(halves)))


def test_iip3_with_the_tone_taken_twice_as_large_misses(calibration):
    twin = [(PIN_LINE, PIN_LINE.replace("ain^2", "(2*ain)^2"))]
    found = calibration.measure("ip3", "cubic.spice", patches=twin)["iip3_dbm"]
    calibration.lands("iip3_dbm", found, iip3_dbm() + 20 * math.log10(2))
    calibration.misses("iip3_dbm", found, iip3_dbm())


# Tolerances

@pytest.mark.parametrize("name,measured,hand,inside", [
    ("nf_db", 3.1999, 3.0, True),
    ("nf_db", 3.2001, 3.0, False),
    ("s11_db", -10.1999, -10.0, True),
    ("s11_db", -10.2001, -10.0, False),
    ("iip3_dbm", -0.2001, 0.0, False),
    ("bw_ghz", 2.0399, 2.0, True),
    ("bw_ghz", 2.0401, 2.0, False),
    ("idd_ma", 4.9001, 5.0, True),
    ("idd_ma", 4.8999, 5.0, False),
    ("k_min", 1.0201, 1.0, False),
])
def test_tolerance_edges(name, measured, hand, inside):
    assert close_enough(name, measured, hand) == inside


# Missing and garbled input

@pytest.mark.parametrize("log,words", [
    ("", "printed 0 times"),
    ("nf = 3.0\n", "printed 0 times"),
    ("nf_db = 3.0.1\n", "not a number"),
    ("nf_db = \n", "not a number"),
    ("nf_db = nan\n", "not a finite number"),
    ("nf_db = 3.0\nnf_db = 3.1\n", "printed 2 times"),
])
def test_garbled_log(log, words):
    with pytest.raises(BenchError, match=words):
        figures(log, ["nf_db"])


def test_missing_deck(tmp_path):
    with pytest.raises(BenchError, match="missing"):
        measure("dc", "supply_load.spice", deck=tmp_path / "tb_dc.spice")


def test_missing_network():
    with pytest.raises(BenchError, match="missing"):
        measure("dc", "nokit.spice")


def test_network_with_other_ports(tmp_path):
    network = tmp_path / "ports.spice"
    network.write_text(".subckt lna INP INN OUTP OUTN VDD VSS\nr1 VDD VSS 1k\n.ends\n")
    with pytest.raises(BenchError, match="has no .subckt lna"):
        prepare(BENCHES / "tb_dc.spice", network)


def test_ngspice_error_fails():
    with pytest.raises(BenchError, match="ngspice"):
        measure("dc", "broken.spice")


def test_failed_analysis_fails():
    # No signal reaches the outputs, so the gain is zero and db refuses it.
    with pytest.raises(BenchError, match="ngspice"):
        measure("ac", "supply_load.spice")


def test_deck_that_prints_nothing_fails():
    with pytest.raises(BenchError, match="idd_ma printed 0 times"):
        measure("dc", "supply_load.spice", patches=[("print idd_ma", "echo done")])


def test_twin_that_finds_nothing_to_change_fails():
    with pytest.raises(BenchError, match="0 times"):
        measure("noise", "attenuator.spice", patches=[("let t0 = 273", "let t0 = 300")])


# The decks as xschem writes them

DECKS = ["tb_dc", "tb_ac", "tb_noise", "tb_noise_parts", "tb_sparam", "tb_cm", "tb_ip3"]
SOURCES = {"tb_cm": ".subckt bench_cmport P N IN VSS"}


@pytest.mark.parametrize("name", DECKS)
def test_deck_reads_the_corner(name):
    text = (BENCHES / f"{name}.spice").read_text()
    assert re.search(r"(?m)^Vdd vdd GND \{vdd\}$", text)
    assert re.search(r"(?m)^Ibias ibias GND \{ibias\}$", text)
    assert not re.search(r"(?im)^\.(temp|lib|include)\b", text)
    assert not re.search(r"(?im)^\.param\b.*\b(vdd|ibias|temp)\s*=", text)
    assert re.search(r"(?m)^xdut inp inn outp outn ibias vdd GND lna$", text)


@pytest.mark.parametrize("name", DECKS)
def test_dut_copy_is_taken_out(name):
    kept = without_dut((BENCHES / f"{name}.spice").read_text())
    assert not re.search(r"(?im)^\.subckt lna\b", kept)
    assert not re.search(r"(?im)sg13_lv_|rppd|rhigh|cap_cmim", kept)
    source = SOURCES.get(name, ".subckt bench_balun IN P N VSS")
    assert re.search(rf"(?m)^{re.escape(source)}$", kept)


def test_cells_that_only_the_dut_calls_are_taken_out():
    deck = "\n".join([
        "* deck", "xdut a b c d e f 0 lna", "xsource s a b 0 bench_balun",
        ".subckt lna INP INN OUTP OUTN IBIAS VDD VSS", "x1 OUTP INP VSS lomprim_nmos4", ".ends",
        ".subckt lomprim_nmos4 D G S", "m1 D G S S nmos", ".ends",
        ".subckt bench_balun IN P N VSS", "xinner P N half", ".ends",
        ".subckt half A B", "r1 A B 50", ".ends", ".end"])
    kept = without_dut(deck)
    assert ".subckt lna" not in kept and "lomprim_nmos4" not in kept
    assert ".subckt bench_balun" in kept and ".subckt half" in kept


def test_deck_without_the_dut_fails():
    with pytest.raises(BenchError, match="instantiates no lna"):
        without_dut("* deck\nxsource s a b 0 bench_balun\n.end\n")


def test_common_mode_deck_drives_and_terminates_in_phase():
    text = (BENCHES / "tb_cm.spice").read_text()
    assert re.search(r"(?m)^xsource bp bn src GND bench_cmport$", text)
    assert re.search(r"(?m)^xport op on rev GND bench_cmport$", text)
    assert re.search(r"(?m)^xload outp outn GND bench_load$", text)
    assert re.search(r"(?m)^xwiring inp inn outp outn GND bench_wiring$", text)
    assert re.search(r"(?m)^\.param cwire_in=0 cwire_out=0$", text)
    part = re.search(r"(?ms)^\.subckt bench_cmport .*?^\.ends", text).group(0)
    assert re.findall(r"(?m)^E[pn] \S+ VSS IN VSS (\S+)$", part) == ["1", "1"]
    assert re.findall(r"(?m)^R[pn] \S+ [PN] (\S+)", part) == ["50", "50"]


def test_common_mode_bench_on_a_network_without_reverse_transmission_fails():
    # S12 is zero, so K is undefined and the deck must not print a number for it.
    with pytest.raises(BenchError, match="out of range for divide"):
        measure("cm", "rc_amplifier.spice")


def test_ip3_window_holds_whole_periods():
    text = (BENCHES / "tb_ip3.spice").read_text()
    stop, start = re.search(r"(?m)^tran \S+ (\S+)n (\S+)n \S+$", text).groups()
    window_ns = float(stop) - float(start)
    assert window_ns <= 100
    for tone_ghz in (1.00, 1.01, 0.99, 1.02):
        assert abs(tone_ghz * window_ns - round(tone_ghz * window_ns)) < 1e-6


# The run's summary

def summary_report(line, test, held):
    value = {"network": "cubic", "figure": "iip3_dbm", "measured": 1.5, "hand": 1.2396, "expected": "within 0.2 dB",
             "held": held}
    return SimpleNamespace(when="call", location=("tests/test_bench_calibration.py", line, test),
                           nodeid=f"tests/test_bench_calibration.py::{test}", user_properties=[("calibration", value)])


def test_summary_keeps_the_file_order_and_shows_a_value_that_did_not_hold():
    stats = {"failed": [summary_report(20, "test_late", False)], "passed": [summary_report(10, "test_early", True)]}
    rows = calibration_rows(stats)
    assert [row[0] for row in rows] == ["test_early", "test_late"]
    assert rows[1] == ("test_late", "cubic", "iip3_dbm", "1.5000", "1.2396", "within 0.2 dB", "NO")
