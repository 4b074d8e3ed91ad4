# Prediction from one point folder

from dataclasses import dataclass

from model import device
from model.common import TONE_DBM, TONES_HZ, decibels, emf_amplitude
from model.fit import fit
from model.intercept import products
from model.network import HALVES, read_network
from model.sweeps import KINDS, read_device


@dataclass
class Prediction:
    coefficients: dict
    network: object
    products: object

    @property
    def iip3_dbm(self):
        return self.products.iip3_dbm

    def device_figures(self, half="a"):
        """HD2, HD3 and VIP3 of one input device at the two-tone bench's level.

        These are eqs. (4), (5) and (7) of the gm and gd terms alone. Eq. (5) has no
        cross term, and at the gm3 null the vgs^2 vds term outweighs gm3, so the
        amplifier's intercept comes from the intercept module, not from these.
        """
        c = self.coefficients[half]["input"]
        vgs, vds = self.network.first[half]["input"][TONES_HZ[0]]
        amplitude = abs(vgs) * emf_amplitude(TONE_DBM)
        load = device.load_from_gain(c, vds / vgs)
        return {
            "gate_amplitude_mv": 1e3 * amplitude,
            "hd2_eq4_dbc": decibels(device.hd2(c, amplitude, load)),
            "hd3_eq5_dbc": decibels(device.hd3(c, amplitude, load)),
            "vip3_eq7_v": device.vip3(c),
        }


def predict(folder, devices=("input", "output")):
    """Prediction from a point folder, with the devices named (the input device alone, or both)."""
    kinds = [kind for kind in KINDS if kind.name in devices]
    coefficients = {half: {kind.name: fit(read_device(folder, kind, half)) for kind in kinds} for half in HALVES}
    network = read_network(folder)
    return Prediction(coefficients, network, products(coefficients, network))
