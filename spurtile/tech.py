"""IHP SG13G2 layers and the drawing rules that spurtile uses, in um."""

import os
from pathlib import Path

KIT = "ihp-sg13g2"
DBU = 0.001
GRID = 0.005

# layer, datatype
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
METAL4_TEXT = (50, 25)
VIA4 = (66, 0)
SALBLOCK = (28, 0)
NWELL = (31, 0)
MIM = (36, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
METAL5_TEXT = (67, 25)
EXTBLOCK = (111, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
TOPMETAL1_PIN = (126, 2)
TOPMETAL1_TEXT = (126, 25)
POLYRES = (128, 0)
VMIM = (129, 0)
TOPVIA2 = (133, 0)
TOPMETAL2 = (134, 0)
TOPMETAL2_PIN = (134, 2)
TOPMETAL2_TEXT = (134, 25)

PIN = {METAL1: METAL1_PIN, METAL2: METAL2_PIN, METAL3: METAL3_PIN, METAL4: METAL4_PIN, METAL5: METAL5_PIN,
       TOPMETAL1: TOPMETAL1_PIN, TOPMETAL2: TOPMETAL2_PIN}
TEXT = {METAL1: METAL1_TEXT, METAL2: METAL2_TEXT, METAL3: METAL3_TEXT, METAL4: METAL4_TEXT, METAL5: METAL5_TEXT,
        TOPMETAL1: TOPMETAL1_TEXT, TOPMETAL2: TOPMETAL2_TEXT}

# metals from the bottom up, and the cut between each metal and the next
METALS = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
CUTS = [VIA1, VIA2, VIA3, VIA4, TOPVIA1, TOPVIA2]

# devices of the kit that the netlister may name
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
MIN_WIDTH = 0.15      # Act.e
MIN_LENGTH = 0.13     # Gat.a1, Gat.a2

# NWell
NW_A = 0.62           # width
NW_C = 0.31           # enclosure of P+ Activ
NW_E = 0.24           # enclosure of N+ Activ (tie)
NW_D = 0.31           # space to N+ Activ outside

# Activ
ACT_A = 0.15
ACT_B = 0.21

# GatPoly
GAT_A = 0.13
GAT_B = 0.18
GAT_C = 0.18          # extension over Activ
GAT_D = 0.07          # space to Activ

# pSD
PSD_C = 0.18          # enclosure of P+ Activ in NWell
PSD_C1 = 0.03         # enclosure of P+ Activ in PWell
PSD_D = 0.18          # space to N+ Activ
PSD_E = 0.30          # enclosure of PMOS gate endcaps

# Cont
CNT_A = 0.16
CNT_B1 = 0.20         # space inside arrays, used everywhere
CNT_C = 0.07          # Activ enclosure
CNT_D = 0.07          # GatPoly enclosure
CNT_E = 0.14          # Cont on GatPoly to Activ
CNT_F = 0.11          # Cont on Activ to GatPoly

# Metal1
M1_A = 0.16
M1_B = 0.18
M1_C1 = 0.05          # endcap over Cont
M1_E = 0.22           # space beside lines wider than 0.3 um, run above 1 um

# Via1 and Metal2 to Metal5
V1_A = 0.19
V1_B = 0.22           # space
V1_B1 = 0.29          # space inside arrays, used everywhere
V1_C = 0.01
V1_C1 = 0.05
VN_A = 0.19           # Via2 to Via4
VN_B = 0.22
MN_A = 0.20
MN_B = 0.21
MN_C = 0.005
MN_C1 = 0.05
MN_E = 0.24           # space beside lines wider than 0.39 um, run above 1 um

# latch-up
LU_B = 20.0

# array drawing choices, each wider than the rule beside it
STRIPE = 0.26         # diffusion stripes and gate stubs, over V1_A + 2 V1_C
BUS = 0.42            # Metal2 buses and Metal3 trunks, over MN_A
BUS_GAP = 0.40        # between buses, over MN_E
TRUNK_GAP = 0.60      # devices to the first trunk
RING = 0.40           # guard-ring Activ and Metal1, over CNT_A + 2 CNT_C
RING_GAP = 0.60       # content to ring, over ACT_B and PSD_D
RING_PSD = 0.10       # pSD beyond the p+ ring, over PSD_C1

PIN_DATATYPE = 2
TEXT_DATATYPE = 25

# TopVia1, TopVia2 and the top metals
TV1_A = 0.42
TV1_B = 0.42
TV1_C = 0.10          # Metal5 enclosure
TV1_D = 0.42          # TopMetal1 enclosure
TM1_A = 1.64
TM1_B = 1.64
TV2_A = 0.90
TV2_B = 1.06
TV2_C = 0.50          # TopMetal1 enclosure
TV2_D = 0.50          # TopMetal2 enclosure
TM2_A = 2.00
TM2_B = 2.00

# rppd
RPPD_MIN_WIDTH = 0.5  # Rppd.a
RPPD_B = 0.18         # pSD enclosure of GatPoly
RPPD_C = 0.20         # SalBlock space to Cont, exactly
RPPD_D = 0.18         # EXTBlock enclosure of GatPoly
SAL_B = 0.42
SAL_C = 0.20          # SalBlock extension over GatPoly

# MIM
CMIM_MIN_SIDE = 1.14  # MIM.a
MIM_B = 0.60
MIM_C = 0.60          # Metal5 enclosure
MIM_D = 0.36          # MIM enclosure of TopVia1
MIM_E = 0.60          # TopMetal1 space to MIM
MIM_F = 1.30          # least area of one plate, um2


def kit_file(relative, what, error, plural=False):
    """A file below $PDK_ROOT/ihp-sg13g2, or `error` saying why it cannot be found."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error(f"PDK_ROOT is not set, so the kit's {what} cannot be found")
    path = Path(root, KIT, relative)
    if not path.is_file():
        raise error(f"the kit's {what} {'are' if plural else 'is'} missing: {path}")
    return path
