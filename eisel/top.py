import os
import re
from dataclasses import dataclass
from pathlib import Path

from eisel.netlist import NetlistError, replace_line as replaced

ROOT = Path(__file__).resolve().parents[1]
CELL_SPICE = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
NOMINAL = 2
SOURCE = "vs"
SOURCE_RESISTOR = "rsrc"
SOURCE_EMF = 2.0  # AC magnitude of vs, so the available voltage is 1
SOURCE_LINE = f"{SOURCE} src 0 dc 0 ac {SOURCE_EMF:g}"
# a corner with params = {iref = ...} sets the operating reference current, and
# params = {tester_iref = ...} the tester's while it reads the sensor; 100 uA otherwise
IREF_AMPS = float(os.environ.get("SIGNOFF_IREF", "100e-6"))
TESTER_IREF_AMPS = float(os.environ.get("SIGNOFF_TESTER_IREF", "100e-6"))
PATHS = {"eisel_top": "xtop", "eisel_core": "xtop.xdrawn", "lna_core": "xtop.xdrawn.xcore",
         "rf_bank": "xtop.xdrawn.xbank", "replica_sensor": "xtop.xdrawn.xsensor"}
SENSE_NODES = ("rfin_s", "outp_s", "outn_s", "n1_s", "p1_s", "vbp_s", "vbg_s", "vcn_s", "vcp_s", "vr_s")
MOS_AREAS = ("ad='int((nf+1)/2)*W/nf*0.29' as='int((nf+2)/2)*W/nf*0.29' "
             "pd='2*int((nf+1)/2)*(W/nf+0.29)' ps='2*int((nf+2)/2)*(W/nf+0.29)'")
PINS = ("BIAS_CODE0", "BIAS_CODE1", "BIAS_CODE2", "RF_CODE0", "RF_CODE1", "RF_CODE2",
        "SENSE_EN", "SENSE_SEL0", "SENSE_SEL1", "SENSE_SEL2", "SENSE_SEL3")


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str
    header: Path
    netlist: Path
    folder: Path


def corner_from_environment():
    """The corner and files that the sign-off tool hands to a command bench."""
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                      float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                      os.environ.get("SIGNOFF_SEED", ""), Path(os.environ["SIGNOFF_HEADER"]),
                      Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SystemExit(f"{missing} is not set: run this bench through signoff") from None


def pin_levels(bias_code, rf_code, sense_en, sense_sel, high):
    bits = {}
    for prefix, value, width in (("BIAS_CODE", bias_code, 3), ("RF_CODE", rf_code, 3), ("SENSE_SEL", sense_sel, 4)):
        for bit in range(width):
            bits[f"{prefix}{bit}"] = high * (value >> bit & 1)
    bits["SENSE_EN"] = high * bool(sense_en)
    return bits


def alter_pins(bias_code, rf_code, sense_en, sense_sel, high):
    return "\n".join(f"alter v{pin.lower()} dc={level:g}"
                     for pin, level in pin_levels(bias_code, rf_code, sense_en, sense_sel, high).items())


def core_net(netlist_text, path):
    """A net inside the drawn core by its schematic path below eisel_core (fb, xcore.n1).

    The extraction is one flat subcircuit whose nets keep their names with the dots of
    their paths turned into underscores, so the name depends on the netlist handed over.
    """
    if not re.search(r"(?im)^\.subckt\s+eisel_core\b", netlist_text):
        raise NetlistError("the netlist holds no eisel_core")
    flat = not re.search(r"(?im)^\.subckt\s+lna_core\b", netlist_text)
    return f"{PATHS['eisel_core']}.{path.replace('.', '_') if flat else path}"


def cells_and_top(corner):
    """The cells and eisel_top as one text, for a bench that edits a copy."""
    return corner.netlist.read_text() + "\n" + (ROOT / "spice/eisel_top.spice").read_text()


def circuit(corner, title, mixer_load=True, tester_load=True, source=True, netlist=None, iref_amps=None):
    """eisel_top with its bench: supply, reference current, code pins, 50 ohm source and the mixer.

    netlist, where given, is an edited copy of cells_and_top() that stands in for both.
    iref_amps, where given, replaces the operating reference current IREF_AMPS.
    The same text must open every session that simulates one die, because the mismatch
    draw follows the order of the devices.
    """
    pdk = Path(os.environ["PDK_ROOT"])
    lines = [
        f"* {title}",
        f".include {corner.header}",
        f".include {netlist or corner.netlist}",
        f".include {pdk / CELL_SPICE}",
        f".include {ROOT / 'build/logic/eisel_ctrl.spice'}",
    ]
    if not netlist:
        lines.append(f".include {ROOT / 'spice/eisel_top.spice'}")
    # Newton from the zero start fails on the cascode bias servo and the header, and the
    # gmin stepping that follows finds the same point, so it is taken at once: half the iterations
    lines += [
        "",
        ".option noopiter",
        "",
        "* SUPPLY AND REFERENCE",
        "vsup vdd 0 {vdd}",
        f"iref 0 iref {IREF_AMPS if iref_amps is None else iref_amps:g}",
        "",
        "* STATIC PINS THROUGH 1 KOHM",
    ]
    for pin in PINS:
        lines += [f"v{pin.lower()} {pin.lower()}_drive 0 0", f"r{pin.lower()} {pin.lower()}_drive {pin.lower()} 1k noisy=0"]
    if source:
        # 1 nF is 1.6 ohm at 100 MHz and charges in about a microsecond, so start-up is the IP's own
        lines += ["", "* 50 OHM SOURCE, DC BLOCK OFF CHIP", SOURCE_LINE,
                  f"{SOURCE_RESISTOR} src src_r 50", "cblock src_r rfin 1n"]
    lines += [
        "",
        "xtop vdd 0 rfin outp outn iref " + " ".join(pin.lower() for pin in PINS) + " sense_out eisel_top",
    ]
    if mixer_load:
        lines += ["", "* PASSIVE MIXER: TWO SWITCHES ON EACH OUTPUT"]
        for output in ("outp", "outn"):
            for index in (1, 2):
                lines += [f"xmix_{output}{index} {output} vdd mix_{output}{index} 0 sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 {MOS_AREAS}",
                          f"rmix_{output}{index} mix_{output}{index} mix_bias 1k noisy=0"]
        lines.append("vmix mix_bias 0 0.5")
    else:
        lines += ["", "* OUTPUT DC RETURN", "rdc_outp outp 0 1meg noisy=0", "rdc_outn outn 0 1meg noisy=0"]
    if tester_load:
        lines += ["", "* TESTER VOLTMETER", "rtester sense_out 0 1meg noisy=0", "ctester sense_out 0 10p"]
    return "\n".join(lines) + "\n"
