# ------------------------------------------------------------------------------
# topology.py            device list and nets of ota_fc
# ------------------------------------------------------------------------------
from dataclasses import dataclass

PINS = ("VDD", "VSS", "INP", "INN", "OUT")

KINDS = {
    "nfet_01v8":     {"polarity": "n", "min_l": 0.15},
    "pfet_01v8":     {"polarity": "p", "min_l": 0.15},
    "pfet_01v8_lvt": {"polarity": "p", "min_l": 0.35},
}
RESISTOR_KINDS = {
    "res_high_po_0p35": {"w": 0.35, "min_l": 0.51},
}
MIN_W = 0.42
MAX_L = 20.0
GRID = 0.005


@dataclass(frozen=True)
class Connection:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    body: str
    role: str


@dataclass(frozen=True)
class Resistor:
    name: str
    kind: str
    plus: str
    minus: str
    body: str
    role: str


# ------------------------------------------------------------------------------
# Signal path
# ------------------------------------------------------------------------------
# M1 drives the diode side of the NMOS mirror, so INP is the non-inverting
# input and OUT sits on the M2/M7/M9 side.

SIGNAL = (
    Connection("M1",  "nfet_01v8",     "f1",   "INP",  "tail", "VSS", "input pair"),
    Connection("M2",  "nfet_01v8",     "f2",   "INN",  "tail", "VSS", "input pair"),
    Connection("M3",  "nfet_01v8",     "tail", "vbn",  "VSS",  "VSS", "tail current source"),
    Connection("M4",  "pfet_01v8",     "f1",   "vbp",  "VDD",  "VDD", "folding current source"),
    Connection("M5",  "pfet_01v8",     "f2",   "vbp",  "VDD",  "VDD", "folding current source"),
    Connection("M6",  "pfet_01v8_lvt", "mir",  "vcp",  "f1",   "VDD", "PMOS cascode"),
    Connection("M7",  "pfet_01v8_lvt", "OUT",  "vcp",  "f2",   "VDD", "PMOS cascode"),
    Connection("M8",  "nfet_01v8",     "mir",  "vcn",  "s8",   "VSS", "NMOS cascode"),
    Connection("M9",  "nfet_01v8",     "OUT",  "vcn",  "s9",   "VSS", "NMOS cascode"),
    Connection("M10", "nfet_01v8",     "s8",   "mir",  "VSS",  "VSS", "NMOS mirror"),
    Connection("M11", "nfet_01v8",     "s9",   "mir",  "VSS",  "VSS", "NMOS mirror"),
)

# ------------------------------------------------------------------------------
# Constant-gm core and start-up
# ------------------------------------------------------------------------------
# MR2 is K times MR1 with RS in its source, so the core's gm is set by RS.
# The start-up pulls the PMOS mirror's gate down until MR1 conducts; MST4
# then holds st low and the start-up draws only the current of MST2 and MST3.

CORE = (
    Connection("MR1",  "nfet_01v8",     "vgn", "vgn", "VSS", "VSS", "core diode"),
    Connection("MR2",  "nfet_01v8",     "vgp", "vgn", "rs",  "VSS", "core source, K times MR1"),
    Connection("MRP1", "pfet_01v8_lvt", "vgn", "vgp", "VDD", "VDD", "core mirror"),
    Connection("MRP2", "pfet_01v8_lvt", "vgp", "vgp", "VDD", "VDD", "core mirror diode"),
)

START_UP = (
    Connection("MST1", "nfet_01v8", "vgp", "st",  "VSS", "VSS", "start-up pull-down"),
    Connection("MST2", "pfet_01v8", "st",  "VSS", "stm", "VDD", "start-up load"),
    Connection("MST3", "pfet_01v8", "stm", "VSS", "VDD", "VDD", "start-up load"),
    Connection("MST4", "nfet_01v8", "st",  "vgn", "VSS", "VSS", "start-up sense"),
)
START_UP_NETS = ("st", "stm")

# ------------------------------------------------------------------------------
# Bias network from the core
# ------------------------------------------------------------------------------
# MB0 is a whole number of the core mirror's unit device, and MB6 a whole
# number of the VBP diode's finger. MB5 and MB7 are diodes of their
# cascode's kind and length.

BIAS = (
    Connection("MB0", "pfet_01v8_lvt", "vbn", "vgp", "VDD", "VDD", "VBN leg of the core"),
    Connection("MB1", "nfet_01v8",     "vbn", "vbn", "VSS", "VSS", "VBN diode"),
    Connection("MB2", "nfet_01v8",     "vbp", "vbn", "VSS", "VSS", "VBP sink"),
    Connection("MB3", "pfet_01v8",     "vbp", "vbp", "VDD", "VDD", "VBP diode"),
    Connection("MB4", "nfet_01v8",     "vcp", "vbn", "VSS", "VSS", "VCP sink"),
    Connection("MB5", "pfet_01v8_lvt", "vcp", "vcp", "VDD", "VDD", "VCP diode"),
    Connection("MB6", "pfet_01v8",     "vcn", "vbp", "VDD", "VDD", "VCN source"),
    Connection("MB7", "nfet_01v8",     "vcn", "vcn", "VSS", "VSS", "VCN diode"),
)

OTA_FC = SIGNAL + CORE + START_UP + BIAS
RESISTORS = (
    Resistor("RS", "res_high_po_0p35", "rs", "VSS", "VSS", "core resistor"),
)
DEVICES = OTA_FC + RESISTORS


def connection(name):
    for device in DEVICES:
        if device.name == name:
            return device
    raise KeyError(name)
