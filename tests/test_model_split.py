# Output IM3 split against closed forms

import math

import numpy as np
import pytest

from model.common import DOUBLE_HZ, PRODUCTS_HZ, TONES_HZ, ModelError
from model.fit import Coefficients
from model.network import Network
from model.split import Split, first_control_only, split

LOW_PRODUCT_HZ, HIGH_PRODUCT_HZ = PRODUCTS_HZ


def intercept_dbm(product):
    """Available power of the source whose tones meet a product |product| A^3 at unit tone gain."""
    emf = math.sqrt(1.0 / abs(product))
    return 10.0 * math.log10((emf / 2) ** 2 / (2 * 100.0)) + 30.0


def network(controls, inject, spacing=None):
    """Two devices a half with no memory, half b the mirror of half a.

    controls[d] is device d's (first, second) control per volt of EMF, inject[d][f]
    its output per ampere, spacing[d][s] the controls of d per ampere at s at the
    tone spacing. The output carries the tones at unit gain.
    """
    devices = tuple(controls)
    spacing = spacing or {}
    zero = np.zeros(2)
    frequencies = TONES_HZ + PRODUCTS_HZ

    def half(sign):
        return {d: {f: sign * np.asarray(controls[d], dtype=float) for f in frequencies} for d in devices}

    return Network(
        first={"a": half(1), "b": half(-1)},
        output={f: 1.0 for f in frequencies},
        spacing={h: {d: {s: np.asarray(spacing.get(d, {}).get(s, zero)) for s in devices} for d in devices}
                 for h in ("a", "b")},
        double={h: {d: {s: {f: zero for f in DOUBLE_HZ} for s in devices} for d in devices} for h in ("a", "b")},
        inject={d: {f: inject[d][f] if isinstance(inject[d], dict) else inject[d] for f in PRODUCTS_HZ}
                for d in devices},
    )


def both_halves(devices):
    return {"a": devices, "b": devices}


def cubic_product(gm3, control, inject):
    """3/4 g3 x^3 through the device's injection, the closed form of a memoryless cubic."""
    return 0.75 * gm3 * control**3 * inject


def test_each_device_alone_matches_its_closed_form():
    # Unequal devices, so a swapped device or a factor of 2 shows
    devices = {"input": Coefficients(gm1=0.02, gm2=0.0, gm3=-0.05), "output": Coefficients(gm1=0.03, gm2=0.0, gm3=0.2)}
    shares = split(both_halves(devices), network({"input": (1.0, 0.0), "output": (0.5, 0.0)}, {"input": 1.0, "output": 0.4}))
    assert shares.iip3_dbm(("input",)) == pytest.approx(intercept_dbm(cubic_product(-0.05, 1.0, 1.0)), abs=1e-9)
    assert shares.iip3_dbm(("output",)) == pytest.approx(intercept_dbm(cubic_product(0.2, 0.5, 0.4)), abs=1e-9)


def test_equal_products_in_phase_add():
    # Twice the product is 6.02 dB more IM3 at the output and 3.01 dB less IIP3
    device = Coefficients(gm1=0.02, gm2=0.0, gm3=0.08)
    shares = split(both_halves({"input": device, "output": device}),
                   network({"input": (1.0, 0.0), "output": (1.0, 0.0)}, {"input": 1.0, "output": 1.0}))
    single = intercept_dbm(cubic_product(0.08, 1.0, 1.0))
    assert shares.iip3_dbm(("input",)) == pytest.approx(single, abs=1e-9)
    assert shares.iip3_dbm() == pytest.approx(single - 10 * math.log10(2), abs=1e-9)
    level, phase = shares.relative("output", "input")
    assert level == pytest.approx(0.0, abs=1e-9) and phase == pytest.approx(0.0, abs=1e-9)


def test_equal_products_in_opposite_phase_cancel():
    shares = split(both_halves({"input": Coefficients(gm1=0.02, gm2=0.0, gm3=0.08),
                                "output": Coefficients(gm1=0.02, gm2=0.0, gm3=-0.08)}),
                   network({"input": (1.0, 0.0), "output": (1.0, 0.0)}, {"input": 1.0, "output": 1.0}))
    assert all(abs(value) < 1e-15 for value in shares.products().product.values())
    assert abs(shares.relative("output", "input")[1]) == pytest.approx(180.0, abs=1e-9)
    with pytest.raises(ModelError, match="no third-order product"):
        shares.iip3_dbm()


def test_half_product_in_opposite_phase_gains_3_db():
    shares = split(both_halves({"input": Coefficients(gm1=0.02, gm2=0.0, gm3=0.08),
                                "output": Coefficients(gm1=0.02, gm2=0.0, gm3=-0.04)}),
                   network({"input": (1.0, 0.0), "output": (1.0, 0.0)}, {"input": 1.0, "output": 1.0}))
    single = intercept_dbm(cubic_product(0.08, 1.0, 1.0))
    assert shares.iip3_dbm() == pytest.approx(single + 10 * math.log10(2), abs=1e-9)
    assert shares.relative("output", "input")[0] == pytest.approx(20 * math.log10(0.5), abs=1e-9)


@pytest.mark.parametrize("order", [("input", "output"), ("output", "input")])
def test_quadrature_products_in_both_orders(order):
    # Output product a quarter turn ahead of the input's and equal in size: |1 + j| = sqrt 2
    device = Coefficients(gm1=0.02, gm2=0.0, gm3=0.08)
    inject = {"input": 1.0, "output": 1j}
    controls = {"input": (1.0, 0.0), "output": (1.0, 0.0)}
    shares = split(both_halves({name: device for name in order}),
                   network({name: controls[name] for name in order}, {name: inject[name] for name in order}))
    single = intercept_dbm(cubic_product(0.08, 1.0, 1.0))
    assert shares.iip3_dbm() == pytest.approx(single - 10 * math.log10(math.sqrt(2)), abs=1e-9)
    assert shares.relative("output", "input")[1] == pytest.approx(90.0, abs=1e-9)
    assert shares.relative("input", "output")[1] == pytest.approx(-90.0, abs=1e-9)
    figures = shares.figures()
    assert figures["output_phase_deg"] == pytest.approx(90.0, abs=1e-9)
    assert figures["output_iip3_dbm"] == pytest.approx(single, abs=1e-9)


@pytest.mark.parametrize("stronger", PRODUCTS_HZ)
def test_stronger_product_sets_the_comparison(stronger):
    # The output device is 2 times the input's at the stronger product and a third at the other
    device = Coefficients(gm1=0.02, gm2=0.0, gm3=0.08)
    weaker = HIGH_PRODUCT_HZ if stronger == LOW_PRODUCT_HZ else LOW_PRODUCT_HZ
    inject = {"input": {stronger: 1.0, weaker: 0.3}, "output": {stronger: 2.0, weaker: 0.1}}
    shares = split(both_halves({"input": device, "output": device}),
                   network({"input": (1.0, 0.0), "output": (1.0, 0.0)}, inject))
    assert shares.setting_hz == stronger
    assert shares.relative("output", "input")[0] == pytest.approx(20 * math.log10(2.0), abs=1e-9)
    assert shares.iip3_dbm() == pytest.approx(intercept_dbm(cubic_product(0.08, 1.0, 3.0)), abs=1e-9)


def test_mixing_inside_the_input_device_counts_as_its_own():
    # The output device's second-order current at the spacing returns to the input device's
    # gate, s volts per ampere, and mixes there with its gm2: P = g2i x s g2o y^2
    c_input = Coefficients(gm1=0.02, gm2=0.06, gm3=0.0)
    c_output = Coefficients(gm1=0.03, gm2=0.05, gm3=0.0)
    s = -7.0
    shares = split(both_halves({"input": c_input, "output": c_output}),
                   network({"input": (1.0, 0.0), "output": (0.5, 0.0)}, {"input": 1.0, "output": 1.0},
                           spacing={"input": {"output": (s, 0.0)}}))
    expected = 0.06 * 1.0 * s * 0.05 * 0.5**2
    for values in shares.by_device.values():
        assert values["input"] == pytest.approx(expected, rel=1e-12)
        assert values["output"] == 0


def test_gate_terms_alone_drop_the_second_control():
    full = Coefficients(gm1=0.03, gm2=0.0, gm3=0.1, gd1=0.01, gd3=0.4, x21=0.2)
    devices = both_halves({"input": Coefficients(gm1=0.02, gm2=0.0, gm3=0.05), "output": full})
    circuit = network({"input": (1.0, 0.0), "output": (0.5, 0.25)}, {"input": 1.0, "output": 1.0})
    x, w = 0.5, 0.25
    with_second = 0.75 * (0.1 * x**3 + 0.4 * w**3 + 0.2 * x**2 * w)
    assert split(devices, circuit).iip3_dbm(("output",)) == pytest.approx(intercept_dbm(with_second), abs=1e-9)
    gate_only = split(first_control_only(devices, "output"), circuit)
    assert gate_only.iip3_dbm(("output",)) == pytest.approx(intercept_dbm(cubic_product(0.1, x, 1.0)), abs=1e-9)
    assert gate_only.iip3_dbm(("input",)) == pytest.approx(intercept_dbm(cubic_product(0.05, 1.0, 1.0)), abs=1e-9)


def test_unknown_or_missing_device_fails():
    shares = Split(tone={f: 1.0 for f in TONES_HZ},
                   by_device={LOW_PRODUCT_HZ: {"input": 1e-3, "output": 2e-3}, HIGH_PRODUCT_HZ: {"input": 1e-3}})
    with pytest.raises(ModelError, match="same devices"):
        shares.iip3_dbm()
    whole = Split(tone={f: 1.0 for f in TONES_HZ}, by_device={f: {"input": 1e-3} for f in PRODUCTS_HZ})
    with pytest.raises(ModelError, match="no product of device follower"):
        whole.iip3_dbm(("follower",))
    with pytest.raises(ModelError, match="no product of device"):
        whole.relative("output", "input")


def test_reference_without_a_product_fails():
    shares = Split(tone={f: 1.0 for f in TONES_HZ}, by_device={f: {"input": 0.0, "output": 1e-3} for f in PRODUCTS_HZ})
    with pytest.raises(ModelError, match="makes no product"):
        shares.relative("output", "input")
    with pytest.raises(ModelError, match="no third-order product"):
        shares.figures()
