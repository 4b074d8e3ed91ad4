# Model path from device coefficients to IIP3 in dBm

import math

import numpy as np
import pytest

from measure.files import write_wrdata
from model import device
from model.common import PRODUCTS_HZ, SPACING_HZ, TONES_HZ, available_dbm, emf_amplitude
from model.fit import Coefficients, fit
from model.intercept import Products, products
from model.predict import Prediction
from model.sweeps import INPUT, read_device
from model_cases import POINT, single_device_network, two_tone_levels

SOURCE_OHM = 100.0
# Tones at 895 and 905 MHz repeat together every 200 ns
WINDOW = 2.0 / SPACING_HZ


def available_power_dbm(emf):
    """Power that a source of peak EMF emf gives a matched 100 Ohm load, (emf/2)^2 / 2R."""
    return 10 * math.log10((emf / 2) ** 2 / (2 * SOURCE_OHM) / 1e-3)


def pair(c):
    return {"a": {"input": c}, "b": {"input": c}}


def test_gate_driven_device_matches_typed_intercept():
    # vgs is the EMF: EMF_IP3^2 = 4/3 gm1/|gm3| = 0.5333 V^2, (0.7303/2)^2 / 200 = 0.667 mW = -1.761 dBm
    c = Coefficients(gm1=0.02, gm2=0.0, gm3=-0.05)
    network = single_device_network(first=lambda f: (1, 0), spacing=(0, 0), double=lambda f: (0, 0),
                                    output=lambda f: c.gm1, inject=lambda f: 1)
    assert products(pair(c), network).iip3_dbm == pytest.approx(-1.761, abs=0.01)


def test_bench_tone_has_typed_emf():
    # -30 dBm into 100 Ohm is 1 uW, sqrt(2 x 100 x 1e-6) = 14.14 mV across the load, twice that as EMF
    assert emf_amplitude(-30.0) == pytest.approx(0.028284, rel=1e-4)
    assert available_dbm(0.028284) == pytest.approx(-30.0, abs=1e-3)


def test_product_below_tone_has_typed_level():
    # 1e-3 V/V^3 of product against 2 V/V of tone at 0.1 V EMF: 1e-3 x 0.01 / 2 = 5e-6, -106.02 dB
    found = Products(tone={f: 2.0 for f in TONES_HZ}, product={f: 1e-3 for f in PRODUCTS_HZ})
    assert found.relative_db(0.1) == pytest.approx(-106.02, abs=0.01)


def test_device_figures_take_the_bench_tone_at_the_gate():
    # Half the EMF at the gate: 0.5 x 28.284 mV = 14.142 mV; the drain per gate ratio is -2, so YL' = gm1 / 2
    c = Coefficients(gm1=0.02, gm2=0.04, gm3=-0.05)
    network = single_device_network(first=lambda f: (0.5, -1.0), spacing=(0, 0), double=lambda f: (0, 0),
                                    output=lambda f: 1, inject=lambda f: 1)
    figures = Prediction(pair(c), network, None).device_figures()
    assert figures["gate_amplitude_mv"] == pytest.approx(14.142, abs=0.01)

    # HD2 = Vo/2 gm2/gm1 = 7.071e-3 x 2 = 0.014142, -36.99 dB; HD3 = Vo^2/4 |gm3/gm1| = 1.25e-4, -78.06 dB
    assert figures["hd2_load_dbc"] == pytest.approx(-36.99, abs=0.01)
    assert figures["hd3_load_dbc"] == pytest.approx(-78.06, abs=0.01)


def drain_loaded_network(c, source_ohm, drain_ohm):
    """Gate at the EMF, source to ground through source_ohm, drain to AC ground through drain_ohm.

    With i = (gm1 vg + injection) / D and D = 1 + gm1 Rs + gd1 (Rd + Rs), vgs = vg - Rs i,
    vds = -(Rd + Rs) i and the output vd = -Rd i.
    """
    d = 1 + c.gm1 * source_ohm + c.gd1 * (drain_ohm + source_ohm)
    per_ampere = (-source_ohm / d, -(drain_ohm + source_ohm) / d)
    return single_device_network(
        first=lambda f: (1 - source_ohm * c.gm1 / d, -(drain_ohm + source_ohm) * c.gm1 / d),
        spacing=per_ampere, double=lambda f: per_ampere,
        output=lambda f: -drain_ohm * c.gm1 / d, inject=lambda f: -drain_ohm / d)


def device_current(c, vgs, vds):
    return (c.gm1 * vgs + c.gm2 * vgs**2 + c.gm3 * vgs**3 + c.gd1 * vds + c.gd2 * vds**2 + c.gd3 * vds**3
            + c.x11 * vgs * vds + c.x21 * vgs**2 * vds + c.x12 * vgs * vds**2)


def drain_loaded_solve(c, source_ohm, drain_ohm, gate):
    """Source and drain voltages sample by sample, by Newton on both nodes' current balance."""
    source = np.zeros_like(gate)
    drain = np.zeros_like(gate)
    step = 1e-7
    for _ in range(40):
        def balance(vs, vd):
            i = device_current(c, gate - vs, vd - vs)
            return i - vs / source_ohm, i + vd / drain_ohm

        f_s, f_d = balance(source, drain)
        ds_s, ds_d = [(a - b) / (2 * step) for a, b in zip(balance(source + step, drain), balance(source - step, drain))]
        dd_s, dd_d = [(a - b) / (2 * step) for a, b in zip(balance(source, drain + step), balance(source, drain - step))]
        determinant = ds_s * dd_d - dd_s * ds_d
        source = source - (f_s * dd_d - dd_s * f_d) / determinant
        drain = drain - (ds_s * f_d - f_s * ds_d) / determinant
    assert np.max(np.abs(balance(source, drain))) < 1e-15
    return drain


# Every term, sized so that each of gm3, x21, x12 and gd3 and the second-order mixing moves IM3
LOADED = Coefficients(gm1=0.02, gm2=0.05, gm3=-0.03, gd1=0.002, gd2=0.004, gd3=-0.002,
                      x11=0.03, x21=0.03, x12=-0.012)


@pytest.mark.parametrize("source_ohm", [1e-6, 20.0])
def test_drain_loaded_device_matches_its_solve(source_ohm):
    emf = 0.005
    time = np.arange(4000) * WINDOW / 4000
    gate = emf * (np.cos(2 * np.pi * TONES_HZ[0] * time) + np.cos(2 * np.pi * TONES_HZ[1] * time))
    levels = two_tone_levels(time, drain_loaded_solve(LOADED, source_ohm, 200.0, gate))

    # Intercept in available power by this test's own arithmetic
    ratio_db = 20 * math.log10(min(levels[f] for f in TONES_HZ) / max(levels[f] for f in PRODUCTS_HZ))
    expected = available_power_dbm(emf) + ratio_db / 2

    found = products(pair(LOADED), drain_loaded_network(LOADED, source_ohm, 200.0))
    assert found.iip3_dbm == pytest.approx(expected, abs=0.1)


def sine_law(vgs, vds):
    """A device law with a gm3 near its null: 22 mS, gm3 = -0.45 + 0.43 = -0.02 A/V^3, sin(15 v) beyond."""
    return (1.75e-3 + 0.01 * vgs + 0.0008 * np.sin(15 * vgs) + 0.43 * vgs**3
            + 0.0014 * vds + 0.012 * vgs * vds)


def write_law_sweeps(folder, law):
    """Point deck files over the deck's own spans, +/-100 mV on each control."""
    columns = {}
    for half in ("a", "b"):
        columns.update({f"gate_{half}": [POINT["gate"]], f"source_{half}": [POINT["source"]],
                        f"drain_{half}": [POINT["drain"]], f"id_{half}": [law(0.0, 0.0)]})
    write_wrdata(folder / "device_op.txt", "vdd", [1.8], columns)
    vgs0 = POINT["gate"] - POINT["source"]
    vds0 = POINT["drain"] - POINT["source"]
    time = np.linspace(0, 1e-3, 201)
    ramp = np.linspace(-0.1, 0.1, 201)
    for half in ("a", "b"):
        for step in INPUT.steps_mv:
            write_wrdata(folder / f"id_vg_{half}_{step}.txt", "time", time,
                         {"vgs": vgs0 + ramp, "vds": np.full(201, vds0 + step / 1e3), "id": law(ramp, step / 1e3)})
        write_wrdata(folder / f"id_vd_{half}.txt", "time", time,
                     {"vgs": np.full(201, vgs0), "vds": vds0 + ramp, "id": law(0 * ramp, ramp)})


def test_local_fit_of_a_smooth_law_gives_its_intercept(tmp_path):
    write_law_sweeps(tmp_path, sine_law)
    c = fit(read_device(tmp_path, INPUT, "a"))

    # Taylor terms of the law: gm1 = 0.01 + 0.0008 x 15, gm3 = 0.43 - 0.0008 x 15^3 / 6
    gm1 = 0.022
    gm3 = -0.02
    assert c.gm1 == pytest.approx(gm1, rel=1e-4)
    assert c.gm3 == pytest.approx(gm3, rel=0.02)

    # Gate at the EMF: EMF_IP3^2 = 4/3 gm1/|gm3| = 1.4667 V^2, (1.2111/2)^2 / 200 = 1.833 mW = 2.632 dBm
    network = single_device_network(first=lambda f: (1, 0), spacing=(0, 0), double=lambda f: (0, 0),
                                    output=lambda f: gm1, inject=lambda f: 1)
    assert products(pair(c), network).iip3_dbm == pytest.approx(2.632, abs=0.1)
