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
    model: str   # a kit device, or one of our own cells
    nets: tuple  # MOS: d g s b; rhigh: 1 2 bn; cap_cmim: top bottom; a cell: its ports in order
    role: str


CORE_PORTS = ("VDD", "VDDH", "VSS", "VIN", "VOUT", "STBY", "STBY_N", "VH", "VM", "VL", "VX", "NW")

CORE = (
    # INPUT
    Device("cin", CMIM, ("VI", "VIN"), "input coupling capacitor CIN, top plate on VI"),
    Device("mvpd", NMOS, ("VI", "STBY", "VSS", "VSS"), "pulls VI to VSS in standby"),

    # MAIN CHAIN ON VX, N-WELLS ON NW
    Device("ma1n", NMOS, ("N1", "VI", "VSS", "VSS"), "MA1 NMOS"),
    Device("ma1p", PMOS, ("N1", "VI", "VX", "NW"), "MA1 PMOS"),
    Device("ma2n", NMOS, ("N2", "N1", "VSS", "VSS"), "MA2 NMOS"),
    Device("ma2p", PMOS, ("N2", "N1", "VX", "NW"), "MA2 PMOS"),
    Device("ma3n", NMOS, ("VO", "N2", "VSS", "VSS"), "MA3 NMOS"),
    Device("ma3p", PMOS, ("VO", "N2", "VX", "NW"), "MA3 PMOS"),

    # HEADER SWITCH AND VX
    Device("mph", PMOS, ("VX", "STBY", "VDD", "VDDH"), "header switch MPH, super cut-off in standby"),
    Device("cx", CMIM, ("VX", "VSS"), "VX decoupling capacitor CX"),

    # N-WELL DIVIDER
    Device("rnwt", RHIGH, ("VX", "NW", "VSS"), "n-well divider, VX to NW"),
    Device("rnwb", RHIGH, ("NW", "VSS", "VSS"), "n-well divider, NW to VSS"),

    # SUB AMPLIFIER BETWEEN VH AND VL
    # Equal rhigh legs set the pull-up against the pull-down while the carrier toggles VO, since msp and msn differ
    # by several times in strength between the cold and the hot corners.
    Device("mshc", NMOS, ("VH", "STBY_N", "SH", "VSS"), "cut-off of the sub amplifier on VH"),
    Device("rsu", RHIGH, ("SH", "SU", "VSS"), "pull-up leg of the sub amplifier"),
    Device("msp", PMOS, ("VS", "VO", "SU", "VDD"), "sub amplifier PMOS"),
    Device("msn", NMOS, ("VS", "VO", "SD", "VSS"), "sub amplifier NMOS"),
    Device("rsd", RHIGH, ("SD", "SL", "VSS"), "pull-down leg of the sub amplifier"),
    Device("mslc", NMOS, ("SL", "STBY_N", "VL", "VSS"), "cut-off of the sub amplifier on VL"),

    # FEEDBACK AND BIAS OF VI
    Device("rfb", RHIGH, ("VS", "VI", "VSS"), "feedback resistor RFB"),
    Device("cfb", CMIM, ("VI", "VS"), "feedback capacitor CFB, top plate on VI"),
    Device("rb", RHIGH, ("VI", "VM", "VSS"), "bias resistor RB from VI to VM"),

    # OUTPUT BUFFER
    Device("mb1n", NMOS, ("VB1", "VO", "VSS", "VSS"), "buffer stage 1 NMOS"),
    Device("mb1p", PMOS, ("VB1", "VO", "VX", "NW"), "buffer stage 1 PMOS, on VX"),
    Device("mb2n", NMOS, ("VOUT", "VB1", "SB2", "VSS"), "buffer stage 2 NMOS"),
    Device("mb2p", PMOS, ("VOUT", "VB1", "VDD", "VDD"), "buffer stage 2 PMOS"),
    Device("mb2f", NMOS, ("SB2", "STBY_N", "VSS", "VSS"), "zigzag cut-off of buffer stage 2"),
)

VGEN_PORTS = ("VDD", "VSS", "VX", "NW", "STBY", "STBY_N", "SELV0", "SELV1", "VH", "VM", "VL")

VGEN = (
    # REPLICA OF MA1, ALWAYS ON
    Device("mrp", PMOS, ("VH", "VM", "PD", "NW"), "replica PMOS, fingers that every code keeps"),
    Device("mrn", NMOS, ("VL", "VM", "ND", "VSS"), "replica NMOS, fingers that every code keeps"),

    # REPLICA FINGERS OF SELV0 AND SELV1
    Device("mrp0", PMOS, ("VH", "VM", "PS0", "NW"), "replica PMOS fingers of SELV0"),
    Device("msp0", PMOS, ("PS0", "SN0", "PC", "NW"), "SELV0 switch of the PMOS fingers"),
    Device("mrn0", NMOS, ("VL", "VM", "NS0", "VSS"), "replica NMOS fingers of SELV0"),
    Device("msn0", NMOS, ("NS0", "SELV0", "NC", "VSS"), "SELV0 switch of the NMOS fingers"),
    Device("mrp1", PMOS, ("VH", "VM", "PS1", "NW"), "replica PMOS fingers of SELV1"),
    Device("msp1", PMOS, ("PS1", "SN1", "PC", "NW"), "SELV1 switch of the PMOS fingers"),
    Device("mrn1", NMOS, ("VL", "VM", "NS1", "VSS"), "replica NMOS fingers of SELV1"),
    Device("msn1", NMOS, ("NS1", "SELV1", "NC", "VSS"), "SELV1 switch of the NMOS fingers"),

    # CUT-OFF OF THE CODE FINGERS AT THE RAILS
    Device("mcp", PMOS, ("PC", "STBY", "PD", "NW"), "cut-off of the code fingers at the PMOS source node"),
    Device("mcn", NMOS, ("NC", "STBY_N", "ND", "VSS"), "cut-off of the code fingers at the NMOS source node"),

    # SELV INVERTERS FOR THE PMOS SWITCHES
    Device("mi0p", PMOS, ("SN0", "SELV0", "VDD", "VDD"), "SELV0 inverter PMOS"),
    Device("mi0n", NMOS, ("SN0", "SELV0", "VSS", "VSS"), "SELV0 inverter NMOS"),
    Device("mi1p", PMOS, ("SN1", "SELV1", "VDD", "VDD"), "SELV1 inverter PMOS"),
    Device("mi1n", NMOS, ("SN1", "SELV1", "VSS", "VSS"), "SELV1 inverter NMOS"),

    # DEGENERATION
    Device("rsp", RHIGH, ("VX", "PD", "VSS"), "source resistor of the replica PMOS"),
    Device("rsn", RHIGH, ("ND", "VSS", "VSS"), "source resistor of the replica NMOS"),

    # RG AND DECOUPLING
    Device("rgh", RHIGH, ("VH", "VM", "VSS"), "RG from VH to VM"),
    Device("rgl", RHIGH, ("VM", "VL", "VSS"), "RG from VM to VL"),
    Device("ch", CMIM, ("VH", "VSS"), "VH decoupling capacitor"),
    Device("cl", CMIM, ("VL", "VSS"), "VL decoupling capacitor"),
)

TOP_PORTS = ("VDD", "VDDH", "VSS", "VIN", "VOUT", "STBY", "STBY_N", "SELV0", "SELV1")

TOP = (
    Device("core", "bsamp_core", ("VDD", "VDDH", "VSS", "VIN", "VOUT", "STBY", "STBY_N", "VH", "VM", "VL", "VX", "NW"), "amplifier core"),
    Device("vgen", "bsamp_vgen", ("VDD", "VSS", "VX", "NW", "STBY", "STBY_N", "SELV0", "SELV1", "VH", "VM", "VL"), "tracking generator of VH, VM and VL"),
)

CELLS = {"bsamp_core": (CORE_PORTS, CORE), "bsamp_vgen": (VGEN_PORTS, VGEN), "bsamp": (TOP_PORTS, TOP)}
