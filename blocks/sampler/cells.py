"""The bootstrapped sampler's arrays and top-level description, sized by blocks/sampler/sizing.toml."""

import tomllib
from pathlib import Path

from blocks.sampler import floorplan
from spurtile.block import Block, Instance
from spurtile.passive import Capacitor, PassiveArray, Resistor
from spurtile.pattern import DUMMY, Device, MosArray

SIZING = Path(__file__).with_name("sizing.toml")
PINS = {"VIN": ("INPUT", "ANALOG"), "VHOLD": ("OUTPUT", "ANALOG"), "CLK": ("INPUT", "SIGNAL"),
        "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
PORTS = list(PINS)


def read_sizing(path=SIZING):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def switch(sizing=None):
    """The switch and its half-size cancelling dummy, which shares VHOLD on both sides. The dummy
    turns on from the twice-delayed inverted clock, after the switch gate has fallen, so it takes
    its channel charge from VHOLD and not through the switch from VIN. The end dummies sit on VHOLD
    as well, so no off device joins the hold node to VSS, where it would leak at 125 C.

    MSD stands left of MS, so GATE's bus is the outermost, beside CLKBDD's. Between the dummies' VHOLD
    bus and CLKBDD's, as it was with MSD in the middle, it put 1.2 fF from GATE onto the hold node,
    which doubled the pedestal after extraction."""
    sizing = sizing or read_sizing()
    size = sizing["switch"]
    if size["units"] % 2:
        raise ValueError(f"the switch needs an even unit count to have a half-size dummy, not {size['units']}")
    return MosArray(
        name="sampler_switch", polarity="nmos", width=size["finger"], length=size["length"],
        pattern=[DUMMY + "B" * (size["units"] // 2) + "A" * size["units"] + DUMMY],
        devices={"A": Device("MS", drain="VIN", gate="GATE", source="VHOLD"),
                 "B": Device("MSD", drain="VHOLD", gate="CLKBDD", source="VHOLD")},
        dummy="VHOLD")


def boost(sizing=None):
    """The PMOS devices on the boosted top plate, in a well of their own on TOP. TOP rises to about
    VIN + VDD in track, so a well on VDD would forward-bias their junctions and clamp the gate."""
    sizing = sizing or read_sizing()
    size = sizing["boost"]
    return MosArray(
        name="sampler_boost", polarity="pmos", width=size["finger"], length=size["length"],
        pattern=[DUMMY + "C" * size["charge_units"] + "A" * size["top_units"] + "B" * size["pull_units"] + DUMMY],
        devices={"A": Device("MBT", drain="GATE", gate="PGATE", source="TOP"),
                 "B": Device("MBP", drain="PGATE", gate="GATE", source="TOP"),
                 "C": Device("MBC", drain="VDD", gate="GATE", source="TOP")},
        well="TOP", dummy="TOP")


def stack(sizing=None):
    """The switch gate's pull-down: a cascode on VDD over a device on CLKB, ending on BOTTOM.

    The stack ends on the bottom plate, not on VSS, so at the hold edge the switch gate falls to
    the bottom plate while that is still near VIN, and the cascode sees no more than VDD. CASC is
    kicked above VDD by the CLKB edge, so the row has no dummies, whose gates would sit on a rail."""
    sizing = sizing or read_sizing()
    size = sizing["stack"]
    if size["off_units"] % 2:
        raise ValueError(f"MOFF flanks the cascode on both sides, so it needs an even unit count, not {size['off_units']}")
    off = "A" * (size["off_units"] // 2)
    return MosArray(
        name="sampler_stack", polarity="nmos", width=size["finger"], length=size["length"],
        pattern=[off + "C" * size["cascode_units"] + off],
        devices={"C": Device("MCAS", drain="GATE", gate="VDD", source="CASC"),
                 "A": Device("MOFF", drain="BOTTOM", gate="CLKB", source="CASC")})


def pull(sizing=None):
    """The top-switch kick and the bottom-plate devices at minimum length. MPASSN reaches BOTTOM
    through RPASS, so it sits apart from the devices on BOTTOM."""
    sizing = sizing or read_sizing()
    size = sizing["pull"]
    # GATE's bus comes last, beside CLK, which rises with it
    row = (DUMMY + "T" * size["pass_units"] + DUMMY + "W" * size["wide_units"] + "K" * size["kick_units"]
           + "P" * size["follow_units"] + DUMMY)
    return MosArray(
        name="sampler_pull", polarity="nmos", width=size["finger"], length=size["length"], pattern=[row],
        devices={"K": Device("MKICK", drain="PGATE", gate="CLK", source="BOTTOM"),
                 "P": Device("MFOLLOW", drain="PGATE", gate="GATE", source="BOTTOM"),
                 "T": Device("MPASSN", drain="VIN", gate="EN", source="PASS"),
                 "W": Device("MWIDE", drain="VSS", gate="CLKBD", source="BOTTOM")})


def rpass(sizing=None):
    """The resistor between the strong bottom-plate path and BOTTOM. With it and CBOT, the bottom
    plate, and so the gate, follows a fast input step later than the input and sooner than the
    hold node. Without either, the gate ran 1.32 V above VHOLD on a 0.4 V to 0.9 V step in track
    at ss_hot."""
    sizing = sizing or read_sizing()
    size = sizing["rpass"]
    return PassiveArray(name="sampler_rpass", kind="rppd", width=size["width"], length=size["length"],
                        pattern=[DUMMY + "R" * size["segments"] + DUMMY],
                        devices={"R": Resistor("RPASS", plus="PASS", minus="BOTTOM")})


def weak(sizing=None):
    """The long devices on the bottom plate: the weak input device that ramps the boost, and the
    narrow pull-down that lets the bottom plate fall no faster than the gate. MIN stands last, so
    GATE's bus is the outermost, with the dummies' VSS bus as its only neighbour rather than CLKB,
    which falls as the gate rises."""
    sizing = sizing or read_sizing()
    size = sizing["weak"]
    return MosArray(
        name="sampler_weak", polarity="nmos", width=size["finger"], length=size["length"],
        pattern=["N" * size["narrow_units"] + DUMMY + "I" * size["input_units"] + DUMMY],
        devices={"I": Device("MIN", drain="VIN", gate="GATE", source="BOTTOM"),
                 "N": Device("MNARROW", drain="VSS", gate="CLKB", source="BOTTOM")})


def logic_n(sizing=None):
    sizing = sizing or read_sizing()
    size = sizing["logic_n"]
    return MosArray(
        name="sampler_logic_n", polarity="nmos", width=size["finger"], length=size["length"],
        pattern=[DUMMY + "ABCEFG" + DUMMY],
        devices={"A": Device("MINVN", drain="CLKB", gate="CLK", source="VSS"),
                 "B": Device("MDLY1N", drain="CLKBD", gate="SLOW1", source="VSS"),
                 "C": Device("MDLY2N", drain="CLKBDD", gate="SLOW2", source="VSS"),
                 "E": Device("MENBN", drain="ENB", gate="EN", source="VSS"),
                 "F": Device("MNOR1N", drain="EN", gate="CLKB", source="VSS"),
                 "G": Device("MNOR2N", drain="EN", gate="CLKBD", source="VSS")})


def logic_p(sizing=None):
    """The logic PMOS devices with the cascode lift and the PMOS half of the strong bottom-plate path.

    In the NOR, the device on CLKB sits at VDD and the one on the delayed CLKBD at the output. The
    other order leaves the inner node floating above VDD once CLKBD has risen."""
    sizing = sizing or read_sizing()
    size = sizing["logic_p"]
    row = DUMMY + "ABCEFL" + DUMMY + "G" + DUMMY + "T" * size["pass_units"] + DUMMY
    return MosArray(
        name="sampler_logic_p", polarity="pmos", width=size["finger"], length=size["length"], pattern=[row],
        devices={"A": Device("MINVP", drain="CLKB", gate="CLK", source="VDD"),
                 "B": Device("MDLY1P", drain="CLKBD", gate="SLOW1", source="VDD"),
                 "C": Device("MDLY2P", drain="CLKBDD", gate="SLOW2", source="VDD"),
                 "E": Device("MENBP", drain="ENB", gate="EN", source="VDD"),
                 "F": Device("MNOR1P", drain="NORM", gate="CLKB", source="VDD"),
                 "L": Device("MLIFT", drain="CASC", gate="CLKB", source="VDD"),
                 "G": Device("MNOR2P", drain="EN", gate="CLKBD", source="NORM"),
                 "T": Device("MPASSP", drain="VIN", gate="ENB", source="PASS")})


def delay(polarity, sizing=None):
    """The two slow inverters of the delay chain, one array of each polarity."""
    sizing = sizing or read_sizing()
    size = sizing["delay"]
    rail = "VSS" if polarity == "nmos" else "VDD"
    letter = "N" if polarity == "nmos" else "P"
    return MosArray(
        name=f"sampler_delay_{polarity[0]}", polarity=polarity, width=size["finger"], length=size["length"],
        pattern=[DUMMY + "AB" + DUMMY],
        devices={"A": Device(f"MSLOW1{letter}", drain="SLOW1", gate="CLKB", source=rail),
                 "B": Device(f"MSLOW2{letter}", drain="SLOW2", gate="CLKBD", source=rail)})


def plates(name, device, side, rows=1, columns=1):
    return PassiveArray(name=name, kind="cap_cmim", width=side, length=side, pattern=["C" * columns] * rows,
                        devices={"C": device})


def capacitors(sizing=None):
    sizing = sizing or read_sizing()
    boost_cap = plates("sampler_cboost", Capacitor("CB", top="TOP", bottom="BOTTOM"), sizing["cboost"]["side"])
    # four plates in two rows keep Metal5 and TopMetal1 below the width that needs slits
    hold_cap = plates("sampler_chold", Capacitor("CH", top="VHOLD", bottom="VSS"), sizing["chold"]["side"], 2, 2)
    side = sizing["cdelay"]["side"]
    delay_caps = PassiveArray(
        name="sampler_cdelay", kind="cap_cmim", width=side, length=side, pattern=["AB"],
        devices={"A": Capacitor("CD1", top="SLOW1", bottom="VSS"), "B": Capacitor("CD2", top="SLOW2", bottom="VSS")})
    bottom_cap = plates("sampler_cbottom", Capacitor("CBOT", top="BOTTOM", bottom="VSS"), sizing["cbottom"]["side"])
    return boost_cap, hold_cap, delay_caps, bottom_cap


def sampler(sizing=None):
    sizing = sizing or read_sizing()
    boost_cap, hold_cap, delay_caps, bottom_cap = capacitors(sizing)
    arrays = [("SWITCH", switch(sizing)), ("BOOST", boost(sizing)), ("STACK", stack(sizing)),
              ("PULL", pull(sizing)), ("RPASS", rpass(sizing)),
              ("WEAK", weak(sizing)), ("LOGICN", logic_n(sizing)), ("LOGICP", logic_p(sizing)),
              ("DELAYN", delay("nmos", sizing)), ("DELAYP", delay("pmos", sizing)),
              ("CBOOST", boost_cap), ("CHOLD", hold_cap), ("CDELAY", delay_caps),
              ("CBOTTOM", bottom_cap)]
    # every array port is a block net of the same name
    return Block("sampler", PORTS, [Instance(name, array, {net: net for net in array.ports})
                                    for name, array in arrays], PINS, ring="VSS")


def arrays(sizing=None):
    return {instance.cell.name: instance.cell for instance in sampler(sizing).instances}


# drawn arrays, and the top cell with its floorplan
ARRAYS = {name: (lambda name=name: arrays()[name]) for name in
          ["sampler_switch", "sampler_boost", "sampler_stack", "sampler_pull", "sampler_rpass", "sampler_weak",
           "sampler_logic_n", "sampler_logic_p", "sampler_delay_n", "sampler_delay_p", "sampler_cboost", "sampler_chold",
           "sampler_cdelay", "sampler_cbottom"]}
BLOCKS = {"sampler": (sampler, floorplan.draw)}
