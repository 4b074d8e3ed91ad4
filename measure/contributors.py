# Noise contributors

import math
import re
from pathlib import Path

from measure.common import BOLTZMANN, NOISE_KELVIN, SOURCE_OHM, MeasureError, finite, note

LINE = re.compile(r"^(\S+) = (\S+)$")
PREFIXES = ("onoise.", "onoise_r.")

# Numbered unit of a schematic device, x and a name that ends in a letter, then the number
UNIT = re.compile(r"^(x\w*[a-z_])(\d+)$")

# Shares below this are summed into one remainder
LEAST_SHARE = 0.01


def read_summary(path):
    """Values of a `print all` after a one-point .noise with a summary, by vector name."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except FileNotFoundError:
        raise MeasureError(f"{path.name} is missing") from None
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        match = LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path.name}: line {number} is not 'name = value': {line.strip()!r}")
        name, value = match.groups()
        if "," in value:
            continue
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path.name}: line {number} has no number: {line.strip()!r}") from None
    for name in ("inoise_spectrum", "onoise_spectrum"):
        if name not in values:
            raise MeasureError(f"{path.name}: no {name}")
    return values


def device_totals(values):
    """Output noise density of each device, from the vectors that have per-generator parts.

    ngspice names a device's total onoise.m.PATH.MODEL or onoise_r.PATH and its parts
    by appending .PART or _PART, so a total is a name that prefixes other names.
    """
    # Mark every name that another name extends, one pass over each name's own prefixes
    # The resistance extraction gives tens of thousands of names, too many to compare in pairs.
    names = {name for name in values if name.startswith(PREFIXES)}
    totals = {}
    for name in names:
        for end, character in enumerate(name):
            if character in "._" and name[:end] in names:
                totals[name[:end]] = values[name[:end]]
    if not totals:
        raise MeasureError("no device noise totals in the summary")
    return totals


def instance(name):
    """xdut.xbody.xcore.xm1a for onoise.m.xdut.xbody.xcore.xm1a.msky130_fd_pr__nfet_01v8."""
    if name.startswith("onoise.m."):
        return name[len("onoise.m.") :].rsplit(".", 1)[0]
    path = name[len("onoise_r.") :] if name.startswith("onoise_r.") else name[len("onoise.") :]
    return re.sub(r"\.x0\.r\w+$", "", path)


def device_powers(densities):
    """Output noise power of each device, from each instance's output noise density.

    A schematic device drawn as repeated instances (xm1a1 to xm1a12, xrla1 and xrla2)
    counts as one device, named without its number. A lone numbered instance keeps
    its name, and so do the extraction's bare numbers (x78), which are unrelated devices.
    """
    stems = {}
    for path in densities:
        head, _, last = path.rpartition(".")
        match = UNIT.match(last)
        if match:
            stem = f"{head}.{match.group(1)}" if head else match.group(1)
            stems.setdefault(stem, []).append(path)
    names = {path: stem for stem, paths in stems.items() if len(paths) > 1 for path in paths}
    powers = {}
    for path, density in densities.items():
        key = names.get(path, path)
        powers[key] = powers.get(key, 0.0) + density**2
    return powers


def shares(values, ohm=SOURCE_OHM):
    """Noise factor F and each device's share of F - 1, largest first.

    The source resistors are silent, so the output noise is the devices' alone and
    each device's share of F - 1 is its part of the output noise power.
    """
    inoise = finite("inoise_spectrum", values["inoise_spectrum"])
    onoise = finite("onoise_spectrum", values["onoise_spectrum"])
    if inoise <= 0 or onoise <= 0:
        raise MeasureError("noise densities must be positive")
    excess = inoise**2 / (4.0 * BOLTZMANN * NOISE_KELVIN * ohm)
    densities = {}
    for name, density in device_totals(values).items():
        key = instance(name)
        densities[key] = math.hypot(densities.get(key, 0.0), density)
    grouped = device_powers(densities)
    total = sum(grouped.values())
    if abs(total / onoise**2 - 1.0) > 0.01:
        raise MeasureError(f"device totals add up to {total / onoise**2:.4f} of the output noise, not 1")
    ranked = sorted(((key, excess * power / total) for key, power in grouped.items()), key=lambda item: -item[1])
    return 1.0 + excess, ranked


def from_directory(directory):
    values = read_summary(Path(directory) / "contributors.txt")
    factor, ranked = shares(values)
    note(f"contributors.txt: {len(ranked)} noisy devices")
    figures = {"noise_factor": factor}
    rest = 0.0
    for key, share in ranked:
        if share < LEAST_SHARE:
            rest += share
            continue
        figures["share_" + key.removeprefix("xdut.xbody.").replace(".", "_")] = share
    figures["share_rest"] = rest
    return figures
