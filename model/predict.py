# Prediction from one point folder

from dataclasses import dataclass

from model import device
from model.common import TONE_DBM, TONES_HZ, decibels, emf_amplitude
from model.fit import fit_sweeps
from model.intercept import products
from model.network import HALVES, read_network
from model.sweeps import KINDS, read_device


@dataclass
class Prediction:
    coefficients: dict
    network: object
    products: object
    fits: dict = None

    @property
    def iip3_dbm(self):
        return self.products.iip3_dbm

    def device_figures(self, half="a"):
        """HD2, HD3 and VIP3 of one input device at the two-tone bench's level.

        The eq. figures are eqs. (4), (5) and (7) of the gm and gd terms alone, and
        the load figures add the cross terms and the second-order mixing. At the
        gm3 null the vgs^2 vds term outweighs gm3. None of them holds the source's
        feedback, so the amplifier's intercept comes from the intercept module.
        """
        c = self.coefficients[half]["input"]
        vgs, vds = self.network.first[half]["input"][TONES_HZ[0]]
        amplitude = abs(vgs) * emf_amplitude(TONE_DBM)
        load = device.load_from_gain(c, vds / vgs)
        second, third = device.harmonics(c, amplitude, load)
        return {
            "gate_amplitude_mv": 1e3 * amplitude,
            "hd2_eq4_dbc": decibels(device.hd2(c, amplitude, load)),
            "hd3_eq5_dbc": decibels(device.hd3(c, amplitude, load)),
            "hd2_load_dbc": decibels(second),
            "hd3_load_dbc": decibels(third),
            "vip3_eq7_v": device.vip3(c),
        }


    def fit_figures(self):
        """Worst held level, misfit, scatter and standard error of each device over both halves."""
        figures = {}
        for name in self.fits["a"]:
            fits = [self.fits[half][name] for half in HALVES]
            figures[f"{name}_held_mv"] = 1e3 * max(found.held for found in fits)
            figures[f"{name}_residual"] = max(found.worst_residual()[1] for found in fits)
            figures[f"{name}_scatter"] = max(found.worst_scatter()[1] for found in fits)
            figures[f"{name}_error"] = max(found.worst_error()[1] for found in fits)
        return figures


def predict(folder, devices=("input", "output")):
    """Prediction from a point folder, with the devices named (the input device alone, or both)."""
    kinds = [kind for kind in KINDS if kind.name in devices]
    fits = {half: {kind.name: fit_sweeps(read_device(folder, kind, half)) for kind in kinds} for half in HALVES}
    coefficients = {half: {name: found.coefficients for name, found in own.items()} for half, own in fits.items()}
    network = read_network(folder)
    return Prediction(coefficients, network, products(coefficients, network), fits)
