"""mdac_ota circuit description"""

from skimdacsizer.circuits.base import Capacitor, Circuit, Group, Transistor

PORTS = ("vdd", "vss", "inp", "inn", "outp", "outn", "vcmi", "ibias", "vocm", "phi1", "phi2")

# Internal nets that the benches reach by name
LABELLED = ("cmfb1", "cmfb2", "g2p", "g2n", "vrep", "vbp", "vlr", "tail")

# Channel tracks of the second-stage CMFB, bottom up above the clocks and their vss shield
# A refresh bottom plate beside a top plate or an output takes a charge each period that follows the residue, and an
# uneven charge on the two sides moves the output common mode (130 mV after extraction with a packed channel). The
# bottom plates and cmfb2 therefore lie beside each other only, with vlr between them and the top plates.
STACKED = ("r2pb", "r2nb", "cmfb2", "r3pb", "r3nb", "vlr", "r2pt", "r2nt", "r3pt", "r3nt", "vocm")


def _switches(prefix, size, phase_one, phase_two, side, sense, ref_top, ref_bottom, control):
    # Refresh capacitor switches of one side of a switched-capacitor CMFB
    top, bottom = f"{prefix}{side}t", f"{prefix}{side}b"
    return [
        Transistor(f"S{prefix.upper()}{side.upper()}1", "nfet", top, phase_one, ref_top, "vss", size),
        Transistor(f"S{prefix.upper()}{side.upper()}2", "nfet", bottom, phase_one, ref_bottom, "vss", size),
        Transistor(f"S{prefix.upper()}{side.upper()}3", "nfet", top, phase_two, sense, "vss", size),
        Transistor(f"S{prefix.upper()}{side.upper()}4", "nfet", bottom, phase_two, control, "vss", size),
    ]


def _refresh_pair(prefix, switch_size, refresh_size, phases, senses, refs, control):
    # Refresh capacitors of one pair with their switches, on the references in phases[0] and across the sense in phases[1]
    devices = []
    for side, sense in zip("pn", senses):
        devices += _switches(prefix, switch_size, *phases, side, sense, *refs, control)
    capacitors = [Capacitor(f"C{prefix.upper()}R{side.upper()}", f"{prefix}{side}t", f"{prefix}{side}b", refresh_size)
                  for side in "pn"]
    return devices, capacitors


def _cmfb(prefixes, switch_size, sense_size, refresh_size, senses, refs, control):
    # Sense capacitors hold the control node, and two refresh pairs take turns across them
    first, second = prefixes
    capacitors = [Capacitor(f"C{first.upper()}S{side.upper()}", control, sense, sense_size) for side, sense in zip("PN", senses)]
    devices, refresh = _refresh_pair(first, switch_size, refresh_size, ("phi1", "phi2"), senses, refs, control)
    capacitors += refresh
    more_devices, more_refresh = _refresh_pair(second, switch_size, refresh_size, ("phi2", "phi1"), senses, refs, control)
    return devices + more_devices, capacitors + more_refresh


def build():
    """Return the mdac_ota circuit with size keys into the parameter file"""
    t = Transistor

    # First stage, with the pfet cascodes in the tail's well to drop their body effect
    first = [
        t("MT", "pfet", "tail", "cmfb1", "vdd", "vdd", "tail"),
        t("M1P", "pfet", "spp", "inp", "tail", "tail", "pair"),
        t("M1N", "pfet", "spn", "inn", "tail", "tail", "pair"),
        t("M2P", "pfet", "g2p", "vcasp", "spp", "tail", "cascode_p"),
        t("M2N", "pfet", "g2n", "vcasp", "spn", "tail", "cascode_p"),
        t("M3P", "nfet", "g2p", "vcasn", "cp", "vss", "cascode_n"),
        t("M3N", "nfet", "g2n", "vcasn", "cn", "vss", "cascode_n"),
        t("M4P", "nfet", "cp", "ibias", "vss", "vss", "load1"),
        t("M4N", "nfet", "cn", "ibias", "vss", "vss", "load1"),
    ]

    # Second stage
    second = [
        t("M5P", "pfet", "outp", "g2p", "vdd", "vdd", "driver"),
        t("M5N", "pfet", "outn", "g2n", "vdd", "vdd", "driver"),
        t("M6P", "nfet", "outp", "cmfb2", "vss", "vss", "load2"),
        t("M6N", "nfet", "outn", "cmfb2", "vss", "vss", "load2"),
    ]

    # First-stage outputs shorted while the MDAC samples, when the OTA runs open-loop
    # The bottom plates kick the summing nodes at each sample by the input's change since the last one. Left free, the
    # first stage amplifies that kick, the outputs run to the rails and the second-stage CMFB carries the rail state
    # into the hold. Shorted, g2p and g2n take the first stage's differential current, the second stage has no
    # differential drive, and the outputs decay from the last residue towards each other.
    equalizer = [
        t("MEQN", "nfet", "g2p", "phi1", "g2n", "vss", "equalizer_n"),
        t("MEQP", "pfet", "g2p", "phi1b", "g2n", "vdd", "equalizer_p"),
    ]

    # Current-buffer Miller compensation into the nfet cascode sources
    compensation = [
        Capacitor("CCP", "cp", "outp", "cc"),
        Capacitor("CCN", "cn", "outn", "cc"),
    ]

    # First-stage CMFB senses g2p and g2n against the driver replica and steers the tail
    cmfb1_switches, cmfb1_caps = _cmfb(("r1", "r4"), "switch1", "sense1", "refresh1", ("g2p", "g2n"), ("vrep", "vbp"), "cmfb1")

    # Second-stage CMFB senses the outputs against vocm and the load replica, and steers the nfet loads
    cmfb2_switches, cmfb2_caps = _cmfb(("r2", "r3"), "switch2", "sense2", "refresh2", ("outp", "outn"), ("vocm", "vlr"), "cmfb2")

    # Output-side switches made complementary, each pfet in its own well tied to its output
    # A pfet in a well at vdd stays off near 0.9 V at ss, -40 C, 1.62 V through its body effect.
    output_switches = [
        t("SR2P5", "pfet", "r2pt", "phi2b", "outp", "outp", "switch2_p"),
        t("SR2N5", "pfet", "r2nt", "phi2b", "outn", "outn", "switch2_p"),
        t("SR3P5", "pfet", "r3pt", "phi1b", "outp", "outp", "switch2_p"),
        t("SR3N5", "pfet", "r3nt", "phi1b", "outn", "outn", "switch2_p"),
        t("MI1P", "pfet", "phi1b", "phi1", "vdd", "vdd", "clock_inverter_p"),
        t("MI1N", "nfet", "phi1b", "phi1", "vss", "vss", "clock_inverter_n"),
        t("MI2P", "pfet", "phi2b", "phi2", "vdd", "vdd", "clock_inverter_p"),
        t("MI2N", "nfet", "phi2b", "phi2", "vss", "vss", "clock_inverter_n"),
    ]

    # Half of the second stage as the refresh reference, driven by both first-stage outputs
    # Its load gate vlr is what the loads need to sink the drivers' present current.
    load_replica = [
        t("M5RP", "pfet", "vlr", "g2p", "vdd", "vdd", "driver_unit"),
        t("M5RN", "pfet", "vlr", "g2n", "vdd", "vdd", "driver_unit"),
        t("M6R", "nfet", "vlr", "vlr", "vss", "vss", "load2_replica"),
    ]

    # Bias from the 10 uA reference into ibias
    bias_n = [
        t("MB0", "nfet", "ibias", "ibias", "vss", "vss", "bias_diode"),
        t("MB1", "nfet", "vbp", "ibias", "vss", "vss", "bias_mirror"),
        t("MB3", "nfet", "vrep", "ibias", "vss", "vss", "bias_mirror"),
        t("MB7", "nfet", "vcmi", "ibias", "vss", "vss", "bias_mirror"),
        t("MB11", "nfet", "vcasp", "ibias", "vss", "vss", "bias_mirror"),
        t("MB13", "nfet", "vcasn", "vcasn", "vss", "vss", "casn_diode"),
    ]
    bias_p = [
        t("MB2", "pfet", "vbp", "vbp", "vdd", "vdd", "tail_diode"),
        t("MB4", "pfet", "vrep", "vrep", "vdd", "vdd", "driver_replica"),
        t("MB5", "pfet", "sr", "vss", "vdd", "vdd", "level_resistor"),
        t("MB12", "pfet", "vcasn", "vbp", "vdd", "vdd", "casn_source"),
    ]

    # Input common-mode and cascode replicas in their own well, tied like the pair
    bias_well = [
        t("MB6", "pfet", "vcmi", "vcmi", "sr", "sr", "pair_replica"),
        t("MB9", "pfet", "dr", "vcmi", "sr", "sr", "cascode_setter"),
        t("MB10", "pfet", "vcasp", "vcasp", "dr", "sr", "cascode_replica"),
    ]

    groups = [
        Group("cmfb1", "nfet", "vss", ["SR1P1", "SR1P2", "SR1P3", "SR1P4", "SR1N4", "SR1N3", "SR1N2", "SR1N1"]),
        Group("cmfb4", "nfet", "vss", ["SR4P1", "SR4P2", "SR4P3", "SR4P4", "SR4N4", "SR4N3", "SR4N2", "SR4N1"]),
        Group("bias_n", "nfet", "vss", ["MB13", "MB11", "MB7", "MB0", "MB1", "MB3"]),
        Group("stage2_np", "nfet", "vss", ["M6P", "M6R"]),
        Group("stage1_n", "nfet", "vss", ["M4P", "M3P", "M3N", "M4N"], centre=True),
        Group("stage2_nn", "nfet", "vss", ["M6N"]),
        Group("tail", "pfet", "vdd", ["MT"]),
        Group("cascode_p", "pfet", "tail", ["M2P", "M2N"]),
        Group("pair", "pfet", "tail", ["M1P", "M1N"], pattern="common_centroid"),
        Group("bias_p", "pfet", "vdd", ["MB12", "MB5", "MB2", "MB4"]),
        Group("clock_p", "pfet", "vdd", ["MI1P", "MI2P", "MEQP"]),
        Group("bias_well", "pfet", "sr", ["MB6", "MB9", "MB10"]),
        Group("stage2_p", "pfet", "vdd", ["M5P", "M5RP", "M5RN", "M5N"]),
        Group("cmfb2", "nfet", "vss", ["SR2P1", "SR2P2", "SR2P3", "SR2P4", "SR2N4", "SR2N3", "SR2N2", "SR2N1"]),
        Group("cmfb3", "nfet", "vss", ["SR3P1", "SR3P2", "SR3P3", "SR3P4", "SR3N4", "SR3N3", "SR3N2", "SR3N1"]),
        Group("clock_n", "nfet", "vss", ["MI1N", "MI2N", "MEQN"]),
        Group("cmfb2_outp", "pfet", "outp", ["SR2P5"]),
        Group("cmfb3_outp", "pfet", "outp", ["SR3P5"]),
        Group("cmfb3_outn", "pfet", "outn", ["SR3N5"]),
        Group("cmfb2_outn", "pfet", "outn", ["SR2N5"]),
    ]

    transistors = first + second + equalizer + cmfb1_switches + cmfb2_switches + output_switches + load_replica + bias_n + bias_p + bias_well
    capacitors = compensation + cmfb1_caps + cmfb2_caps
    return Circuit("mdac_ota", PORTS, LABELLED, transistors, capacitors, groups, STACKED)
