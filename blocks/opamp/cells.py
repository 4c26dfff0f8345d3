"""The op-amp's arrays and top-level description, sized by blocks/opamp/sizing.toml."""

import tomllib
from pathlib import Path

from blocks.opamp import floorplan
from spurtile.block import Block, Instance
from spurtile.passive import Capacitor, PassiveArray, Resistor
from spurtile.pattern import DUMMY, Device, MosArray

SIZING = Path(__file__).with_name("sizing.toml")
COMPACT = Path(__file__).with_name("sizing_compact.toml")
PINS = {"INP": ("INPUT", "ANALOG"), "INN": ("INPUT", "ANALOG"), "OUT": ("OUTPUT", "ANALOG"),
        "IBIAS": ("INPUT", "ANALOG"), "VDD": ("INOUT", "POWER"), "VSS": ("INOUT", "GROUND")}
PORTS = list(PINS)


def read_sizing(path=SIZING):
    with open(path, "rb") as handle:
        return tomllib.load(handle)


def centroid_rows(units):
    """ABBA and BAAB rows between dummies, two units of each device per row."""
    if units < 2 or units % 2:
        raise ValueError(f"a matched pair needs an even number of units per device, not {units}")
    return ["D" + ("ABBA" if row % 2 == 0 else "BAAB") + "D" for row in range(units // 2)]


def spread(counts):
    """Letters interleaved so that each is spread evenly along the sequence."""
    total = sum(counts.values())
    placed = {letter: 0 for letter in counts}
    sequence = []
    for step in range(total):
        # the letter furthest behind its even share goes next
        letter = max(counts, key=lambda name: (counts[name] * (step + 1) / total - placed[name], counts[name]))
        placed[letter] += 1
        sequence.append(letter)
    return "".join(sequence)


def mirror_row(centre, counts):
    """One row symmetric about its centre letter, dummies at both ends."""
    half = {letter: count // 2 for letter, count in counts.items() if count}
    if any(count % 2 for count in counts.values()):
        raise ValueError(f"counts {counts} must be even to mirror about {centre}")
    side = spread(half)
    return "D" + side[::-1] + centre + side + "D"


def folded_rows(centre, counts):
    """The mirrored row folded at its centre letter into two rows of equal columns.

    The second row is the right half read back, so every unit stands over its mirror partner and
    both rows hold each letter in the same columns. The centre letter ends the first row over a
    dummy."""
    row = mirror_row(centre, counts)
    middle = len(row) // 2
    return [row[:middle + 1], row[middle + 1:][::-1] + DUMMY]


def pair(sizing=None):
    sizing = sizing or read_sizing()
    size = sizing["pair"]
    return MosArray(
        name="opamp_pair", polarity="nmos", width=size["finger"], length=size["length"],
        pattern=centroid_rows(size["units"]),
        devices={"A": Device("M1", drain="N1", gate="INN", source="TAIL"),
                 "B": Device("M2", drain="N2", gate="INP", source="TAIL")},
        ports=["INN", "INP", "N1", "N2", "TAIL", "VSS"])


def load(sizing=None):
    sizing = sizing or read_sizing()
    size = sizing["load"]
    return MosArray(
        name="opamp_load", polarity="pmos", width=size["finger"], length=size["length"],
        pattern=centroid_rows(size["units"]),
        devices={"A": Device("M3", drain="N1", gate="N1", source="VDD"),
                 "B": Device("M4", drain="N2", gate="N1", source="VDD")},
        ports=["N1", "N2", "VDD"])


def m6(sizing=None):
    sizing = sizing or read_sizing()
    size = sizing["m6"]
    return MosArray(
        name="opamp_m6", polarity="pmos", width=size["finger"], length=size["length"],
        pattern=stacked_rows({"A": size["units"]}, size.get("rows", 1)),
        devices={"A": Device("M6", drain="OUT", gate="N2", source="VDD")},
        ports=["N2", "OUT", "VDD"])


def stacked_rows(counts, rows):
    """The letters spread along one sequence, symmetric about its middle where the counts allow, and
    cut into `rows` rows of equal columns read back and forth. A short last row is filled out with
    dummies at both ends, and every row ends in dummies."""
    if rows < 1:
        raise ValueError(f"stacked rows need at least one row, not {rows}")
    middle = {letter: count % 2 for letter, count in counts.items() if count % 2}
    side = spread({letter: count // 2 for letter, count in counts.items() if count // 2})
    sequence = side[::-1] + "".join(sorted(middle)) + side
    columns = -(-len(sequence) // rows)
    if (rows - 1) * columns >= len(sequence):
        raise ValueError(f"{len(sequence)} units do not fill {rows} rows")
    cut = [sequence[start:start + columns] for start in range(0, len(sequence), columns)]
    short = columns - len(cut[-1])
    cut[-1] = DUMMY * (short // 2) + cut[-1] + DUMMY * (short - short // 2)
    return [DUMMY + (row if index % 2 == 0 else row[::-1]) + DUMMY for index, row in enumerate(cut)]


def bias(sizing=None):
    sizing = sizing or read_sizing()
    size = sizing["bias"]
    counts = {"A": size["reference_units"], "B": size["tail_units"], "C": size["sink_units"]}
    if "rows" in size:
        pattern = stacked_rows(counts, size["rows"])
    elif size["reference_units"] == 1:
        pattern = folded_rows("A", {"B": size["tail_units"], "C": size["sink_units"]})
    else:
        raise ValueError("the bias row is mirrored about a single reference unit unless the sizing gives its rows")
    return MosArray(
        name="opamp_bias", polarity="nmos", width=size["finger"], length=size["length"],
        pattern=pattern,
        devices={"A": Device("M8", drain="IBIAS", gate="IBIAS", source="VSS"),
                 "B": Device("M5", drain="TAIL", gate="IBIAS", source="VSS"),
                 "C": Device("M7", drain="OUT", gate="IBIAS", source="VSS")},
        ports=["IBIAS", "TAIL", "OUT", "VSS"])


def rc(sizing=None):
    sizing = sizing or read_sizing()
    size = sizing["rc"]
    return PassiveArray(
        name="opamp_rc", kind="rppd", width=size["width"], length=size["length"],
        pattern=["D" + "R" * size["segments"] + "D"],
        devices={"R": Resistor("RC", plus="N2", minus="NC")},
        ports=["N2", "NC", "VSS"])


def plate_rows(plates, letter="C", most=8):
    """Rows of at most `most` plates, as few rows as that allows and as even as they can be. A short
    last row is filled out with dummies at both ends, so every row has the same columns."""
    if plates < 1:
        raise ValueError(f"Cc needs at least one plate, not {plates}")
    rows = -(-plates // most)
    columns = -(-plates // rows)
    last = plates - (rows - 1) * columns
    left = (columns - last) // 2
    return [letter * columns] * (rows - 1) + [DUMMY * left + letter * last + DUMMY * (columns - last - left)]


def cc(sizing=None):
    sizing = sizing or read_sizing()
    size = sizing["cc"]
    # dummy plates sit on OUT, which the bottom plates already reach
    return PassiveArray(
        name="opamp_cc", kind="cap_cmim", width=size["side"], length=size["side"],
        pattern=plate_rows(size["plates"], most=size.get("columns", 8)),
        devices={"C": Capacitor("CC", top="NC", bottom="OUT")}, dummy="OUT",
        ports=["NC", "OUT"])


def opamp(sizing=None):
    sizing = sizing or read_sizing()
    return Block("opamp", PORTS, [
        Instance("PAIR", pair(sizing), {net: net for net in ["INN", "INP", "N1", "N2", "TAIL", "VSS"]}),
        Instance("LOAD", load(sizing), {"N1": "N1", "N2": "N2", "VDD": "VDD"}),
        Instance("M6", m6(sizing), {"N2": "N2", "OUT": "OUT", "VDD": "VDD"}),
        Instance("BIAS", bias(sizing), {net: net for net in ["IBIAS", "TAIL", "OUT", "VSS"]}),
        Instance("RC", rc(sizing), {"N2": "N2", "NC": "NC", "VSS": "VSS"}),
        Instance("CC", cc(sizing), {"NC": "NC", "OUT": "OUT"}),
    ], PINS, ring="VSS")


def compact(sizing=None):
    """The op-amp drawn for area: the same circuit from blocks/opamp/sizing_compact.toml, its arrays
    named opamp_compact_pair and so on. It lists its instances itself, so that a fault planted in the
    op-amp's own list leaves it alone."""
    sizing = sizing or read_sizing(COMPACT)
    block = Block("opamp", PORTS, [
        Instance("PAIR", pair(sizing), {net: net for net in ["INN", "INP", "N1", "N2", "TAIL", "VSS"]}),
        Instance("LOAD", load(sizing), {"N1": "N1", "N2": "N2", "VDD": "VDD"}),
        Instance("M6", m6(sizing), {"N2": "N2", "OUT": "OUT", "VDD": "VDD"}),
        Instance("BIAS", bias(sizing), {net: net for net in ["IBIAS", "TAIL", "OUT", "VSS"]}),
        Instance("RC", rc(sizing), {"N2": "N2", "NC": "NC", "VSS": "VSS"}),
        Instance("CC", cc(sizing), {"NC": "NC", "OUT": "OUT"}),
    ], PINS, ring="VSS", options=dict(sizing.get("floorplan", {})))
    block.rename("opamp_compact")
    return block


def _compact_array(describe_wide, name):
    def describe():
        array = describe_wide(read_sizing(COMPACT))
        array.name = name
        return array
    return describe


# drawn arrays, and the top cells with their floorplans
ARRAYS = {"opamp_pair": pair, "opamp_load": load, "opamp_bias": bias, "opamp_m6": m6, "opamp_rc": rc,
          "opamp_cc": cc}
ARRAYS.update({name.replace("opamp", "opamp_compact"): _compact_array(describe, name.replace("opamp", "opamp_compact"))
               for name, describe in list(ARRAYS.items())})
BLOCKS = {"opamp": (opamp, floorplan.draw), "opamp_compact": (compact, floorplan.draw_compact)}
