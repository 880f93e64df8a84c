"""The footer device of each footer slice is the template's cells.<cell>.footer."""
import copy
import dataclasses
import importlib.util
import re
from pathlib import Path

import pytest

from tesmo import template
from tesmo.study import footsize

ROOT = Path(__file__).resolve().parent.parent
FOOTERS = ("tesmo_foot1_hv", "tesmo_foot1_lv")


def nm(um: float) -> int:
    return round(um * 1000)


def template_device(t, cell: str) -> dict:
    """device, fingers, finger_width, length of a footer slice; refuses a missing or garbled entry."""
    footer = t.cell(cell).get("footer")
    if not isinstance(footer, dict):
        raise ValueError(f"{cell}: no footer entry in the template")
    for key in ("device", "fingers", "finger_width", "length"):
        if key not in footer:
            raise ValueError(f"{cell}: footer.{key} missing")
    if not isinstance(footer["device"], str) or not footer["device"].startswith("sg13_"):
        raise ValueError(f"{cell}: footer.device {footer['device']!r} is not a kit device")
    if not isinstance(footer["fingers"], int) or isinstance(footer["fingers"], bool) or footer["fingers"] < 1:
        raise ValueError(f"{cell}: footer.fingers {footer['fingers']!r} is not a whole count")
    for key in ("finger_width", "length"):
        value = footer[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise ValueError(f"{cell}: footer.{key} {value!r} is not a length")
    return footer


def differences(footer: dict, device: str, fingers: int, width: float, length: float) -> list[str]:
    """Where a copy (total W over all fingers) differs from the template, in whole nanometres."""
    found = []
    if device != footer["device"]:
        found.append(f"device {device} against {footer['device']}")
    if fingers != footer["fingers"]:
        found.append(f"fingers {fingers} against {footer['fingers']}")
    if nm(width) != nm(footer["fingers"] * footer["finger_width"]):
        found.append(f"W {width} against {footer['fingers']} x {footer['finger_width']}")
    if nm(length) != nm(footer["length"]):
        found.append(f"L {length} against {footer['length']}")
    return found


# the CDL
MF = re.compile(r"^MF VGND G VSS VSS (\S+) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+) m=1$")


def cdl_device(text: str, cell: str) -> tuple[str, int, float, float]:
    inside, found = False, []
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".SUBCKT", cell]:
            inside = True
        elif words[:1] == [".ENDS"]:
            inside = False
        elif inside and line.startswith("MF "):
            match = MF.match(line.strip())
            if match is None:
                raise ValueError(f"{cell}: MF line not read: {line!r}")
            device, width, length, fingers = match.groups()
            found.append((device, int(fingers), float(width), float(length)))
    if len(found) != 1:
        raise ValueError(f"{cell}: {len(found)} MF lines in the CDL, not one")
    return found[0]


def cdl_text(cell: str) -> str:
    return (ROOT / "slices" / cell / f"{cell}.cdl").read_text()


# the sizing run's Flavour table and the deck it writes
def flavour_device(flavour) -> tuple[str, int, float, float]:
    return flavour.device, flavour.ng, flavour.ng * flavour.finger_w, flavour.l_um


PARAM = re.compile(r"^\.param .*\bng=(\d+) fw=(\d+)n lf=(\d+)n\b", re.M)
DECK_MF = re.compile(r"^XMF\S* \S+ \S+ VSS VSS (\S+) w=\{ng\*fw\} l=\{lf\} ng=\{ng\} m=\{ks\}$", re.M)


def deck_device(text: str) -> tuple[str, int, float, float]:
    params = PARAM.findall(text)
    devices = set(DECK_MF.findall(text))
    if len(params) != 1 or len(devices) != 1:
        raise ValueError(f"sizing deck: {len(params)} .param lines with ng, fw, lf and "
                         f"footer devices {sorted(devices)}")
    fingers, width, length = (int(v) for v in params[0])
    return devices.pop(), fingers, fingers * width / 1000, length / 1000


def flavour_of(cell: str) -> str:
    return cell.rsplit("_", 1)[1]


@pytest.fixture()
def t():
    return template.load()


def test_footer_slices_have_an_entry(t):
    """a slice that is not gated and has a VGND pin is a footer, and has its device entry"""
    footers = [name for name, cell in t["cells"].items()
               if not cell.get("gated") and "VGND" in cell.get("pins", {})]
    assert sorted(footers) == sorted(FOOTERS)
    for cell in FOOTERS:
        template_device(t, cell)


@pytest.mark.parametrize("cell", FOOTERS)
def test_cdl_is_the_template(t, cell):
    assert differences(template_device(t, cell), *cdl_device(cdl_text(cell), cell)) == []


@pytest.mark.parametrize("cell", FOOTERS)
def test_flavour_is_the_template(t, cell):
    flavour = footsize.FLAVOURS[flavour_of(cell)]
    assert differences(template_device(t, cell), *flavour_device(flavour)) == []


@pytest.mark.parametrize("corner", ("typ", "slow"))
@pytest.mark.parametrize("cell", FOOTERS)
def test_sizing_deck_is_the_template(t, cell, corner):
    deck = footsize.deck(corner, flavour_of(cell))
    assert differences(template_device(t, cell), *deck_device(deck)) == []


def load_layout(cell: str):
    spec = importlib.util.spec_from_file_location(f"{cell}_layout", ROOT / "slices" / cell / "layout.py")
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


@pytest.mark.parametrize("cell", FOOTERS)
def test_layout_draws_the_template(t, cell):
    row = load_layout(cell).footer_row(t)
    assert differences(template_device(t, cell), row.device, row.fingers,
                       row.fingers * (row.y[1] - row.y[0]), row.length) == []
    assert len(row.columns()) == row.fingers + 1


# a copy one finger off, either way, and each other field changed
@pytest.mark.parametrize("change", ("finger_more", "finger_fewer", "length", "device"))
@pytest.mark.parametrize("cell", FOOTERS)
def test_changed_cdl_fails(t, cell, change):
    device, fingers, width, length = cdl_device(cdl_text(cell), cell)
    finger = width / fingers
    changed = {
        "finger_more": f"MF VGND G VSS VSS {device} w={width + finger:.2f}u l={length:g}u ng={fingers + 1} m=1",
        "finger_fewer": f"MF VGND G VSS VSS {device} w={width - finger:.2f}u l={length:g}u ng={fingers - 1} m=1",
        "length": f"MF VGND G VSS VSS {device} w={width:.2f}u l={length + 0.005:g}u ng={fingers} m=1",
        "device": f"MF VGND G VSS VSS sg13_xx_nmos w={width:.2f}u l={length:g}u ng={fingers} m=1",
    }[change]
    text = "\n".join(changed if raw.startswith("MF ") else raw for raw in cdl_text(cell).splitlines())
    assert differences(template_device(t, cell), *cdl_device(text, cell)) != []


@pytest.mark.parametrize("step", (1, -1))
@pytest.mark.parametrize("cell", FOOTERS)
def test_template_one_finger_off_fails_the_copies(t, cell, step):
    data = copy.deepcopy(t.data)
    data["cells"][cell]["footer"]["fingers"] += step
    other = template.Template(data, t.path)
    footer = template_device(other, cell)
    assert differences(footer, *cdl_device(cdl_text(cell), cell)) != []
    assert differences(footer, *flavour_device(footsize.FLAVOURS[flavour_of(cell)])) != []


@pytest.mark.parametrize("field, value", (("ng", 1), ("finger_w", 0.005), ("l_um", 0.005)))
@pytest.mark.parametrize("cell", FOOTERS)
def test_changed_flavour_fails(t, cell, field, value):
    flavour = footsize.FLAVOURS[flavour_of(cell)]
    changed = dataclasses.replace(flavour, **{field: getattr(flavour, field) + value})
    assert differences(template_device(t, cell), *flavour_device(changed)) != []


@pytest.mark.parametrize("cell", FOOTERS)
def test_changed_deck_fails(t, cell):
    deck = footsize.deck("typ", flavour_of(cell))
    fingers = template_device(t, cell)["fingers"]
    changed = re.sub(rf"\bng={fingers}\b", f"ng={fingers + 1}", deck, count=1)
    assert changed != deck
    assert differences(template_device(t, cell), *deck_device(changed)) != []


@pytest.mark.parametrize("cell", FOOTERS)
def test_layout_refuses_a_finger_more(t, cell):
    """40 sites hold the template's fingers and not one more"""
    data = copy.deepcopy(t.data)
    data["cells"][cell]["footer"]["fingers"] += 1
    with pytest.raises(ValueError, match="from the right side"):
        load_layout(cell).draw(template.Template(data, t.path))


@pytest.mark.parametrize("cell", FOOTERS)
def test_layout_refuses_another_device(t, cell):
    data = copy.deepcopy(t.data)
    data["cells"][cell]["footer"]["device"] = "sg13_xx_nmos"
    with pytest.raises(ValueError, match="not drawn here"):
        load_layout(cell).draw(template.Template(data, t.path))


# missing and garbled inputs
@pytest.mark.parametrize("text", (
    "",
    ".SUBCKT tesmo_foot1_hv SLEEP VGND VDD VSS\n.ENDS\n",
    ".SUBCKT tesmo_foot1_hv SLEEP VGND VDD VSS\nMF VGND G VSS VSS sg13_hv_nmos w=abcu l=0.6u ng=15 m=1\n.ENDS\n",
    ".SUBCKT tesmo_foot1_hv SLEEP VGND VDD VSS\nMF VGND G VSS VSS sg13_hv_nmos w=31.05u l=0.6u ng=15 m=2\n.ENDS\n",
    ".SUBCKT tesmo_foot1_hv SLEEP VGND VDD VSS\n"
    "MF VGND G VSS VSS sg13_hv_nmos w=31.05u l=0.6u ng=15 m=1\n"
    "MF VGND G VSS VSS sg13_hv_nmos w=31.05u l=0.6u ng=15 m=1\n.ENDS\n",
    ".SUBCKT tesmo_foot1_lv SLEEP VGND VDD VSS\nMF VGND G VSS VSS sg13_hv_nmos w=31.05u l=0.6u ng=15 m=1\n.ENDS\n",
))
def test_cdl_not_read_fails(text):
    with pytest.raises(ValueError):
        cdl_device(text, "tesmo_foot1_hv")


def test_deck_not_read_fails():
    deck = footsize.deck("typ", "hv")
    with pytest.raises(ValueError):
        deck_device(re.sub(r"^\.param .*$", "", deck, flags=re.M))
    with pytest.raises(ValueError):
        deck_device(re.sub(r"^XMF.*$", "", deck, flags=re.M))


@pytest.mark.parametrize("key, value", (
    (None, None), ("device", None), ("fingers", None), ("finger_width", None), ("length", None),
    ("fingers", 15.0), ("fingers", True), ("fingers", 0), ("finger_width", "2.07"), ("length", 0),
    ("device", 1),
))
def test_template_entry_not_read_fails(t, key, value):
    data = copy.deepcopy(t.data)
    if key is None:
        del data["cells"]["tesmo_foot1_hv"]["footer"]
    elif value is None:
        del data["cells"]["tesmo_foot1_hv"]["footer"][key]
    else:
        data["cells"]["tesmo_foot1_hv"]["footer"][key] = value
    with pytest.raises(ValueError):
        template_device(template.Template(data, t.path), "tesmo_foot1_hv")


# the characteriser's test input, written from the CDL
CASE_XF = re.compile(r"^xf VGND g VSS VSS (\S+) w=([0-9.]+)u l=([0-9.]+)u ng=(\d+)$", re.M)


def test_char_case_is_the_template(t):
    text = (ROOT / "tests" / "cases" / "char" / "tesmo_foot1_hv.spice").read_text()
    found = CASE_XF.findall(text)
    assert len(found) == 1, "one footer device in the test input"
    device, width, length, fingers = found[0]
    assert differences(template_device(t, "tesmo_foot1_hv"), device, int(fingers),
                       float(width), float(length)) == []


# the always-on driver: the template's footer_profile.driver against every copy
DRIVER = re.compile(r"^(\S+) G\S* \S+ (VDD|VS\S*|VSS) \S+ (sg13_hv_[pn]mos) w=([0-9.]+)u l=([0-9.]+)u\b",
                    re.M | re.I)


def driver_copies(text: str) -> set[tuple[str, float, float]]:
    return {(device, float(w), float(l)) for _, _, device, w, l in DRIVER.findall(text)}


def template_driver(t) -> set[tuple[str, float, float]]:
    drv = t["footer_profile"]["driver"]
    return {(d["device"], d["width"], d["length"]) for d in (drv["pmos"], drv["nmos"])}


DRIVER_FILES = [ROOT / "slices" / "tesmo_foot1_hv" / "tesmo_foot1_hv.cdl",
                ROOT / "slices" / "tesmo_foot1_lv" / "tesmo_foot1_lv.cdl",
                ROOT / "benches" / "foot_size.sp",
                ROOT / "tests" / "cases" / "char" / "tesmo_foot1_hv.spice"]


@pytest.mark.parametrize("path", DRIVER_FILES, ids=lambda p: p.name)
def test_driver_copies_are_the_template(t, path):
    assert driver_copies(path.read_text()) == template_driver(t)


def test_changed_driver_copy_fails(t):
    text = DRIVER_FILES[0].read_text().replace("w=0.43u", "w=0.44u")
    assert driver_copies(text) != template_driver(t)


def test_driver_with_two_lengths_is_refused(t):
    from tesmo.layout.magic import footer
    data = copy.deepcopy(t.data)
    data["footer_profile"]["driver"]["pmos"]["length"] = 0.50
    with pytest.raises(ValueError, match="one L"):
        footer.driver(template.Template(data, t.path))
