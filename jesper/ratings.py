from dataclasses import dataclass

from jesper import MeasurementError

KIT_PREFIX = "sky130_fd_pr__"


@dataclass(frozen=True)
class Rating:
    plus: str
    minus: str
    limit_v: float
    reverse_only: bool
    source: str

    @property
    def pair(self):
        return f"{self.plus}-{self.minus}"


# Source: SkyWater SKY130 PDK documentation, chapter Device Details, in the section named on
# each row. The kit gives the voltages over which its SPICE models are valid, and these are
# taken as the ratings. A row marked "not stated" has no figure in the kit and borrows the
# stated one named on it.
#
# Junction rows are checked in reverse bias only. The kit's forward body bias (0 V for the
# g5v0d10v5 devices) is exceeded by design while the switches' body diodes carry the residual,
# and that conduction is reported by tx_below_* and lout_below_* instead.
#
# The Diodes section gives |Vd0 - Vd1| up to 5.0 V for the whole family. The 11v0 diodes are
# held to 11.0 V instead, because they are the HV diffusion junctions that the 5.0V/10.5V FET
# sections already allow 11.0 V (VDS at VBS = 0), and the breakdown table of the Diodes section
# puts the HV junctions at 11.2 V minimum.


def _mosfet(vds, vgs, vbs, section, polarity, drain_extended=False):
    # polarity +1 for nfet (reverse body bias is source or drain above body), -1 for pfet
    diffusion_body = ("s", "b") if polarity > 0 else ("b", "s")
    drain_body = ("d", "b") if polarity > 0 else ("b", "d")
    return (
        Rating("d", "s", vds, False, f"{section}, VDS"),
        Rating("g", "s", vgs, False, f"{section}, VGS"),
        Rating("g", "d", vds, False, f"{section}, not stated, held to VDS (VGS 0 with VDS at its limit "
                                    f"is in the stated range, the drift region takes it)")
        if drain_extended else
        Rating("g", "d", vgs, False, f"{section}, not stated, held to VGS (same gate oxide)"),
        Rating("g", "b", vgs, False, f"{section}, not stated, held to VGS (same gate oxide)"),
        Rating(*diffusion_body, vbs, True, f"{section}, VBS"),
        Rating(*drain_body, vds, True, f"{section}, not stated, held to VDS (VDS is stated at VBS = 0)"),
    )


HV_NFET = _mosfet(11.0, 5.5, 5.5, "5.0V/10.5V NMOS FET", +1, drain_extended=True)
HV_PFET = _mosfet(11.0, 5.5, 5.5, "5.0V/10.5V PMOS FET", -1, drain_extended=True)
LV_NFET = _mosfet(1.95, 1.95, 1.95, "1.8V NMOS FET", +1)
LV_NFET_LVT = _mosfet(1.95, 1.95, 1.95, "1.8V low-VT NMOS FET", +1)
LV_PFET = _mosfet(1.95, 1.95, 1.95, "1.8V PMOS FET", -1)
LV_PFET_HVT = _mosfet(1.95, 1.95, 1.95, "1.8V high-VT PMOS FET", -1)
LV_PFET_LVT = _mosfet(1.95, 1.95, 1.95, "1.8V low-VT PMOS FET", -1)

DIODE_05V5 = (Rating("c", "a", 5.0, True, "Diodes, |Vd0 - Vd1|"),)
DIODE_11V0 = (Rating("c", "a", 11.0, True, "Diodes gives 5.0 V for the family, 11v0 held to the 5.0V/10.5V FET drain, VDS"),)

MIM = (Rating("c0", "c1", 5.0, False, "MiM Capacitor, |Vc0 - Vc1|"),)

HIGH_PO = (
    Rating("r0", "r1", 5.0, False, "P+ poly precision resistors, |Vr0 - Vr1|"),
    Rating("r0", "sub", 5.0, False, "P+ poly precision resistors, not stated, held to |Vr0 - Vr1|"),
    Rating("r1", "sub", 5.0, False, "P+ poly precision resistors, not stated, held to |Vr0 - Vr1|"),
)

XHIGH_PO = (
    Rating("r0", "r1", 5.0, False, "P- poly precision resistors, |Vr0 - Vr1|"),
    Rating("r0", "sub", 5.0, False, "P- poly precision resistors, not stated, held to |Vr0 - Vr1|"),
    Rating("r1", "sub", 5.0, False, "P- poly precision resistors, not stated, held to |Vr0 - Vr1|"),
)

# Wells that no netlist holds as a device, against the substrate. Source: SkyWater SKY130 PDK
# documentation, chapter Device Details. The n-well is held to 16.0 V from the section 11V/16V NMOS FET
# (VDS to 16 V at VGS = 0, with its n-well drain in the substrate that is its body) and the section
# 10V/16V PMOS FET (VDS to -16 V at VGS = 0, with the n-well body at the source). The deep n-well is
# built under the device of the section 20V isolated NMOS FET (VDS to 22 V), and is held to the same
# 16.0 V because the kit's own parasitic deep n-well diode (ps2dn) breaks down at 16.95 V nominal.
NWELL_SUBSTRATE = (Rating("c", "a", 16.0, True, "Device Details, 11V/16V NMOS and 10V/16V PMOS FET, "
                                                "n-well to substrate at VDS 16 V, VGS 0"),)
DEEP_NWELL_SUBSTRATE = (Rating("c", "a", 16.0, True, "Device Details, 20V isolated NMOS FET, deep n-well, "
                                                     "held to the n-well's 16 V"),)

# A cascode's own p-well at its source sits on a deep n-well, and the pair is the kit's p-well to
# deep n-well junction, held as diode_pw2nd_11v0 is.
PWELL_DEEP_NWELL = (Rating("c", "a", 11.0, True, "Diodes, p-well to deep n-well, held as diode_pw2nd_11v0"),)

# The wells of each drawn cell that its netlist does not hold, by the cell's own net names: the net
# that names the well, then the junction's cathode, anode and kind. tx meets the substrate only
# through the floating island, so it is held to that island's deep n-well.
WELLS = {
    "switch_core": (
        ("vbat", "vbat", "vss", "nwell_substrate"),
        ("boot", "boot", "vss", "nwell_substrate"),
        ("lout", "lout", "vss", "deep_nwell_substrate"),
        ("tx", "tx", "vss", "deep_nwell_substrate"),
        ("cs1", "boot", "cs1", "pwell_deep_nwell"),
        ("cs2", "boot", "cs2", "pwell_deep_nwell"),
    ),
}

# wells on pins whose dips below ground are judged as time beyond the rails, not as forward bias
PIN_WELLS = {"lout", "tx"}

RATINGS = {
    "nfet_g5v0d10v5": HV_NFET,
    "pfet_g5v0d10v5": HV_PFET,
    "nfet_01v8": LV_NFET,
    "nfet_01v8_lvt": LV_NFET_LVT,
    "pfet_01v8": LV_PFET,
    "pfet_01v8_hvt": LV_PFET_HVT,
    "pfet_01v8_lvt": LV_PFET_LVT,
    "diode_pw2nd_05v5": DIODE_05V5,
    "diode_pw2nd_05v5_lvt": DIODE_05V5,
    "diode_pw2nd_05v5_nvt": DIODE_05V5,
    "diode_pd2nw_05v5": DIODE_05V5,
    "diode_pd2nw_05v5_lvt": DIODE_05V5,
    "diode_pd2nw_05v5_hvt": DIODE_05V5,
    "diode_pw2nd_11v0": DIODE_11V0,
    "diode_pd2nw_11v0": DIODE_11V0,
    "model__parasitic__diode_ps2dn": DIODE_05V5,
    "model__parasitic__diode_pw2dn": DIODE_05V5,
    "model__parasitic__diode_ps2nw": DIODE_05V5,
    "cap_mim_m3_1": MIM,
    "cap_mim_m3_2": MIM,
    "res_xhigh_po": XHIGH_PO,
    "res_high_po": HIGH_PO,
    "nwell_substrate": NWELL_SUBSTRATE,
    "deep_nwell_substrate": DEEP_NWELL_SUBSTRATE,
    "pwell_deep_nwell": PWELL_DEEP_NWELL,
}


def terminals(kind):
    if kind.startswith(("nfet_", "pfet_")):
        return ("d", "g", "s", "b")
    if kind.startswith(("diode_", "model__parasitic__diode_")):
        return ("a", "c")
    if kind.startswith("cap_mim_m3_"):
        return ("c0", "c1")
    if kind.startswith(("res_xhigh_po", "res_high_po")):
        return ("r0", "r1", "sub")
    raise MeasurementError(f"no terminal list for kit device {KIT_PREFIX}{kind}")


def ratings(kind):
    # res_high_po_0p35 and its fixed-width siblings share the generic resistor's figures
    family = next((name for name in ("res_xhigh_po", "res_high_po") if kind.startswith(name)), kind)
    if family not in RATINGS:
        raise MeasurementError(f"no kit rating for device {KIT_PREFIX}{kind}")
    return RATINGS[family]


def is_mosfet(kind):
    return kind.startswith(("nfet_", "pfet_"))
