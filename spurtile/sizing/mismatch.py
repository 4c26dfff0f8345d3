"""Pelgrom coefficients of the kit's lv MOS devices, read from its ngspice mismatch library.

The kit draws each device's threshold shift and mobility factor from a Gaussian whose sigma is
the coefficient over sqrt(W L) in um2, so a device of several units, each its own instance, has
the coefficient over the square root of its whole gate area."""

import math
import re
from dataclasses import dataclass

from spurtile import tech

LIBRARY = "libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib"
PARAMETER = re.compile(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(delvto|factuo)_mm\s*=\s*(\S+)\s*$", re.IGNORECASE)


class MismatchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Coefficients:
    """One polarity: threshold in mV um and mobility factor in percent um, one sigma of one device."""

    threshold_mv_um: float
    mobility_pct_um: float

    def threshold_mv(self, area_um2):
        return self.threshold_mv_um / math.sqrt(area_um2)

    def mobility_pct(self, area_um2):
        return self.mobility_pct_um / math.sqrt(area_um2)


def read(path=None):
    """{'nmos': Coefficients, 'pmos': Coefficients} from the kit's library, or from `path`."""
    path = path or tech.kit_file(LIBRARY, "MOS mismatch library", MismatchError)
    try:
        text = open(path).read()
    except OSError as failure:
        raise MismatchError(f"cannot read {path}: {failure.strerror}") from None
    found = {}
    for line in text.splitlines():
        match = PARAMETER.match(line)
        if match:
            polarity, name, value = match.group(1).lower(), match.group(2).lower(), match.group(3)
            try:
                number = float(value)
            except ValueError:
                raise MismatchError(f"{path}: {line.strip()!r} has no number") from None
            if not number > 0:
                raise MismatchError(f"{path}: {line.strip()!r} is not a positive sigma")
            found[(polarity, name)] = number
    missing = [f"sg13g2_lv_{polarity}_{name}_mm" for polarity in ("nmos", "pmos") for name in ("delvto", "factuo")
               if (polarity, name) not in found]
    if missing:
        raise MismatchError(f"{path} does not set {', '.join(missing)}")
    # the library gives volts and a fraction for one square micron
    return {polarity: Coefficients(found[(polarity, "delvto")] * 1e3, found[(polarity, "factuo")] * 1e2)
            for polarity in ("nmos", "pmos")}


def pair_offset_mv(coefficients, pair_area, load_area, gm_pair, gm_load, overdrive_pair, overdrive_load):
    """One sigma of the input offset of a differential pair with a mirror load, in mV.

    Areas are one device's whole gate area in um2, gm a device's transconductance, and the
    overdrives ID/gm in V of each device, by which a mobility error turns into a gate voltage.
    Each term counts both devices of its pair."""
    nmos, pmos = coefficients["nmos"], coefficients["pmos"]
    ratio = gm_load / gm_pair
    pair = nmos.threshold_mv(pair_area) ** 2 + (overdrive_pair * 1e3 * nmos.mobility_pct(pair_area) / 100) ** 2
    load = pmos.threshold_mv(load_area) ** 2 + (overdrive_load * 1e3 * pmos.mobility_pct(load_area) / 100) ** 2
    return math.sqrt(2 * pair + 2 * ratio ** 2 * load)
