"""IHP SG13G2 at 1.2 V, as installed under $PDK_ROOT/ihp-sg13g2.

Rule values are from the SG13G2 Layout Rules of the open PDK, chapter 5;
the rule name is given beside each value.  The kit's KLayout deck is the
checker.

The kit has no local interconnect: Cont joins diffusion and poly to Metal1
directly.  The primitives' routing layers are therefore shifted up by one
level: "li" is Metal1, "mcon" is Via1, "m1" is Metal2, "via1" is Via2, "m2"
is Metal3 and so on, each with the rules of the layer it is drawn on.
"""

import math
import re
from pathlib import Path

from hawkwake.kit import Device, Kit, KitError, pdk_root

NAME = "sg13g2"
TECH = "ihp-sg13g2"
VDD = 1.2
GRID_NM = 5


def _pdk_root():
    return pdk_root(TECH)


LAYERS = {
    # wells and substrate taps; pwell is drawn only to carry guard-ring markers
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
    "poly": "polysilicon",
    "poly_contact": "polycont",
    # thick-oxide nMOS; Magic writes ThickGateOx over these and their taps
    "hv_ndiff": "hvndiffusion",
    "hv_ndiff_contact": "hvndcontact",
    "hv_nmos_gate": "hvnfet",
    "hv_ptap": "hvpsubdiff",
    "hv_ptap_contact": "hvpsubdiffcont",
    # routing, one level up from the abstract names
    "li": "metal1",
    "mcon": "via1",
    "m1": "metal2",
    "via1": "via2",
    "m2": "metal3",
    "via2": "via3",
    "m3": "metal4",
    "via3": "via4",
    "m4": "metal5",
    "via4": "via5",
    "m5": "metal6",
}

# rhigh: a 1360 ohm/sq body between poly heads, each with one row of cuts
LAYERS.update({
    "poly_res_1360": "xpolyres",
    "poly_res_contact": "polycont",
})

# MIM between Metal5 and TopMetal1, its top plate reached through Vmim
LAYERS.update({
    "mim": "mimcap",
    "mim_contact": "mimcapcontact",
})

CONTACT_LAYERS = ("ptap_contact", "ntap_contact", "ndiff_contact", "pdiff_contact",
                  "hv_ndiff_contact", "hv_ptap_contact", "poly_contact", "poly_res_contact",
                  "mcon", "via1", "via2", "via3", "via4", "mim_contact")
GATE_LAYERS = ("nmos_gate", "pmos_gate", "hv_nmos_gate")
PAINT_LAST = GATE_LAYERS + CONTACT_LAYERS

PORT_LAYERS = ("m1", "m2", "m3", "m4", "m5")

# GDS layer and datatype of each layer the project's own rules read; Activ
# carries both diffusion and taps
GDS_LAYERS = {
    "nwell": (31, 0),
    "nwell_label": (31, 1),
    "pwell_label": (40, 25),
    "diff": (1, 0),
    "tap": (1, 0),
    "poly": (5, 0),
    # Magic writes an rhigh body on PolyRes alone, with no GatPoly under it
    "res_body": (128, 0),
    "contact": (6, 0),
    "li": (8, 0),
    "mcon": (19, 0),
    "m1": (10, 0),
    "m1_label": (10, 25),
    "m1_pin": (10, 2),
}

# Magic writes no text of an n-well label into the GDS, so the build adds
# the guard-ring markers on NWell.label itself
GDS_TEXTS = {"nwell": GDS_LAYERS["nwell_label"]}

# the models take lengths in metres and count fingers in ng
PARAMETER_NAMES = {"nf": "ng"}
PARAMETER_UNITS = {"w": "u", "l": "u", "pd": "u", "ps": "u", "ad": "p", "as": "p"}

RULES = {
    "diff_width": 0.15,          # Act.a
    # Act.b is 0.21; at 0.25 the gates of neighbouring thick-oxide islands
    # also keep Gat.b1
    "diff_space": 0.25,
    "tap_width": 0.15,           # Act.a
    "diff_tap_space": 0.21,      # Act.b
    "nwell_width": 0.62,         # NW.a
    "nwell_space": 0.62,         # NW.b, same net
    "nwell_pdiff_enclosure": 0.31,   # NW.c
    "nwell_ntap_enclosure": 0.24,    # NW.e
    "nwell_ndiff_space": 0.31,       # NW.d
    "nwell_ptap_space": 0.24,        # NW.f
    "gate_length_min": 0.13,     # Gat.a1, Gat.a2
    "poly_width": 0.13,          # Gat.a
    # Gat.b1 for thick-oxide gates in series, above the 0.18 of Gat.b
    "poly_space": 0.25,
    "poly_diff_space": 0.07,     # Gat.d
    "poly_endcap": 0.18,         # Gat.c
    "diff_beyond_gate": 0.23,    # Act.c
    "contact": 0.16,             # Cnt.a
    "contact_space": 0.18,       # Cnt.b
    "diff_contact_enclosure": 0.07,  # Cnt.c
    "tap_contact_enclosure": 0.07,   # Cnt.c
    "contact_gate_space": 0.11,      # Cnt.f
    "poly_contact_enclosure": 0.07,  # Cnt.d
    # Cnt.e asks 0.14; at 0.25 a gate strip fits between a diffusion
    # contact's Metal1 and a tap's, M1.b from each
    "poly_contact_diff_space": 0.25,
    # M1.a is 0.16; strips as wide as a Via1 pad leave no notch by a
    # contact, and 0.3 is the widest that M1.e leaves at M1.b
    "li_width": 0.3,
    "li_space": 0.18,            # M1.b
    "li_contact_enclosure": 0.05,    # M1.c1, one direction
    # V1.c1 taken on every side, and a little more so that a lone pad
    # holds the 0.09 um2 of M1.d
    "li_mcon_enclosure": 0.055,
    "mcon": 0.19,                # V1.a
    "mcon_drawn": 0.2,           # V1.a with M2.c, as Magic draws the via
    "mcon_space": 0.22,          # V1.b
    "m1_width": 0.2,             # M2.a
    "m1_space": 0.21,            # M2.b
    "m1_mcon_enclosure": 0.05,   # M2.c1, taken on every side
    "via1": 0.19,                # V2.a
    "via1_drawn": 0.2,           # V2.a with M3.c, as Magic draws the via
    "via1_space": 0.22,          # V2.b
    "m1_via1_enclosure": 0.05,   # V2.c1
    "m2_width": 0.2,             # M3.a
    "m2_space": 0.21,            # M3.b
    "m2_via1_enclosure": 0.05,   # M3.c1
    "via2": 0.19,                # V3.a
    "via2_drawn": 0.2,           # V3.a with M4.c, as Magic draws the via
    "via2_space": 0.22,          # V3.b
    "m2_via2_enclosure": 0.05,   # V3.c1
    "m3_width": 0.2,             # M4.a
    "m3_space": 0.21,            # M4.b
    "m3_via2_enclosure": 0.05,   # M4.c1
    "latchup_tap_distance": 20.0,    # LU.a, LU.b
    # Metal2 rails and tracks, under the 0.39 um of M2.e
    "track_width": 0.3,
    "track_pitch": 0.6,
    "m4_width": 0.2,             # M5.a
    "m4_space": 0.21,            # M5.b
    "via4": 0.42,                # TV1.a
    "m4_via4_enclosure": 0.1,    # TV1.c
    "m4_via4_enclosure_adjacent": 0.1,   # TV1.c, no wider rule on any side
    "m5_width": 1.64,            # TM1.a
    "m5_space": 1.64,            # TM1.b
    "m5_via4_enclosure": 0.42,   # TV1.d
}

# rhigh
RULES.update({
    "poly_res_space": 0.4,       # Sal.c with Sal.d, a body to the next strip's head
    # the pSD that Magic writes over a strip (Rhi.c, 0.18) must stay apart
    # from a tap's (pSD.c1, 0.03): Magic joins pSD closer than 0.37 um, and the
    # GDS step copies each resistor's pSD to nSD and EXTBlock.  The value is
    # taken from the cut, 0.07 (Cnt.d) inside the head's edge.
    "poly_res_diff_space": 0.67,
    "poly_res_head": 0.43,       # Rhi.d, Cnt.a and Cnt.d from the body's end
    "poly_res_body_cut_space": 0.2,  # Rhi.d, both least and most
    # Magic counts only the xpolyres body in l, as rhigh's model expects, and
    # the heads' resistance is the model's own
    "poly_res_cut_border": 0.0,
})

# Magic writes neither nSD nor EXTBlock over rhigh, and without both neither
# the deck nor Magic's own GDS reader finds the resistor (Rhi.b, Rhi.e).  The
# build copies the pSD over each PolyRes body onto both (hawkwake.gdsfix).
RESISTOR_MARKS = {
    "body": (128, 0),            # PolyRes
    "implant": (14, 0),          # pSD
    "clear_of": (1, 0),          # Activ
    "add": ((7, 0), (111, 0)),   # nSD, EXTBlock
}

# cap_cmim
RULES.update({
    "mim_space": 0.6,            # MIM.b
    "m4_mim_enclosure": 0.6,     # MIM.c
    "mim_via4_enclosure": 0.36,  # MIM.d
    "mim_contact_border": 0.36,  # MIM.d, Magic's border around each Vmim cut
    # TopMetal1 is the Vmim contact itself; TopMetal1 past it over the MIM
    # counts in Magic as unrelated metal (MIM.e)
    "m5_mim_contact_enclosure": 0.36,
    # Magic keeps a TopVia1 1.17 um from the MIM's Vmim contact (MIM.c with
    # MIM.d and M5.b), here from the MIM's edge to the cut
    "mim_via4_space": 1.27,
})

# The transistor ranges are the validity the model files state (L 0.13 to
# 10 um, W 0.15 to 10 um, and L 0.45 to 10 um, W 0.3 to 10 um for the
# thick-oxide nMOS).  The model files give none for rhigh and cap_cmim, so
# theirs are the tighter of the Magic and KLayout generator limits.  cox is
# from the 2.2404 nm (nMOS), 1.9704 nm (pMOS) and 7.4256 nm (thick-oxide
# nMOS) oxides of the PSP cards; drain_cap is an estimate of junction and
# overlap capacitance per um of width.
_NMOS_LAYERS = dict(gate_layer="nmos_gate", diff_layer="ndiff", contact_layer="ndiff_contact",
                    tap_layer="ptap", tap_contact_layer="ptap_contact", well_layer=None)
_PMOS_LAYERS = dict(gate_layer="pmos_gate", diff_layer="pdiff", contact_layer="pdiff_contact",
                    tap_layer="ntap", tap_contact_layer="ntap_contact", well_layer="nwell")

DEVICES = {
    "nmos": Device(
        model="sg13_lv_nmos", kind="mos", polarity="n", cox=15.4e-15, drain_cap=0.7e-15,
        l_min=0.13, l_max=10.0, w_min=0.15, w_max=10.0, **_NMOS_LAYERS),
    "pmos": Device(
        model="sg13_lv_pmos", kind="mos", polarity="p", cox=17.5e-15, drain_cap=0.7e-15,
        l_min=0.13, l_max=10.0, w_min=0.15, w_max=10.0, **_PMOS_LAYERS),
    # the kit has no low-threshold pMOS, so this is the same sg13_lv_pmos
    "pmos_low_vt": Device(
        model="sg13_lv_pmos", kind="mos", polarity="p", cox=17.5e-15, drain_cap=0.7e-15,
        l_min=0.13, l_max=10.0, w_min=0.15, w_max=10.0, **_PMOS_LAYERS),
    # the 3.3 V device, for switches that are off at 125 C: its subthreshold
    # leakage at V_GS = 0 is about a thousandth of sg13_lv_nmos.  Its taps are
    # thick-oxide too, so that one ThickGateOx covers the whole row (TGO.b).
    "nmos_thick_oxide": Device(
        model="sg13_hv_nmos", kind="mos", polarity="n", cox=4.65e-15, drain_cap=0.7e-15,
        l_min=0.45, l_max=10.0, w_min=0.3, w_max=10.0,
        gate_layer="hv_nmos_gate", diff_layer="hv_ndiff", contact_layer="hv_ndiff_contact",
        tap_layer="hv_ptap", tap_contact_layer="hv_ptap_contact", well_layer=None),
    # 1360 ohm/sq poly, drawn at its least width (Rhi.a)
    "poly_res_high": Device(
        model="rhigh", kind="res",
        body_layer="poly_res_1360", contact_layer="poly_res_contact", head_layer="poly",
        tap_layer="ptap", tap_contact_layer="ptap_contact",
        w_min=0.5, w_max=1000.0, l_min=0.96, l_max=1000.0),
    # top plate first, as Magic extracts it
    "mim": Device(
        model="cap_cmim", kind="cap",
        body_layer="mim", contact_layer="mim_contact",
        plate_layer="m4", top_layer="m5", plate_via_layer="via4",
        w_min=2.0, w_max=30.0, l_min=2.0, l_max=30.0),
}

TERMINALS = {"mos": 4, "res": 3, "cap": 2}


def magicrc():
    return _pdk_root() / "libs.tech" / "magic" / f"{TECH}.magicrc"


def model_library():
    return _pdk_root() / "libs.tech" / "ngspice" / "models"


def _device(role):
    if role not in DEVICES:
        raise KitError(f"{NAME}: no device '{role}'")
    return DEVICES[role]


class Spice:
    """ngspice set-up for the kit's corner libraries, which sign-off loads."""

    processes = ("tt", "ss", "ff", "sf", "fs")
    passives = ("typ", "bcs", "wcs")

    def header(self, process, res="typ", cap="typ", mismatch=False):
        """Model lines for a process corner with its own resistor and capacitor corners."""
        if process not in self.processes:
            raise KitError(f"{NAME}: process corner {process!r} is not one of {self.processes}")
        for part, corner in (("res", res), ("cap", cap)):
            if corner not in self.passives:
                raise KitError(f"{NAME}: {part} corner {corner!r} is not one of {self.passives}")

        # the diode library has no mismatch, sf or fs sections
        end = "_mismatch" if mismatch else ""
        diode = process if process in ("ss", "ff") else "tt"
        sections = (("MOSlv", f"mos_{process}{end}"), ("MOShv", f"mos_{process}{end}"),
                    ("RES", f"res_{res}{end}"), ("CAP", f"cap_{cap}{end}"),
                    ("HBT", f"hbt_typ{end}"), ("DIO", f"dio_{diode}"))
        folder = model_library()
        lines = [f".lib {folder / f'corner{part}.lib'} {section}" for part, section in sections]
        lines.append(f".include {folder / 'sg13g2_bondpad.lib'}")
        return "\n".join(lines) + "\n"

    def setup(self, folder):
        """Copy the kit's start-up file into a run folder, where ngspice finds it."""
        text = (_pdk_root() / "libs.tech" / "ngspice" / ".spiceinit").read_text()
        Path(folder, ".spiceinit").write_text(text.rstrip("\n") + "\nset num_threads=1\n")

        # the kit's file finds its OSDI models under $PDK_ROOT/$PDK
        return {"PDK": TECH, "OMP_NUM_THREADS": "1"}

    def instance(self, name, role, nets, w=None, l=None, **extra):
        """One instance line, lengths given in um and written in metres."""
        device = _device(role)
        nets = list(nets)
        if len(nets) != TERMINALS[device.kind]:
            raise KitError(f"{NAME}: {device.model} takes {TERMINALS[device.kind]} nets, "
                           f"not {len(nets)}")

        if device.kind == "mos":
            extra.setdefault("ng", 1)
            # w is the total width, and a finger narrower than the model's
            # minimum simulates as a nearly open device with no warning
            if w is not None and w / extra["ng"] < device.w_min - 1e-9:
                raise KitError(f"{NAME}: {device.model} fingers of {w / extra['ng']:.4g} um "
                               f"are below {device.w_min} um")
        elif device.kind == "res":
            extra.setdefault("b", 0)

        words = [f"{key}={value:.6g}u" for key, value in (("w", w), ("l", l)) if value is not None]
        words += [f"{key}={value:g}" if isinstance(value, (int, float)) else f"{key}={value}"
                  for key, value in extra.items()]
        return f"x{name} {' '.join(nets)} {device.model} {' '.join(words)}"

    def drain_current(self, instance, role):
        """The vector of a device's drain current, for an instance path such as xdut.xreseta.x1.

        The kit's MOS devices are subcircuits around one PSP device named n plus the model.
        """
        device = _device(role)
        if device.kind != "mos":
            raise KitError(f"{NAME}: {device.model} has no drain current")
        return f"@n.{instance}.n{device.model}[ids]"

    def mismatch(self, role, w, l):
        """Threshold sigma (V) and current-factor sigma (fraction) of one device, w and l in um.

        These are the area terms of the kit's mismatch models, with the
        fixed width and length draws (dw_mm, dl_mm) added to the current
        factor.  Those draws also move the threshold of a narrow device,
        which is not counted here, so devices near w = 0.15 um must be judged
        by Monte Carlo.
        """
        device = _device(role)
        if device.kind != "mos":
            raise KitError(f"{NAME}: {role} is a {device.kind} device, not a transistor")
        vt, beta = _area_spreads(device.model, w, l)
        prefix = device.model.replace("sg13_", "sg13g2_")
        values = _mismatch_parameters()
        try:
            dw, dl = values[f"{prefix}_dw_mm"], values[f"{prefix}_dl_mm"]
        except KeyError as error:
            raise KitError(f"{NAME}: no {error} in sg13g2_moslv_mismatch.lib") from None
        return vt, math.sqrt(beta ** 2 + (dw / (w * 1e-6)) ** 2 + (dl / (l * 1e-6)) ** 2)


_SAFE = re.compile(r"^[\w\s.+\-*/(),<>=!]*$")
_WORD = re.compile(r"(?<![\w.])[A-Za-z_]\w*")
_TERNARY = re.compile(r"\(([^()?]*)\?([^():]*):([^()]*)\)")


def _mismatch_parameters():
    return {name: float(value) for name, value in re.findall(
        r"^\s*\.param\s+(\w+)\s*=\s*([-+\d.eE]+)\s*$",
        (model_library() / "sg13g2_moslv_mismatch.lib").read_text(), re.M)}


def _area_spreads(model, w, l):
    folder = model_library()
    values = _mismatch_parameters()
    text = (folder / "sg13g2_moslv_mod_mismatch.lib").read_text()
    body = re.search(rf"^\.subckt\s+{model}\s.*?^\.ends", text, re.S | re.M | re.I)
    if body is None:
        raise KitError(f"{NAME}: no subcircuit {model} in sg13g2_moslv_mod_mismatch.lib")

    # the subcircuit has one instance line per branch (rf or not, odd or even
    # fingers, given or computed areas); they must all scale alike, or the
    # spread would hang on how a device is netlisted
    names = dict(values, w=w * 1e-6, l=l * 1e-6, m=1.0, mm_ok=1.0, sqrt=math.sqrt)
    spreads = []
    for parameter in ("delvto", "factuo"):
        found = {" ".join(expression.split())
                 for expression in re.findall(rf"\b{parameter}\s*=\s*'([^']*)'", body[0])}
        if len(found) != 1:
            raise KitError(f"{NAME}: {model} scales {parameter} in {len(found)} ways")
        nominal, variation, sigmas = (_evaluate(argument, names, model)
                                      for argument in _gauss_arguments(found.pop(), model))
        spread = abs(variation / sigmas)
        spreads.append(spread if parameter == "delvto" else spread / nominal)
    return tuple(spreads)


def _gauss_arguments(expression, model):
    found = re.fullmatch(r"agauss\((.*)\)", expression.strip(), re.I)
    if found is None:
        raise KitError(f"{NAME}: {model} draws its mismatch as {expression}, not agauss")
    arguments, depth, start = [], 0, 0
    for index, character in enumerate(found[1]):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "," and depth == 0:
            arguments.append(found[1][start:index])
            start = index + 1
    arguments.append(found[1][start:])
    if len(arguments) != 3:
        raise KitError(f"{NAME}: {model} draws {expression}, not agauss(nominal, spread, sigmas)")
    return arguments


def _evaluate(expression, names, model):
    expression = _TERNARY.sub(r"((\2) if (\1) else (\3))", expression)
    if not _SAFE.match(expression):
        raise KitError(f"{NAME}: unexpected text in {model}'s mismatch: {expression}")
    unknown = set(_WORD.findall(expression)) - set(names) - {"if", "else"}
    if unknown:
        raise KitError(f"{NAME}: unknown names {', '.join(sorted(unknown))} in {model}'s mismatch")
    return eval(expression, {"__builtins__": {}}, names)


def kit():
    return Kit(
        name=NAME, tech=TECH, vdd=VDD, grid_nm=GRID_NM, layers=LAYERS,
        port_layers=PORT_LAYERS, paint_last=PAINT_LAST, rules=RULES, devices=DEVICES,
        magicrc=magicrc, model_library=model_library,
        corners={"tt": "tt", "ss": "ss", "ff": "ff", "sf": "sf", "fs": "fs"},
        spice=Spice(), gds_texts=GDS_TEXTS,
        parameter_names=PARAMETER_NAMES, parameter_units=PARAMETER_UNITS)
