# Two tones at one level, at the core's drains and at the outputs

import math
from pathlib import Path

from measure.common import available_amplitude, finite, note
from measure.files import read_values, read_wrdata
from measure.twotone import intercept_dbm, tone_levels

# Differential pairs read, by the prefix of their figures
NODES = {"drain": ("dp", "dn"), "out": ("outp", "outn")}


def node_figures(prefix, level_dbm, levels):
    """Tone gain, IM3 and the IIP3 extrapolated from this one level, from tone_levels."""
    tone, product = levels
    return {
        f"{prefix}_gain_db": finite(f"{prefix}_gain_db", tone - 20.0 * math.log10(available_amplitude(level_dbm))),
        f"{prefix}_im3_dbc": finite(f"{prefix}_im3_dbc", product - tone),
        f"{prefix}_iip3_dbm": finite(f"{prefix}_iip3_dbm", intercept_dbm(level_dbm, tone, product)),
    }


def from_directory(directory):
    directory = Path(directory)
    values = read_values(directory / "level.txt", required=("level", "t0"))
    level, start = values["level"], values["t0"]
    names = [name for pair in NODES.values() for name in pair]
    table = read_wrdata(directory / "tones.txt", real_names=names, scale="time", min_rows=4)
    note(f"tones.txt: {len(table)} samples at {level:g} dBm a tone")

    results = {"level_dbm": level}
    for prefix, (plus, minus) in NODES.items():
        readings = tone_levels(table.scale, table[plus] - table[minus], start)
        results.update(node_figures(prefix, level, readings))
    return results
