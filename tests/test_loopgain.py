"""Loop-gain bench"""

import cmath
import math
import os
import re
from pathlib import Path

import pytest

from skimdacsizer import review, start

ROOT = Path(__file__).resolve().parents[1]
PROBE = ROOT / "benches" / "middlebrook.inc"
LOOP = ROOT / "tests" / "cases" / "loopgain" / "loop.inc"
SCHEMATIC = ROOT / "build" / "netlist" / "mdac_ota.spice"
# Nets of a resistive stand-in for the OTA, which the harness reads
STAND_IN_NETS = ("outp", "outn", "vcmi", "ibias", "vbp", "g2p", "g2n", "vrep", "vlr", "cmfb1", "cmfb2")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)

# Loop of the closed-form cases: 74 dB, poles at 20 kHz and 200 MHz, Cs = Cf = 0.5 pF and 50 fF at each input
LOOP_VALUES = {"t0": 5000, "p1": 20e3, "p2": 200e6, "p3": 1e15, "cs_stage": 0.5e-12, "cf_stage": 0.5e-12, "cin": 50e-15}


# Closed form

def closed_loop(values):
    poles = (values["p1"], values["p2"], values["p3"])
    return lambda frequency: values["t0"] / math.prod(1 + 1j * frequency / pole for pole in poles)


def bisect(function, low, high):
    """Frequency in [low, high] where function changes sign, on a log scale"""
    for _ in range(200):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (function(low) > 0):
            low = middle
        else:
            high = middle
    return low


def closed_crossing(values):
    loop = closed_loop(values)
    crossing = bisect(lambda frequency: abs(loop(frequency)) - 1, 1e3, 1e12)
    return crossing, 180 + math.degrees(cmath.phase(loop(crossing)))


def closed_gain_margin(values):
    loop = closed_loop(values)
    unwrapped = lambda frequency: sum(math.degrees(math.atan(frequency / values[name])) for name in ("p1", "p2", "p3"))
    turn = bisect(lambda frequency: unwrapped(frequency) - 180, 1e3, 1e12)
    return -20 * math.log10(abs(loop(turn)))


# Runs of the probe on the loop

def run_loop(tmp_path, probe_text=None, loop_text=None, **changes):
    """Run the probe, or a changed copy of it, on the loop, or a changed copy of it"""
    values = {**LOOP_VALUES, **changes}
    probe, loop = PROBE, LOOP
    if probe_text is not None:
        probe = tmp_path / "probe.inc"
        probe.write_text(probe_text)
    if loop_text is not None:
        loop = tmp_path / "loop.inc"
        loop.write_text(loop_text)
    deck = tmp_path / "loop.sp"
    deck.write_text("* loop of known gain through the bench's probe\n"
                    + "".join(f".param {name}={value!r}\n" for name, value in values.items())
                    + f'.include "{loop}"\n.include "{probe}"\n.end\n')
    print(f"running the probe on a loop of {values['t0']:g}, poles {values['p1']:g}, {values['p2']:g}, {values['p3']:g} Hz")
    output = start.run_ngspice(deck.read_text(), tmp_path, "loop")
    return {name: float(value) for name, value in FIGURE.findall(output)}, output


def test_probe_gives_the_closed_form_phase_margin_and_crossover(tmp_path):
    figures, _ = run_loop(tmp_path)
    crossing, margin = closed_crossing(LOOP_VALUES)
    assert figures["ugf_loop_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["loop_gain_low_db"] == pytest.approx(20 * math.log10(LOOP_VALUES["t0"]), abs=0.05)
    assert "gain_margin_db" not in figures


def test_probe_gives_the_closed_form_gain_margin(tmp_path):
    values = {**LOOP_VALUES, "p3": 400e6}
    figures, _ = run_loop(tmp_path, p3=values["p3"])
    crossing, margin = closed_crossing(values)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["ugf_loop_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["gain_margin_db"] == pytest.approx(closed_gain_margin(values), abs=0.2)


def test_swapped_current_injection_misses_the_closed_form(tmp_path):
    text = PROBE.read_text()
    swapped = text.replace("iinjp 0 inp", "iinjp inp 0").replace("iinjn 0 inn", "iinjn inn 0")
    assert swapped != text
    figures, _ = run_loop(tmp_path, swapped)
    crossing, margin = closed_crossing(LOOP_VALUES)
    missed = abs(figures.get("pm_deg", 1e3) - margin) > 2 or abs(figures.get("ugf_loop_mhz", 0) / (crossing / 1e6) - 1) > 0.05
    assert missed


def test_voltage_injection_alone_reads_high(tmp_path):
    figures, _ = run_loop(tmp_path)
    assert figures["pm_voltage_deg"] > figures["pm_deg"] + 1


@pytest.mark.parametrize("gain_db, printed", [(39.9, False), (40.1, True)])
def test_low_frequency_gain_just_either_side_of_40_db(tmp_path, gain_db, printed):
    figures, output = run_loop(tmp_path, t0=10 ** (gain_db / 20), p1=1e6)
    assert ("pm_deg" in figures) == printed
    assert ("not above 40 dB" in output) != printed


@pytest.mark.parametrize("crossing_ghz, printed", [(9.8, True), (10.2, False)])
def test_unity_crossing_just_either_side_of_10_ghz(tmp_path, crossing_ghz, printed):
    figures, output = run_loop(tmp_path, t0=1000, p1=crossing_ghz * 1e9 / 1000, p2=1e15)
    assert ("pm_deg" in figures) == printed
    assert ("no unity crossing" in output) != printed


def test_positive_feedback_gives_no_figure(tmp_path):
    text = LOOP.read_text().replace("cfp sp outn", "cfp sp outp").replace("cfn sn outp", "cfn sn outn")
    figures, output = run_loop(tmp_path, loop_text=text)
    assert "the feedback is not negative" in output
    assert "pm_deg" not in figures


# Stage include

def test_stage_include_follows_the_spec(tmp_path):
    from skimdacsizer import spec as stage_spec, stage
    text = (ROOT / "specs" / "mdac_stage.yaml").read_text()
    changed = text.replace("cload: 1.0e-12", "cload: 2.0e-12").replace("fs: 25e6", "fs: 50e6")
    assert changed.count("2.0e-12") == 1 and "50e6" in changed
    path = tmp_path / "stage.yaml"
    path.write_text(changed)
    include = stage.include_text(stage_spec.load(path), "stage.yaml")
    assert ".param cl_stage=2e-12" in include and ".param fclk=50000000.0" in include
    assert "generated by skimdacsizer.stage" in include.split("\n")[0]


def test_bench_takes_load_and_period_from_the_stage_include(tmp_path):
    """The hold load of the servo harness and its clock period follow the include, run through ngspice"""
    include = tmp_path / "build" / "stage" / "mdac_stage.inc"
    include.parent.mkdir(parents=True)
    include.write_text(".param fclk=50e6\n.param cs_stage=0.5p\n.param cf_stage=0.5p\n.param cl_stage=2p\n")
    benches = tmp_path / "benches"
    benches.mkdir()
    for name in ("harness.inc", "hold_servo.inc"):
        (benches / name).write_text((ROOT / "benches" / name).read_text())
    deck = tmp_path / "stage.sp"
    deck.write_text("* stage parameters as the harness reads them\n.param vdd=1.8\n"
                    ".subckt mdac_ota vdd vss inp inn outp outn vcmi ibias vocm phi1 phi2\n"
                    + "".join(f"r{net} {net} vss 1k\n" for net in STAND_IN_NETS) + ".ends\n"
                    f'.include "{benches / "hold_servo.inc"}"\n'
                    ".csparam chold_now={chold}\n.csparam tclk_now={tclk}\n"
                    '.control\nop\necho "chold = $&chold_now"\necho "tclk = $&tclk_now"\n.endc\n.end\n')
    output = start.run_ngspice(deck.read_text(), tmp_path, "stage")
    figures = {name: float(value) for name, value in FIGURE.findall(output)}
    assert figures["chold"] == pytest.approx(2.25e-12)
    assert figures["tclk"] == pytest.approx(20e-9)


def test_missing_stage_include_stops_the_bench_with_its_name(tmp_path):
    (tmp_path / "benches").mkdir()
    for name in ("loopgain.sp", "harness.inc", "op_checks.inc", "start.inc", "boot_switch.inc", "middlebrook.inc"):
        (tmp_path / "benches" / name).write_text((ROOT / "benches" / name).read_text())
    schematic = tmp_path / "build" / "netlist" / "mdac_ota.spice"
    schematic.parent.mkdir(parents=True)
    schematic.write_text("* empty schematic\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_HEADER": str(schematic), "SIGNOFF_NETLIST": str(schematic), "SIGNOFF_DIR": str(tmp_path)}
    with pytest.raises(start.StartError, match="mdac_stage.inc does not exist"):
        start.run_bench("loopgain", environment, tmp_path, "mdac_ota")
    assert not (tmp_path / "start_schematic.log").exists()


# The bench on the OTA

def kit_header(folder, corner, temperature, supply, extra=""):
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech"
    header = folder / "header.spice"
    header.write_text(f'.lib "{kit / "combined" / "sky130.lib.spice"}" {corner}\n.temp {temperature}\n'
                      f".param vdd={supply}\n{extra}")
    return header


def test_bench_with_50_ff_more_at_each_input_still_gives_a_figure(tmp_path):
    assert SCHEMATIC.is_file(), "build the netlist with make first"
    environment = {"SIGNOFF_CORNER": "ff", "SIGNOFF_PROCESS": "ff", "SIGNOFF_TEMP": "-40", "SIGNOFF_VDD": "1.62",
                   "SIGNOFF_SEED": "", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_NETLIST": str(SCHEMATIC)}
    figures = {}
    for added in (0, 50e-15):
        folder = tmp_path / f"added_{added:g}"
        folder.mkdir()
        header = kit_header(folder, "ff", -40, 1.62, f".param cin_added={added!r}\n")
        print(f"running loopgain on the schematic at ff, -40 C, 1.62 V with {added * 1e15:g} fF added at each input")
        output = start.run_bench("loopgain", {**environment, "SIGNOFF_HEADER": str(header), "SIGNOFF_DIR": str(folder)},
                                 ROOT, "mdac_ota")
        figures[added] = {name: float(value) for name, value in FIGURE.findall(output)}
    assert "pm_deg" in figures[50e-15]
    assert figures[50e-15]["pm_voltage_deg"] - figures[50e-15]["pm_deg"] > figures[0]["pm_voltage_deg"] - figures[0]["pm_deg"]


def test_extracted_output_common_mode_is_within_2_mv_of_vocm(tmp_path):
    """Three points of finding 25 on the extracted netlist, through signoff sim"""
    runs = []
    for corners, temperature, supply in ((["ff"], 125, 1.98), (["fs", "ss"], -40, 1.62)):
        found, _ = review.simulate("loopgain", corners, [temperature], [supply], out=str(tmp_path / corners[0]),
                                   schematic=False)
        runs += found
    assert len(runs) == 3
    for run in runs:
        assert abs(review.figure(run, "op_vocm_error_mv")) <= 2, review.describe(run)
        assert review.figure(run, "pm_deg") > 0, review.describe(run)
