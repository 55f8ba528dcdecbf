"""SkyWater SKY130 at 1.8 V, as installed under $PDK_ROOT/sky130A.

Rule values are from the SkyWater SKY130 PDK documentation, section
"Design Rules", subsection "Periphery Rules"; the rule name is given beside
each value.  Magic's tech file carries the same rules and is the checker.
"""

import math
import re
from pathlib import Path

from hawkwake.kit import Device, Kit, KitError, pdk_root

NAME = "sky130"
TECH = "sky130A"
VDD = 1.8

# magic internal units are 5 nm after the magicrc's "scalegrid 1 2"
GRID_NM = 5


def _pdk_root():
    return pdk_root(TECH)


LAYERS = {
    # wells and taps; pwell is drawn only to carry guard-ring markers
    "nwell": "nwell",
    "pwell": "pwell",
    "ptap": "psubdiff",
    "ntap": "nsubdiff",
    "ptap_contact": "psubdiffcont",
    "ntap_contact": "nsubdiffcont",
    # diffusion, gates and their contacts
    "ndiff": "ndiffusion",
    "pdiff": "pdiffusion",
    "ndiff_contact": "ndcontact",
    "pdiff_contact": "pdcontact",
    "nmos_gate": "nfet",
    "pmos_gate": "pfet",
    "pmos_lvt_gate": "pfetlvt",
    "poly": "polysilicon",
    "poly_contact": "polycont",
    # precision poly resistors: 2000 and 300 ohm/sq bodies, shared contact head
    "poly_res_2k": "xpolyres",
    "poly_res_300": "ppolyres",
    "poly_res_contact": "xpolycontact",
    # routing
    "li": "locali",
    "mcon": "viali",
    "m1": "metal1",
    "via1": "via1",
    "m2": "metal2",
    "via2": "via2",
    "m3": "metal3",
    "via3": "via3",
    "m4": "metal4",
    # mim capacitor between m3 and m4
    "mim": "mimcap",
    "mim_contact": "mimcapcontact",
}

# layers that join two planes; Magic loses a contact that is painted over, so
# these go last
CONTACT_LAYERS = ("ptap_contact", "ntap_contact", "ndiff_contact", "pdiff_contact",
                  "poly_contact", "poly_res_contact", "mcon", "via1", "via2", "via3",
                  "mim_contact")
GATE_LAYERS = ("nmos_gate", "pmos_gate", "pmos_lvt_gate")

# the layer a port label is placed on, per routing level
PORT_LAYERS = ("m1", "m2", "m3", "m4")

# GDS layer and datatype of each layer the project's own rules read
GDS_LAYERS = {
    "nwell": (64, 20),
    "nwell_label": (64, 5),
    "pwell_label": (64, 59),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "contact": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "m1": (68, 20),
    "m1_label": (68, 5),
    "m1_pin": (68, 16),
}

RULES = {
    "diff_width": 0.15,          # difftap.1
    "diff_space": 0.27,          # difftap.3
    "tap_width": 0.15,           # difftap.1
    "diff_tap_space": 0.13,      # difftap.9 for butting-free placement
    "nwell_width": 0.84,         # nwell.1
    "nwell_space": 1.27,         # nwell.2a
    "nwell_pdiff_enclosure": 0.18,   # difftap.8
    "nwell_ntap_enclosure": 0.18,    # difftap.10
    "nwell_ndiff_space": 0.34,       # difftap.9
    "nwell_ptap_space": 0.13,        # difftap.11
    "gate_length_min": 0.15,     # poly.1a
    "poly_width": 0.15,          # poly.1a
    "poly_space": 0.21,          # poly.2
    "poly_diff_space": 0.075,    # poly.4
    "poly_endcap": 0.13,         # poly.8
    "diff_beyond_gate": 0.25,    # poly.7
    "contact": 0.17,             # licon.1
    "contact_space": 0.17,       # licon.2
    "diff_contact_enclosure": 0.06,  # licon.5c, the larger of licon.5a and .5c
    "tap_contact_enclosure": 0.12,   # licon.7, one direction
    "contact_gate_space": 0.055,     # licon.11
    "poly_contact_enclosure": 0.08,  # licon.8a
    "poly_contact_diff_space": 0.235,  # licon.9 with psdm.5a, above licon.14
    "li_width": 0.17,            # li.1
    "li_space": 0.17,            # li.3
    "li_contact_enclosure": 0.08,    # li.5, one direction
    "li_mcon_enclosure": 0.0,    # none, mcon lies within li
    "mcon": 0.17,                # ct.1
    "mcon_drawn": 0.17,          # ct.1, as Magic draws the contact
    "mcon_space": 0.19,          # ct.2
    "m1_width": 0.14,            # m1.1
    "m1_space": 0.14,            # m1.2
    "m1_mcon_enclosure": 0.06,   # m1.5, one direction
    "via1": 0.15,                # via.1a
    "via1_drawn": 0.26,          # via.1a with via.4a, as Magic draws the contact
    "via1_space": 0.17,          # via.2
    "m1_via1_enclosure": 0.085,  # via.5a, one direction
    "m2_width": 0.14,            # m2.1
    "m2_space": 0.14,            # m2.2
    "m2_via1_enclosure": 0.085,  # m2.5, one direction
    "via2": 0.2,                 # via2.1a
    "via2_drawn": 0.28,          # via2.1a with via2.4, as Magic draws the contact
    "via2_space": 0.2,           # via2.2
    "m2_via2_enclosure": 0.085,  # via2.5, one direction
    "m3_width": 0.3,             # m3.1
    "m3_space": 0.3,             # m3.2
    "m3_via2_enclosure": 0.065,  # m3.4
    "via3": 0.2,                 # via3.1
    "m3_via3_enclosure": 0.06,   # via3.4
    "m3_via3_enclosure_adjacent": 0.09,  # via3.5
    "m4_width": 0.3,             # m4.1
    "m4_space": 0.3,             # m4.2
    "m4_via3_enclosure": 0.065,  # m4.3
    "latchup_tap_distance": 15.0,    # LU.2, LU.3, kept with margin
    # m1 supply rails and signal tracks of the primitives
    "track_width": 0.3,
    "track_pitch": 0.6,
    "mim_width": 1.0,            # capm.1
    "mim_space": 0.84,           # capm.2a
    "m3_mim_enclosure": 0.14,    # capm.3
    "mim_via3_enclosure": 0.14,  # capm.4
    "mim_via3_space": 0.14,      # capm.5
    "mim_contact_border": 0.06,  # via3.4, Magic's border around each cut of the MIM contact
    "m4_mim_contact_enclosure": 0.065,   # m4.3, the MIM contact being a via3
    "poly_res_space": 0.21,      # poly.2
    "poly_res_diff_space": 0.48,     # poly.9
    "poly_res_head": 2.16,       # licon.1c, with li.5 at both ends of the cut
    "poly_res_cut_border": 0.08,     # li.5, the head's edge to its contact cut
}

# cox from the 4.148 nm gate oxide of the 1.8 V devices (toxe in models_fet.spice);
# drain_cap adds cgdo, cjswgs and the area junction of a 0.28 um drain
# from the nfet_01v8 cards, and stands for both polarities
DEVICES = {
    "nmos": Device(
        model="sky130_fd_pr__nfet_01v8", kind="mos", polarity="n",
        gate_layer="nmos_gate", diff_layer="ndiff",
        contact_layer="ndiff_contact", tap_layer="ptap",
        tap_contact_layer="ptap_contact", well_layer=None,
        cox=8.3e-15, drain_cap=0.8e-15, l_min=0.15, l_max=20.0, w_min=0.42, w_max=100.0),
    "pmos": Device(
        model="sky130_fd_pr__pfet_01v8", kind="mos", polarity="p",
        gate_layer="pmos_gate", diff_layer="pdiff",
        contact_layer="pdiff_contact", tap_layer="ntap",
        tap_contact_layer="ntap_contact", well_layer="nwell",
        cox=8.3e-15, drain_cap=0.8e-15, l_min=0.15, l_max=20.0, w_min=0.42, w_max=100.0),
    # low threshold pMOS for the bias mirrors, model bins 0.35 to 20 um long
    "pmos_low_vt": Device(
        model="sky130_fd_pr__pfet_01v8_lvt", kind="mos", polarity="p",
        gate_layer="pmos_lvt_gate", diff_layer="pdiff",
        contact_layer="pdiff_contact", tap_layer="ntap",
        tap_contact_layer="ntap_contact", well_layer="nwell",
        cox=8.3e-15, drain_cap=0.8e-15, l_min=0.35, l_max=20.0, w_min=0.42, w_max=100.0),
    # 2000 ohm/sq poly, 0.35 um wide, named as Magic extracts it
    "poly_res_high": Device(
        model="sky130_fd_pr__res_xhigh_po_0p35", kind="res",
        body_layer="poly_res_2k", contact_layer="poly_res_contact",
        tap_layer="ptap", tap_contact_layer="ptap_contact",
        w_min=0.35, w_max=0.35, l_min=0.5, l_max=1000.0),
    # 300 ohm/sq poly, 0.69 um wide
    "poly_res_mid": Device(
        model="sky130_fd_pr__res_high_po_0p69", kind="res",
        body_layer="poly_res_300", contact_layer="poly_res_contact",
        tap_layer="ptap", tap_contact_layer="ptap_contact",
        w_min=0.69, w_max=0.69, l_min=0.5, l_max=1000.0),
    # 300 ohm/sq poly, 1.41 um wide
    "poly_res_wide": Device(
        model="sky130_fd_pr__res_high_po_1p41", kind="res",
        body_layer="poly_res_300", contact_layer="poly_res_contact",
        tap_layer="ptap", tap_contact_layer="ptap_contact",
        w_min=1.41, w_max=1.41, l_min=0.5, l_max=1000.0),
    # top plate first, as Magic extracts it
    "mim": Device(
        model="sky130_fd_pr__cap_mim_m3_1", kind="cap",
        body_layer="mim", contact_layer="mim_contact",
        plate_layer="m3", top_layer="m4", plate_via_layer="via3",
        w_min=2.0, w_max=30.0, l_min=2.0, l_max=30.0),
}


def magicrc():
    return _pdk_root() / "libs.tech" / "magic" / f"{TECH}.magicrc"


def model_library():
    return _pdk_root() / "libs.tech" / "combined" / "sky130.lib.spice"


def other_model_library():
    """The kit's second ngspice library, used only by the resistor study."""
    return _pdk_root() / "libs.tech" / "ngspice" / "sky130.lib.spice"


class Spice:
    """ngspice set-up for the combined library, which sign-off loads."""

    processes = ("tt", "ss", "ff", "sf", "fs")
    passives = ("typ", "low", "high")

    def header(self, process, res="typ", cap="typ", mismatch=False):
        """Model lines for a process corner, with the passives swapped in."""
        if process not in self.processes:
            raise KitError(f"{NAME}: process corner {process!r} is not one of {self.processes}")
        if res not in self.passives or cap not in self.passives:
            raise KitError(f"{NAME}: res and cap are each one of {self.passives}")
        if (res == "typ") != (cap == "typ"):
            # the kit ships passive corners only as res and cap pairs
            raise KitError(f"{NAME}: res and cap move together, not {res} and {cap}")
        section = process + ("_mm" if mismatch else "")
        text = "\n".join(_section(model_library(), section))
        if res != "typ":
            text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
            text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        return text + "\n"

    def other_header(self, process):
        """The kit's other ngspice library, for the resistor comparison only."""
        return f".lib {other_model_library()} {process}\n"

    def setup(self, folder):
        # the combined library's start-up file sets ngbehavior=hsa, as sign-off does; without it
        # an nfet_01v8 of two fingers carries 13 % less than the same two fingers drawn apart
        text = (_pdk_root() / "libs.tech" / "combined" / "spinit").read_text()
        Path(folder, ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")
        return {"OMP_NUM_THREADS": "1"}

    def instance(self, name, role, nets, w=None, l=None, **extra):
        """One instance line; lengths in um, as the kit's subcircuits take them."""
        if role not in DEVICES:
            raise KitError(f"{NAME}: no device '{role}'")
        device = DEVICES[role]
        # a fixed-width resistor takes its width from the model name
        params = {"l": l} if device.kind == "res" else {"w": w, "l": l}
        params.update(extra)
        text = " ".join(f"{key}={value:.6g}" for key, value in params.items() if value is not None)
        return f"x{name} {' '.join(nets)} {device.model} {text}"

    def drain_current(self, instance, role):
        """The vector of a device's drain current, for an instance path such as xdut.xreseta.x1.

        The kit's devices are subcircuits around one BSIM4 device named m plus the model.
        """
        if role not in DEVICES or DEVICES[role].kind != "mos":
            raise KitError(f"{NAME}: no MOS device '{role}'")
        return f"@m.{instance}.m{DEVICES[role].model}[id]"

    def mismatch(self, role, w, l):
        """Threshold spread of one device (V, 1 sigma) and its current-factor spread."""
        device = DEVICES[role]
        return _threshold_spread(device.model, w, l), 0.0


def _section(path, name):
    """Cards of a section of the model library, with whole paths."""
    found = re.search(rf"^\.lib {name}[ \t]*$(.*?)^\.endl", Path(path).read_text(), re.S | re.M)
    if found is None:
        raise KitError(f"{NAME}: no section {name} in {path}")
    for line in found[1].split("\n"):
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _section(Path(path).parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {Path(path).parent / words[1]}"
        elif line.startswith("."):
            yield line


_SAFE = re.compile(r"^[\w\s.+\-*/(),]*$")


def _threshold_spread(model, w, l):
    """Evaluate the mismatch term of the model's delvto at w and l (um).

    The combined library draws one gaussian per device and scales it inside
    the subcircuit's delvto expression, so the spread is that expression with
    the gaussian at 1 less the expression with it at 0.
    """
    folder = model_library().parent / "continuous"
    text = (folder / "models_fet.spice").read_text()
    body = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", text, re.S | re.M | re.I)
    if body is None:
        raise KitError(f"{NAME}: no subcircuit {model} in models_fet.spice")
    params = {}
    for name, value in re.findall(r"(\w+)\s*=\s*\{([^}]*)\}", body[0]):
        params[name] = value
    if "delvto" not in params:
        raise KitError(f"{NAME}: {model} has no delvto expression")
    coefficients = dict(re.findall(r"(sw_mm_vth0_\w+)\s*=\s*([-+\d.eE]+)",
                                   (folder / "models_global.spice").read_text()))

    def value(gauss):
        names = {"l": l, "w": w, "mult": 1.0, "mismatch_factor": 1.0, "MC_MM_SWITCH": 1.0,
                 "sqrt": math.sqrt, "max": max, "min": min}

        def evaluate(expression):
            expression = re.sub(r"AGAUSS\(0,\s*1\.0,\s*1\)", str(gauss), expression, flags=re.I)
            if not _SAFE.match(expression):
                raise KitError(f"{NAME}: unexpected text in {model}'s delvto: {expression}")
            for word in set(re.findall(r"[A-Za-z_]\w*", expression)):
                if word in names:
                    continue
                if word in params:
                    names[word] = evaluate(params[word])
                elif word in coefficients:
                    names[word] = float(coefficients[word])
                elif word.startswith("sw_vth0_"):
                    names[word] = 0.0     # process shift, not mismatch
                else:
                    raise KitError(f"{NAME}: unknown name {word} in {model}'s delvto")
            return eval(expression, {"__builtins__": {}}, names)

        return evaluate(params["delvto"])

    return abs(value(1.0) - value(0.0))


def kit():
    return Kit(
        name=NAME, tech=TECH, vdd=VDD, grid_nm=GRID_NM, layers=LAYERS,
        port_layers=PORT_LAYERS, paint_last=GATE_LAYERS + CONTACT_LAYERS, rules=RULES, devices=DEVICES,
        magicrc=magicrc, model_library=model_library,
        corners={"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"},
        spice=Spice())
