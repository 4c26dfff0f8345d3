"""Array descriptions of the op-amp's MOS cells.

Sizes are provisional, from the device facts of the architecture, until the
op-amp sizing is committed.
"""

from spurtile.pattern import Device, MosArray


def pair():
    return MosArray(
        name="opamp_pair", polarity="nmos", width=6.0, length=8.0,
        pattern=["DABBAD", "DBAABD"],
        devices={"A": Device("M1", drain="N1", gate="INN", source="TAIL"),
                 "B": Device("M2", drain="N2", gate="INP", source="TAIL")},
        ports=["INN", "INP", "N1", "N2", "TAIL", "VSS"])


def load():
    return MosArray(
        name="opamp_load", polarity="pmos", width=5.0, length=1.0,
        pattern=["DABBAD"],
        devices={"A": Device("M3", drain="N1", gate="N1", source="VDD"),
                 "B": Device("M4", drain="N2", gate="N1", source="VDD")},
        ports=["N1", "N2", "VDD"])


def bias():
    return MosArray(
        name="opamp_bias", polarity="nmos", width=5.0, length=8.0,
        pattern=["DCCCBABCCCD"],
        devices={"A": Device("M8", drain="IBIAS", gate="IBIAS", source="VSS"),
                 "B": Device("M5", drain="TAIL", gate="IBIAS", source="VSS"),
                 "C": Device("M7", drain="OUT", gate="IBIAS", source="VSS")},
        ports=["IBIAS", "TAIL", "OUT", "VSS"])


ARRAYS = {"opamp_pair": pair, "opamp_load": load, "opamp_bias": bias}
