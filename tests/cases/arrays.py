"""Array descriptions of the regression set in signoff/arrays.toml."""

from spurtile.passive import Capacitor, PassiveArray, Resistor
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


def undummied_pmos():
    return MosArray(
        name="undummied_pmos", polarity="pmos", width=9.675, length=0.13, pattern=["A", "A", "A", "A"],
        devices={"A": Device("MA", drain="NA", gate="G", source="SA")}, well="TOP", dummy="VDD")


def minimum_rppd():
    return PassiveArray(
        name="minimum_rppd", kind="rppd", width=0.5, length=0.5, pattern=["DRSRSD"],
        devices={"R": Resistor("RA", plus="A", minus="B"), "S": Resistor("RB", plus="C", minus="D")})


def two_row_rppd():
    return PassiveArray(
        name="two_row_rppd", kind="rppd", width=2.0, length=6.0, pattern=["DRRSD", "DSDRD"],
        devices={"R": Resistor("RA", plus="A", minus="B"), "S": Resistor("RB", plus="B", minus="VSS")},
        dummy="GUARD")


def minimum_cmim():
    return PassiveArray(
        name="minimum_cmim", kind="cap_cmim", width=1.14, length=1.145, pattern=["CCC"],
        devices={"C": Capacitor("C1", top="T", bottom="B")})


def narrow_cmim():
    # probe seed 1 drew these 1.14 um wide plates once with their only Vmim column cut off from the strap
    return PassiveArray(
        name="narrow_cmim", kind="cap_cmim", width=1.14, length=5.635, pattern=["BBD", "BAB", "DAB"],
        devices={"A": Capacitor("CA", top="C", bottom="VSS"), "B": Capacitor("CB", top="VSS", bottom="C")},
        dummy="GUARD")


def two_row_cmim():
    return PassiveArray(
        name="two_row_cmim", kind="cap_cmim", width=4.0, length=12.0, pattern=["DABD", "DBAD"],
        devices={"A": Capacitor("CA", top="TA", bottom="B"), "B": Capacitor("CB", top="TB", bottom="TA")})


ARRAYS = {describe.__name__: describe for describe in (
    dummy_between_pmos, dummy_between_nmos, three_device_nmos, three_row_pmos, minimum_nmos, minimum_pmos,
    two_row_nmos, two_row_pmos, dummy_middle_nmos, boost_pmos, undummied_pmos, minimum_rppd, two_row_rppd,
    minimum_cmim, narrow_cmim, two_row_cmim)}


def tall_wide_pmos():
    return MosArray(
        name="tall_wide_pmos", polarity="pmos", width=10.0, length=10.0, pattern=["DABABABABABABD"] * 5,
        devices={"A": Device("MA", drain="NA", gate="GA", source="VDD"),
                 "B": Device("MB", drain="NB", gate="GB", source="VDD")})


def square_minimum_cmim():
    return PassiveArray(
        name="square_minimum_cmim", kind="cap_cmim", width=1.14, length=1.14, pattern=["CCC"],
        devices={"C": Capacitor("C1", top="T", bottom="B")})


# Descriptions that the compiler must refuse. tall_wide_pmos was drawn once with its middle rows
# 30 um from the ring, and the kit's deck flagged LU.a there. square_minimum_cmim was drawn once
# with MIM.a plates of 1.14 um, whose 1.2996 um2 falls short of MIM.f.
REFUSED = {"tall_wide_pmos": tall_wide_pmos, "square_minimum_cmim": square_minimum_cmim}
