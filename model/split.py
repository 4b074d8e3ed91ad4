# Output IM3 by device

import cmath
import math
from dataclasses import dataclass

from model.common import TONES_HZ, ModelError, decibels
from model.intercept import Products, device_products

# Terms of a device beyond its linear ones that depend on the second control
SECOND_CONTROL_TERMS = ("gd2", "gd3", "x11", "x21", "x12")


@dataclass
class Split:
    """Output tones and each device's own product at the output, per volt of source EMF.

    by_device maps each product frequency to {device: phasor}. A device's product
    holds its own third-order current and the mixing, inside it, of the tones with
    the second-order currents of every device, so the products add up to the model's.
    """

    tone: dict
    by_device: dict

    @property
    def devices(self):
        names = [tuple(values) for values in self.by_device.values()]
        if not names or any(set(name) != set(names[0]) for name in names):
            raise ModelError("the products do not name the same devices at every frequency")
        return names[0]

    def products(self, devices=None):
        """The named devices' products summed at each frequency, every device when None."""
        chosen = self.devices if devices is None else tuple(devices)
        unknown = [name for name in chosen if name not in self.devices]
        if unknown or not chosen:
            raise ModelError(f"no product of device {', '.join(unknown) or '(none named)'}")
        product = {f: sum(values[name] for name in chosen) for f, values in self.by_device.items()}
        return Products(tone=self.tone, product=product)

    def iip3_dbm(self, devices=None):
        return self.products(devices).iip3_dbm

    @property
    def setting_hz(self):
        """Product frequency where the summed product is stronger, which sets the intercept."""
        total = self.products().product
        return max(sorted(total), key=lambda f: abs(total[f]))

    def relative(self, device, reference):
        """Device's product over the reference's at the setting frequency, in dB and degrees."""
        values = self.by_device[self.setting_hz]
        if device not in values or reference not in values:
            raise ModelError(f"no product of device {device} or {reference}")
        if not abs(values[reference]) > 0:
            raise ModelError(f"device {reference} makes no product to compare with")
        ratio = values[device] / values[reference]
        return decibels(abs(ratio)), math.degrees(cmath.phase(ratio))

    def figures(self, reference="input"):
        """Combined and single-device intercepts, and each other device against the reference."""
        figures = {"model_iip3_dbm": self.iip3_dbm(), "product_mhz": self.setting_hz / 1e6}
        for device in self.devices:
            figures[f"{device}_iip3_dbm"] = self.iip3_dbm((device,))
        for device in self.devices:
            if device != reference:
                level, phase = self.relative(device, reference)
                figures[f"{device}_over_{reference}_db"] = level
                figures[f"{device}_phase_deg"] = phase
        return figures


def split(coefficients, network):
    """Split of the output's products for coefficients[half][device] in the network."""
    return Split(tone={f: network.output[f] for f in TONES_HZ}, by_device=device_products(coefficients, network))


def first_control_only(coefficients, device):
    """The coefficients with the device's nonlinear terms in its second control set to zero."""
    return {half: {name: (c.with_changes(**dict.fromkeys(SECOND_CONTROL_TERMS, 0.0)) if name == device else c)
                   for name, c in devices.items()}
            for half, devices in coefficients.items()}
