import tomllib
from pathlib import Path

import pytest

from hawkwake import magicrun
from hawkwake.kit import load
from hawkwake.primitives import guardring, mirror, pair, resarray
from hawkwake.primitives.magic import LayoutError
from hawkwake.rules import guardring as rule

ROOT = Path(__file__).resolve().parent.parent
MIRROR = {"primitive": "mirror", "device": "pmos_low_vt", "w": 1.0, "l": 10.0,
          "inputs": 1, "outputs": {"OUTA": 1, "OUTB": 2}}
RESISTOR = {"primitive": "resarray", "device": "poly_res_high", "strips": 3, "l": 5.0}
BARE = {"kind": "ptap", "net": "VSS", "width": 3.0, "height": 2.0}


def _committed(name):
    with open(ROOT / "design" / "sky130" / "sizes.toml", "rb") as handle:
        return tomllib.load(handle)["cell"][name]


@pytest.fixture(scope="module")
def kit():
    return load("sky130")


def _boxes(cell, layer):
    return [rect for rect in cell.drawing.rects if rect.layer == layer]


def _ring(kit, cell, kind):
    """Outer and inner box of the ring in nm, from its four tap bands."""
    width = round(1000 * guardring.ring_width(kit))
    bands = [r for r in _boxes(cell, kind) if width in (r.width, r.height)
             and max(r.width, r.height) > 2 * width]
    outer = (min(r.x0 for r in bands), min(r.y0 for r in bands),
             max(r.x1 for r in bands), max(r.y1 for r in bands))
    inner = (outer[0] + width, outer[1] + width, outer[2] - width, outer[3] - width)
    return outer, inner


def _covered(boxes, area):
    """True when the boxes cover every point of area, all in nm."""
    xs = sorted({area[0], area[2]} | {v for b in boxes for v in (b.x0, b.x1)
                                      if area[0] < v < area[2]})
    ys = sorted({area[1], area[3]} | {v for b in boxes for v in (b.y0, b.y1)
                                      if area[1] < v < area[3]})
    for x0, x1 in zip(xs, xs[1:]):
        for y0, y1 in zip(ys, ys[1:]):
            if not any(b.x0 <= x0 and x1 <= b.x1 and b.y0 <= y0 and y1 <= b.y1 for b in boxes):
                return False
    return True


@pytest.mark.parametrize("kind", guardring.KINDS)
def test_bare_ring_is_closed_and_covered(kit, kind):
    cell = guardring.from_table(kit, "bare", dict(BARE, kind=kind))
    outer, inner = _ring(kit, cell, kind)
    assert inner == (0, 0, 3000, 2000)
    sides = [(outer[0], outer[1], outer[2], inner[1]), (outer[0], inner[3], outer[2], outer[3]),
             (outer[0], outer[1], inner[0], outer[3]), (inner[2], outer[1], outer[2], outer[3])]
    for layer in (kind, "li", "m1"):
        for side in sides:
            assert _covered(_boxes(cell, layer), side), (layer, side)
    assert cell.ports == ["VSS"]
    assert cell.subckt() == ".subckt bare VSS\n.ends bare\n"
    if kind == "ntap":
        well = round(1000 * kit.rule("nwell_ntap_enclosure"))
        assert _covered(_boxes(cell, "nwell"), tuple(v + d for v, d in zip(
            outer, (-well, -well, well, well))))
    else:
        assert not _boxes(cell, "nwell")


@pytest.mark.parametrize("kind", guardring.KINDS)
def test_contacts_run_along_every_side_at_the_pitch(kit, kind):
    cell = guardring.from_table(kit, "pitch", dict(BARE, kind=kind, width=6.0, height=4.5))
    outer, inner = _ring(kit, cell, kind)
    for layer, size, space in ((f"{kind}_contact", "contact", "contact_space"),
                               ("mcon", "mcon", "mcon_space")):
        cuts = _boxes(cell, layer)
        size, pitch = (round(1000 * kit.rule(size)),
                       round(1000 * (kit.rule(size) + kit.rule(space))))
        assert {(c.width, c.height) for c in cuts} == {(size, size)}
        sides = {"bottom": [c.x0 for c in cuts if c.y1 <= inner[1]],
                 "top": [c.x0 for c in cuts if c.y0 >= inner[3]],
                 "left": [c.y0 for c in cuts if c.x1 <= inner[0] and inner[1] < c.y0 < inner[3]],
                 "right": [c.y0 for c in cuts if c.x0 >= inner[2] and inner[1] < c.y0 < inner[3]]}
        assert sum(len(found) for found in sides.values()) == len(cuts)
        for name, found in sides.items():
            found.sort()
            assert len(found) >= 3, (layer, name)
            assert {b - a for a, b in zip(found, found[1:])} == {pitch}, (layer, name)


# spacing from the enclosed shapes to the ring, by layer
CLEARANCE = {
    "ndiff": "diff_space", "pdiff": "diff_space", "ptap": "diff_space", "ntap": "diff_space",
    "poly": "poly_diff_space", "nmos_gate": "poly_diff_space", "pmos_gate": "poly_diff_space",
    "pmos_lvt_gate": "poly_diff_space", "poly_contact": "poly_contact_diff_space",
    "poly_res_2k": "poly_res_diff_space", "poly_res_300": "poly_res_diff_space",
    "poly_res_contact": "poly_res_diff_space",
    "li": "li_space", "m1": "m1_space", "mcon": "mcon_space",
}


@pytest.mark.parametrize("build,table,kind", [
    (mirror.from_table, MIRROR, "ntap"),
    (resarray.from_table, RESISTOR, "ptap"),
    (resarray.from_table, dict(RESISTOR, device="poly_res_wide", strips=2), "ptap"),
])
def test_ring_keeps_the_kit_spacings_and_no_more(kit, build, table, kind):
    plain = build(kit, "plain", table)
    _, inner = _ring(kit, build(kit, "plain", dict(table, ring=True)), kind)
    slack = {side: [] for side in ("left", "bottom", "right", "top")}
    for r in plain.drawing.rects:
        if r.layer not in CLEARANCE:
            continue
        space = round(1000 * kit.rule(CLEARANCE[r.layer]))
        for side, gap in (("left", r.x0 - inner[0]), ("bottom", r.y0 - inner[1]),
                          ("right", inner[2] - r.x1), ("top", inner[3] - r.y1)):
            slack[side].append(gap - space)
    # every shape clears the ring, and on each side one shape sets its place
    for side, found in slack.items():
        assert min(found) == 0, side


def test_ring_on_the_supply_keeps_ports_and_devices(kit):
    for build, table in ((mirror.from_table, MIRROR), (resarray.from_table, RESISTOR),
                         (pair.from_table, dict(_committed("comparator_pair"), ring=False)),
                         (pair.from_table, dict(_committed("reference_pair"), ring=False))):
        plain = build(kit, "same", table)
        ringed = build(kit, "same", dict(table, ring=True))
        assert ringed.ports == plain.ports
        assert ringed.subckt() == plain.subckt()
        assert ringed.probes == plain.probes


@pytest.mark.parametrize("build,table,layer,gates", [
    (mirror.from_table, MIRROR, "nwell", "pmos_lvt_gate"),
    (resarray.from_table, RESISTOR, "pwell", "poly_res_2k"),
])
def test_every_device_is_marked_once(kit, build, table, layer, gates):
    cell = build(kit, "marked", dict(table, ring=True))
    centres = {((r.x0 + r.x1) / 2000, (r.y0 + r.y1) / 2000) for r in _boxes(cell, gates)}
    markers = cell.drawing.markers
    assert len(markers) == len(centres) == len({(x, y) for _, _, x, y in markers})
    assert {(net, where) for net, where, _, _ in markers} == {(cell.ports[-1], layer)}
    for _, _, x, y in markers:
        assert any(abs(x - cx) <= 0.005 and abs(y - cy) <= 0.005 for cx, cy in centres)
    assert f"label {cell.ports[-1]} c {kit.layer(layer)}" in cell.drawing.tcl()


@pytest.mark.parametrize("table,message", [
    (dict(BARE, kind="pdiff"), "kind must be one of"),
    (dict(BARE, width=0.0), "width must be a length above 0"),
    (dict(BARE, height=-1.0), "height must be a length above 0"),
    (dict(BARE, width="3"), "width must be a length above 0"),
    (dict(BARE, width=3.002), "off the 5 nm grid"),
    (dict(BARE, net=""), "needs a net name"),
    ({"kind": "ptap", "net": "VSS", "width": 3.0}, "missing keys height"),
    (dict(BARE, depth=1.0), "unknown keys depth"),
])
def test_bad_ring_table_fails(kit, table, message):
    with pytest.raises(LayoutError, match=message):
        guardring.from_table(kit, "bad", table)


@pytest.mark.parametrize("build,table", [(mirror.from_table, MIRROR),
                                         (resarray.from_table, RESISTOR),
                                         (pair.from_table, _committed("comparator_pair"))])
def test_ring_option_must_be_a_flag(kit, build, table):
    with pytest.raises(LayoutError, match="ring must be true or false"):
        build(kit, "flag", dict(table, ring="VDD"))


def test_ring_of_the_wrong_kind_is_refused(kit):
    with pytest.raises(LayoutError, match="a ptap ring cannot enclose pmos_lvt_gate"):
        guardring.add_ring(mirror.from_table(kit, "p", MIRROR), "ptap", "VSS")
    with pytest.raises(LayoutError, match="a ntap ring cannot enclose poly_res_2k"):
        guardring.add_ring(resarray.from_table(kit, "r", RESISTOR), "ntap", "VDD")
    nmos = dict(MIRROR, device="nmos", w=2.0, l=1.0, outputs={"OUT": 1})
    with pytest.raises(LayoutError, match="a ntap ring cannot enclose nmos_gate"):
        guardring.add_ring(mirror.from_table(kit, "n", nmos), "ntap", "VDD")


def test_ring_box_must_clear_the_shapes_outside_it(kit):
    cell = resarray.from_table(kit, "part", RESISTOR)
    with pytest.raises(LayoutError, match="too close to the ring"):
        guardring.add_ring(cell, "ptap", "VSS", box=(0.0, 0.0, 1.0, 1.0))


def test_ring_joins_only_an_m1_port(kit):
    cell = guardring.from_table(kit, "twice", BARE)
    port = cell.drawing.ports[0]
    cell.drawing.ports[0] = type(port)(port.name, type(port.rect)("m2", *(
        getattr(port.rect, name) for name in ("x0", "y0", "x1", "y1"))), port.index)
    with pytest.raises(LayoutError, match="port VSS is on m2"):
        guardring.add_ring(cell, "ptap", "VSS")


CELLS = [
    pytest.param("ptap", lambda kit: guardring.from_table(kit, "bare_ptap", BARE), id="bare_ptap"),
    pytest.param("ntap", lambda kit: guardring.from_table(
        kit, "bare_ntap", dict(BARE, kind="ntap", net="VDD")), id="bare_ntap"),
    pytest.param("ntap", lambda kit: mirror.from_table(
        kit, "bias_mirror", dict(_committed("bias_mirror"), ring=True)), id="bias_mirror"),
    pytest.param("ptap", lambda kit: resarray.from_table(
        kit, "timing_res", dict(_committed("timing_res"), ring=True)), id="timing_res"),
    pytest.param("ntap", lambda kit: pair.from_table(
        kit, "comparator_pair", dict(_committed("comparator_pair"), ring=True)), id="comparator_pair"),
    pytest.param("ptap", lambda kit: pair.from_table(
        kit, "reference_pair", dict(_committed("reference_pair"), ring=True)), id="reference_pair"),
    pytest.param("ntap", lambda kit: mirror.from_table(kit, "small_mirror", dict(MIRROR, ring=True)),
                 id="small_mirror"),
    pytest.param("ptap", lambda kit: mirror.from_table(kit, "nmos_mirror", dict(
        MIRROR, device="nmos", w=2.0, l=1.0, supply="VSS", ring=True)), id="nmos_mirror"),
]


@pytest.mark.parametrize("kind,make", CELLS)
def test_ringed_cells_are_drc_clean_and_pass_the_rule(kit, kind, make, tmp_path):
    cell = make(kit)
    gds = magicrun.write(kit, cell, tmp_path)
    assert magicrun.drc(kit, cell.name, tmp_path) == []
    devices = len(getattr(cell.drawing, "markers", []))
    report = rule.check(gds, cell.name, unringed=not devices)
    assert report.violations == []
    assert report.markers == devices
    if devices:
        assert report.rings == 1
        pitch = kit.rule("contact") + kit.rule("contact_space")
        assert 0 < report.gap.size <= pitch
