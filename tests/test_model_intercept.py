# Two-tone intercept against brute-force runs and a closed form

import math

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from model.common import PRODUCTS_HZ, SPACING_HZ, TONES_HZ
from model.fit import Coefficients
from model.intercept import Products, products
from model_cases import single_device_network, two_tone_levels

GATE_ONLY = Coefficients(gm1=0.02, gm2=0.06, gm3=-0.05)
AMPLITUDE = 0.01
# Tones at 895 and 905 MHz repeat together every 200 ns
WINDOW = 2.0 / SPACING_HZ


def available_dbm(emf):
    """Available power of a peak EMF into a matched 100 Ohm load, (emf/2)^2 / 2R, in dBm."""
    return 10 * math.log10((emf / 2) ** 2 / 200 / 1e-3)


def brute_force_iip3(levels):
    tone = min(levels[f] for f in TONES_HZ)
    product = max(levels[f] for f in PRODUCTS_HZ)
    return available_dbm(AMPLITUDE * math.sqrt(tone / product))


def device_current(c, vgs):
    return c.gm1 * vgs + c.gm2 * vgs**2 + c.gm3 * vgs**3


def two_tones(time):
    return AMPLITUDE * (np.cos(2 * np.pi * TONES_HZ[0] * time) + np.cos(2 * np.pi * TONES_HZ[1] * time))


def rc_network(c, resistance, capacitance):
    """Gate driven by the EMF, source to ground through R parallel C, drain at AC ground."""
    def source(f):
        return resistance / (1 + 2j * np.pi * f * resistance * capacitance)

    return single_device_network(
        first=lambda f: (1 / (1 + c.gm1 * source(f)), 0),
        spacing=(-source(SPACING_HZ) / (1 + c.gm1 * source(SPACING_HZ)), 0),
        double=lambda f: (-source(f) / (1 + c.gm1 * source(f)), 0),
        output=lambda f: c.gm1 / (1 + c.gm1 * source(f)),
        inject=lambda f: 1 / (1 + c.gm1 * source(f)),
    )


def test_memoryless_device_matches_its_spectrum():
    time = np.arange(4000) * WINDOW / 4000
    levels = two_tone_levels(time, device_current(GATE_ONLY, two_tones(time)))
    network = single_device_network(
        first=lambda f: (1, 0), spacing=(0, 0), double=lambda f: (0, 0),
        output=lambda f: GATE_ONLY.gm1, inject=lambda f: 1)
    found = products({"a": {"input": GATE_ONLY}, "b": {"input": GATE_ONLY}}, network)
    assert found.iip3_dbm == pytest.approx(brute_force_iip3(levels), abs=0.1)


def rc_run(c, resistance, capacitance):
    """Source node of the RC-degenerated device, integrated over one beat after settling."""
    def slope(t, state):
        vgs = two_tones(t) - state[0]
        return [(device_current(c, vgs) - state[0] / resistance) / capacitance]

    settle = 20 * resistance * capacitance
    time = settle + np.arange(8000) * WINDOW / 8000
    solution = solve_ivp(slope, (0, time[-1]), [0.0], method="DOP853", t_eval=time,
                         rtol=1e-12, atol=1e-16, max_step=1 / TONES_HZ[1] / 40)
    source = solution.y[0]
    return time, device_current(c, two_tones(time) - source)


def test_source_degenerated_device_matches_its_transient():
    # Corner at the tone spacing, so the spacing response is complex
    resistance = 50.0
    capacitance = 1 / (2 * np.pi * SPACING_HZ * resistance)
    time, drain = rc_run(GATE_ONLY, resistance, capacitance)
    network = rc_network(GATE_ONLY, resistance, capacitance)
    found = products({"a": {"input": GATE_ONLY}, "b": {"input": GATE_ONLY}}, network)
    assert found.iip3_dbm == pytest.approx(brute_force_iip3(two_tone_levels(time, drain)), abs=0.1)


def nominal_half_circuit(c):
    """Source 50 Ohm, Lg 16 nH and Ls 3.2 nH with a Q of 10, Ct 1.65 pF gate to source."""
    def impedances(f):
        w = 2 * np.pi * f
        gate = 50 + 1j * w * 16e-9 + w * 16e-9 / 10 * (f / 900e6) ** 0
        source = 1j * w * 3.2e-9 + w * 3.2e-9 / 10
        capacitor = 1 / (1j * w * 1.65e-12)
        return gate, source, capacitor

    def transfers(f):
        # Loop: EMF = (Zg + Zs) i_g + Zs (g1 vgs + i_inj), vgs = Zc i_g
        gate, source, capacitor = impedances(f)
        denominator = gate + source + capacitor + source * c.gm1 * capacitor
        vgs_per_emf = capacitor / denominator
        vgs_per_injection = -source * capacitor / denominator
        return vgs_per_emf, vgs_per_injection

    return transfers


def test_second_order_interaction_matches_closed_form():
    """g3 = 0, g1 = 12 mS, g2 = 48 mA/V2 in the nominal network."""
    c = Coefficients(gm1=0.012, gm2=0.048, gm3=0.0)
    transfers = nominal_half_circuit(c)
    network = single_device_network(
        first=lambda f: (transfers(f)[0], 0),
        spacing=(transfers(SPACING_HZ)[1], 0),
        double=lambda f: (transfers(f)[1], 0),
        output=lambda f: c.gm1 * transfers(f)[0],
        inject=lambda f: 1 + c.gm1 * transfers(f)[1],
    )
    found = products({"a": {"input": c}, "b": {"input": c}}, network)

    # Closed form: the effective g3 - 2/3 g2^2 (2 Z(w1 - w2) + Z(2 w1)), Z the vgs per injected ampere
    iip3 = {}
    low, high = TONES_HZ
    for main, other in ((low, high), (high, low)):
        spacing = transfers(SPACING_HZ)[1]
        spacing = np.conj(spacing) if main < other else spacing
        effective = -(2 / 3) * c.gm2**2 * (2 * -spacing + -transfers(2 * main)[1])
        product_hz = 2 * main - other
        im3 = 0.75 * effective * transfers(main)[0] ** 2 * np.conj(transfers(other)[0])
        im3 *= 1 + c.gm1 * transfers(product_hz)[1]
        tone = min(abs(c.gm1 * transfers(f)[0]) for f in TONES_HZ)
        iip3[product_hz] = available_dbm(math.sqrt(tone / abs(im3)))
    assert found.iip3_dbm == pytest.approx(min(iip3.values()), abs=0.1)


def test_flipped_gm2_moves_a_two_control_device():
    c = Coefficients(gm1=0.02, gm2=0.06, gm3=-0.05, gd1=0.002, gd2=0.01, x11=0.03)
    network = single_device_network(
        first=lambda f: (1, -0.8), spacing=(-10.0, -20.0), double=lambda f: (-5 + 3j, -15 - 2j),
        output=lambda f: 0.02, inject=lambda f: 1)
    flipped = c.with_changes(gm2=-c.gm2)
    first = products({"a": {"input": c}, "b": {"input": c}}, network).iip3_dbm
    second = products({"a": {"input": flipped}, "b": {"input": flipped}}, network).iip3_dbm
    assert abs(first - second) > 0.1


@pytest.mark.parametrize("order", [1, -1])
def test_weaker_tone_and_stronger_product_in_both_orders(order):
    tones = dict(zip(TONES_HZ, [1.0, 2.0][::order]))
    products_ = dict(zip(PRODUCTS_HZ, [1e-3, 4e-3][::order]))
    expected = available_dbm(math.sqrt(1.0 / 4e-3))
    assert Products(tone=tones, product=products_).iip3_dbm == pytest.approx(expected)


def test_linear_output_stage_adds_nothing():
    """A second device with no nonlinear terms leaves the input device's products alone."""
    c = Coefficients(gm1=0.02, gm2=0.06, gm3=-0.05, gd1=0.002, gd2=0.01, x11=0.03)
    network = single_device_network(
        first=lambda f: (1, -0.8), spacing=(-10.0, -20.0), double=lambda f: (-5 + 3j, -15 - 2j),
        output=lambda f: 0.02, inject=lambda f: 1)
    alone = products({"a": {"input": c}, "b": {"input": c}}, network).iip3_dbm

    # Give every half an output stage with gm1 only, coupled both ways
    for half, sign in (("a", 1), ("b", -1)):
        network.first[half]["output"] = {f: sign * np.array([0.5, 0.3]) for f in network.first[half]["input"]}
        network.spacing[half]["input"]["output"] = np.array([3.0, 1.0])
        network.spacing[half]["output"] = {"input": np.array([2.0, -1.0]), "output": np.array([4.0, 2.0])}
        network.double[half]["input"]["output"] = {f: np.array([1.0 + 1j, 2.0]) for f in network.double[half]["input"]["input"]}
        network.double[half]["output"] = {s: {f: np.array([1.0, 1j]) for f in network.double[half]["input"]["input"]}
                                          for s in ("input", "output")}
    network.inject["output"] = {f: 0.7 for f in network.inject["input"]}
    linear = Coefficients(gm1=0.03, gm2=0.0, gm3=0.0)
    both = products({h: {"input": c, "output": linear} for h in ("a", "b")}, network).iip3_dbm
    assert both == pytest.approx(alone, abs=1e-9)

    # A second-order term of the output stage, returned to the input device, moves it
    coupled = products({h: {"input": c, "output": linear.with_changes(gm2=0.05)} for h in ("a", "b")}, network)
    assert abs(coupled.iip3_dbm - alone) > 0.1
