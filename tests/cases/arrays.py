"""Array descriptions of the regression set in signoff/arrays.toml."""

from spurtile.pattern import Device, MosArray


def dummy_between_pmos():
    return MosArray(
        name="dummy_between_pmos", polarity="pmos", width=0.785, length=0.39,
        pattern=["DADAADDDD", "ADDDDDDDD", "DDDDDDADD"],
        devices={"A": Device("MA", drain="NA", gate="NA", source="S")})


def dummy_between_nmos():
    return MosArray(
        name="dummy_between_nmos", polarity="nmos", width=3.98, length=1.775,
        pattern=["DABAD", "DDADB"],
        devices={"A": Device("MA", drain="NA", gate="NA", source="S"),
                 "B": Device("MB", drain="NB", gate="NB", source="S")})


def three_device_nmos():
    return MosArray(
        name="three_device_nmos", polarity="nmos", width=0.725, length=0.485,
        pattern=["DBBCADCDD", "DABCDCDBD"],
        devices={"A": Device("MA", drain="NA", gate="G", source="S"),
                 "B": Device("MB", drain="NB", gate="NB", source="S"),
                 "C": Device("MC", drain="NC", gate="G", source="S")})


def three_row_pmos():
    return MosArray(
        name="three_row_pmos", polarity="pmos", width=3.59, length=7.525,
        pattern=["DCBDDDDD", "CCCDBCBC", "DAAAADCD"],
        devices={"A": Device("MA", drain="NA", gate="G", source="OTHER"),
                 "B": Device("MB", drain="NB", gate="GB", source="VDD"),
                 "C": Device("MC", drain="NC", gate="NC", source="VDD")})


def minimum_nmos():
    return MosArray(
        name="minimum_nmos", polarity="nmos", width=0.3, length=0.13, pattern=["DABBAD"],
        devices={"A": Device("MA", drain="NA", gate="GA", source="S"),
                 "B": Device("MB", drain="NB", gate="GB", source="S")})


def minimum_pmos():
    return MosArray(
        name="minimum_pmos", polarity="pmos", width=0.3, length=0.13, pattern=["DABBAD"],
        devices={"A": Device("MA", drain="NA", gate="GA", source="VDD"),
                 "B": Device("MB", drain="NB", gate="GB", source="VDD")})


def two_row_nmos():
    return MosArray(
        name="two_row_nmos", polarity="nmos", width=1.5, length=2.0, pattern=["DABBAD", "DBAABD"],
        devices={"A": Device("MA", drain="NA", gate="INA", source="TAIL"),
                 "B": Device("MB", drain="NB", gate="INB", source="TAIL")})


def two_row_pmos():
    return MosArray(
        name="two_row_pmos", polarity="pmos", width=2.0, length=0.5, pattern=["DABAD", "DBABD"],
        devices={"A": Device("MA", drain="NA", gate="NA", source="VDD"),
                 "B": Device("MB", drain="NB", gate="NA", source="VDD")})


def dummy_middle_nmos():
    return MosArray(
        name="dummy_middle_nmos", polarity="nmos", width=1.0, length=1.0, pattern=["DAADBBD"],
        devices={"A": Device("MA", drain="NA", gate="GA", source="VSS"),
                 "B": Device("MB", drain="NB", gate="GB", source="VSS")})


def boost_pmos():
    return MosArray(
        name="boost_pmos", polarity="pmos", width=2.0, length=0.5, pattern=["DAAD"],
        devices={"A": Device("MB", drain="GATE", gate="CLKB", source="TOP")},
        well="TOP", dummy="TOP")


ARRAYS = {describe.__name__: describe for describe in (
    dummy_between_pmos, dummy_between_nmos, three_device_nmos, three_row_pmos, minimum_nmos, minimum_pmos,
    two_row_nmos, two_row_pmos, dummy_middle_nmos, boost_pmos)}


def tall_wide_pmos():
    return MosArray(
        name="tall_wide_pmos", polarity="pmos", width=10.0, length=10.0, pattern=["DABABABABABABD"] * 5,
        devices={"A": Device("MA", drain="NA", gate="GA", source="VDD"),
                 "B": Device("MB", drain="NB", gate="GB", source="VDD")})


# Descriptions that the compiler must refuse. tall_wide_pmos was drawn once with its middle rows
# 30 um from the ring, and the kit's deck flagged LU.a there.
REFUSED = {"tall_wide_pmos": tall_wide_pmos}
