# Two-tone intercept by nonlinear currents

from dataclasses import dataclass

import numpy as np

from model.common import TONES_HZ, ModelError, available_dbm, decibels


def quadratic(c, first, second):
    """Symmetric bilinear form of the second-order terms on two (vgs, vds) phasors."""
    return (c.gm2 * first[0] * second[0]
            + c.x11 * (first[0] * second[1] + first[1] * second[0]) / 2
            + c.gd2 * first[1] * second[1])


def cubic(c, first, second, third):
    """Symmetric trilinear form of the third-order terms."""
    return (c.gm3 * first[0] * second[0] * third[0]
            + c.x21 * (first[0] * second[0] * third[1] + first[0] * second[1] * third[0]
                       + first[1] * second[0] * third[0]) / 3
            + c.x12 * (first[0] * second[1] * third[1] + first[1] * second[0] * third[1]
                       + first[1] * second[1] * third[0]) / 3
            + c.gd3 * first[1] * second[1] * third[1])


def product_currents(coefficients, main, other, spacing, double):
    """Current of each device at 2 w_main - w_other, for unit source EMF.

    coefficients[d] and the tones' controls main[d], other[d] belong to device d.
    The second-order currents of every device at w_main - w_other and 2 w_main
    return through the circuit, whose responses spacing[d][s] and double[d][s]
    give the controls of device d per ampere at device s, and mix again with the tones.
    """
    other = {d: np.conj(value) for d, value in other.items()}
    spacing_current = {d: quadratic(c, main[d], other[d]) for d, c in coefficients.items()}
    double_current = {d: quadratic(c, main[d], main[d]) / 2 for d, c in coefficients.items()}

    currents = {}
    for d, c in coefficients.items():
        spacing_controls = sum(spacing[d][s] * spacing_current[s] for s in coefficients)
        double_controls = sum(double[d][s] * double_current[s] for s in coefficients)
        currents[d] = (0.75 * cubic(c, main[d], main[d], other[d])
                       + quadratic(c, main[d], spacing_controls)
                       + quadratic(c, double_controls, other[d]))
    return currents


@dataclass
class Products:
    tone: dict
    product: dict

    @property
    def iip3_dbm(self):
        """Intercept of the weaker tone and the stronger product, in available source power."""
        tone = min(abs(value) for value in self.tone.values())
        product = max(abs(value) for value in self.product.values())
        if not product > 0:
            raise ModelError("the model gives no third-order product at all")
        return available_dbm(np.sqrt(tone / product))

    def relative_db(self, emf_amplitude):
        """Stronger product below the weaker tone, in dB, at a given EMF amplitude per tone."""
        tone = min(abs(value) for value in self.tone.values())
        product = max(abs(value) for value in self.product.values())
        return decibels(product * emf_amplitude**2 / tone)


def device_products(coefficients, network):
    """Each device's own product at the differential output, per volt of source EMF.

    coefficients[half][device] holds each device's own fit. The products of the
    two halves reach the differential output as a differential injection at each
    device. The response at w_main - w_other is the conjugate of the one at the
    positive tone spacing when w_main is the lower tone. The result maps each
    product frequency to {device: phasor}, whose sum is the output's product.
    """
    low_hz, high_hz = TONES_HZ
    pairs = {2 * low_hz - high_hz: (low_hz, high_hz), 2 * high_hz - low_hz: (high_hz, low_hz)}

    by_device = {}
    for product_hz, (main_hz, other_hz) in pairs.items():
        currents = {}
        for half, devices in coefficients.items():
            spacing = {d: {s: network.spacing[half][d][s] for s in devices} for d in devices}
            if main_hz < other_hz:
                spacing = {d: {s: np.conj(value) for s, value in row.items()} for d, row in spacing.items()}
            double = {d: {s: network.double[half][d][s][2 * main_hz] for s in devices} for d in devices}
            main = {d: network.first[half][d][main_hz] for d in devices}
            other = {d: network.first[half][d][other_hz] for d in devices}
            currents[half] = product_currents(devices, main, other, spacing, double)
        by_device[product_hz] = {d: network.inject[d][product_hz] * (currents["a"][d] - currents["b"][d]) / 2
                                 for d in currents["a"]}
    return by_device


def products(coefficients, network):
    """Output tones and products, per volt of source EMF, of the differential pair."""
    by_device = device_products(coefficients, network)
    product = {f: sum(values.values()) for f, values in by_device.items()}
    tone = {f: network.output[f] for f in TONES_HZ}
    return Products(tone=tone, product=product)
