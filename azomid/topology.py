"""Device lists of the BSAMP cells: what each device is and how it is wired."""

from dataclasses import dataclass

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
RHIGH = "rhigh"
CMIM = "cap_cmim"

MODELS = (NMOS, PMOS, RHIGH, CMIM)

# Sizes that each kind of device takes from the sizing, in um or as a count
SIZE_KEYS = {NMOS: ("w", "l", "ng"), PMOS: ("w", "l", "ng"), RHIGH: ("w", "l", "segments"), CMIM: ("w", "l")}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    nets: tuple  # MOS: d g s b; rhigh: 1 2 bn; cap_cmim: top bottom
    role: str


CORE_PORTS = ("VDD", "VDDH", "VSS", "VIN", "VOUT", "STBY", "STBY_N", "VH", "VL", "VX")

CORE = (
    # INPUT
    Device("cin", CMIM, ("VI", "VIN"), "input coupling capacitor CIN, top plate on VI"),
    Device("mvpd", NMOS, ("VI", "STBY", "VSS", "VSS"), "pulls VI to VSS in standby"),

    # MAIN CHAIN ON VX
    Device("ma1n", NMOS, ("N1", "VI", "VSS", "VSS"), "MA1 NMOS"),
    Device("ma1p", PMOS, ("N1", "VI", "VX", "VDD"), "MA1 PMOS"),
    Device("ma2n", NMOS, ("N2", "N1", "VSS", "VSS"), "MA2 NMOS"),
    Device("ma2p", PMOS, ("N2", "N1", "VX", "VDD"), "MA2 PMOS"),
    Device("ma3n", NMOS, ("VO", "N2", "VSS", "VSS"), "MA3 NMOS"),
    Device("ma3p", PMOS, ("VO", "N2", "VX", "VDD"), "MA3 PMOS"),

    # HEADER AND ITS CUT-OFF
    Device("mpc", PMOS, ("VC", "STBY", "VDD", "VDDH"), "cut-off PMOS of the header"),
    Device("mph", PMOS, ("VX", "VBP", "VC", "VDD"), "header MPH"),
    Device("cx", CMIM, ("VX", "VSS"), "VX decoupling capacitor CX"),

    # BIAS REFERENCE
    Device("mpcb", PMOS, ("VB", "STBY", "VDD", "VDDH"), "cut-off PMOS of the bias reference"),
    Device("mpb", PMOS, ("VBP", "VBP", "VB", "VDD"), "diode PMOS of the bias reference"),
    Device("rref", RHIGH, ("VBP", "VSS", "VSS"), "bias reference resistor"),

    # SUB AMPLIFIER BETWEEN VH AND VL
    Device("mshc", NMOS, ("VH", "STBY_N", "SH", "VSS"), "cut-off of the sub amplifier on VH"),
    Device("msp", PMOS, ("VS", "VO", "SH", "VDD"), "sub amplifier PMOS"),
    Device("msn", NMOS, ("VS", "VO", "SL", "VSS"), "sub amplifier NMOS"),
    Device("mslc", NMOS, ("SL", "STBY_N", "VL", "VSS"), "cut-off of the sub amplifier on VL"),

    # FEEDBACK
    Device("rfb", RHIGH, ("VS", "VI", "VSS"), "feedback resistor RFB"),
    Device("cfb", CMIM, ("VI", "VS"), "feedback capacitor CFB, top plate on VI"),

    # OUTPUT BUFFER
    Device("mb1n", NMOS, ("VB1", "VO", "VSS", "VSS"), "buffer stage 1 NMOS"),
    Device("mb1p", PMOS, ("VB1", "VO", "VX", "VDD"), "buffer stage 1 PMOS, on VX"),
    Device("mb2n", NMOS, ("VOUT", "VB1", "SB2", "VSS"), "buffer stage 2 NMOS"),
    Device("mb2p", PMOS, ("VOUT", "VB1", "VDD", "VDD"), "buffer stage 2 PMOS"),
    Device("mb2f", NMOS, ("SB2", "STBY_N", "VSS", "VSS"), "zigzag cut-off of buffer stage 2"),
)

CELLS = {"bsamp_core": (CORE_PORTS, CORE)}
