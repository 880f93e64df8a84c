"""Every copy of a fact that tesmo holds once agrees with it: the rated current, the
tile's footer count, the cell list and the kit's name."""
from __future__ import annotations

import ast
import copy
import re
import tomllib

import pytest
import yaml

from tesmo import paths, template
from tesmo.char import cells, sumcheck
from tesmo.layout import fabric
from tesmo.qa import routed

HV = "tesmo_foot1_hv"
RATED_BENCHES = ("foot_hv.sp", "foot_lv.sp", "cfglat_sleep.sp")


@pytest.fixture(scope="module")
def t():
    return template.load()


def read(*parts) -> str:
    return paths.ROOT.joinpath(*parts).read_text()


def changed(text: str, old: str, new: str, count: int = 1) -> str:
    """text with old replaced; old must be there, so that a change is never a no-op"""
    assert old in text, old
    return text.replace(old, new, count)


# the rated include
def include_findings(text: str, t) -> list[str]:
    found = []
    current = re.findall(r"^\.param irated=([0-9.]+)m$", text, re.M)
    if current != [f"{template.rated_current_ma(t):g}"]:
        found.append(f"irated {current} against {template.rated_current_ma(t):g} mA")
    for name in template.footer_cells(t):
        body = re.search(rf"^\.subckt {template.tile_footer(name)} .*?^\.ends", text, re.M | re.S)
        count = len(re.findall(rf"^x\S+ .* {name}$", body.group(0), re.M)) if body else 0
        if count != template.tile_footer_slices(t, name):
            found.append(f"{template.tile_footer(name)}: {count} slices against "
                         f"{template.tile_footer_slices(t, name)}")
    return found


def test_rated_include_is_the_generators(t):
    assert template.RATED_TILE.read_text() == template.rated_tile(t), \
        "benches/rated_tile.inc is stale: rerun python3 -m tesmo.template"


def test_rated_include_says_it_is_generated():
    first = template.RATED_TILE.read_text().splitlines()[0]
    assert "python3 -m tesmo.template" in first and "do not edit" in first


def test_rated_include_holds_the_template(t):
    assert include_findings(template.RATED_TILE.read_text(), t) == []


@pytest.mark.parametrize("key", ("rated_current_ma", "tile_footer_slices"))
def test_changed_template_fails_the_include(t, tmp_path, key):
    data = copy.deepcopy(t.data)
    if key == "rated_current_ma":
        data["footer_profile"][key] = 1.2
    else:
        data["cells"][HV][key] += 1
    path = tmp_path / "sg13g2.yaml"
    path.write_text(yaml.safe_dump(data))
    other = template.load(path)
    assert template.rated_tile(other) != template.RATED_TILE.read_text()
    assert include_findings(template.RATED_TILE.read_text(), other) != []


@pytest.mark.parametrize("old, new", (
    (".param irated=0.97m", ".param irated=0.98m"),
    ("x8 SLEEP VGND VDD VSS tesmo_foot1_lv\n", ""),
))
def test_changed_include_fails(t, old, new):
    assert include_findings(changed(template.RATED_TILE.read_text(), old, new), t) != []


def test_lv_footer_count_is_the_hv_count(t):
    assert template.tile_footer_slices(t, "tesmo_foot1_lv") == template.tile_footer_slices(t, HV)


@pytest.mark.parametrize("value", (0, -0.97, "0.97", True, None))
def test_rated_current_not_read_fails(t, value):
    data = copy.deepcopy(t.data)
    data["footer_profile"]["rated_current_ma"] = value
    with pytest.raises(template.TemplateError, match="rated_current_ma"):
        template.rated_current_ma(template.Template(data, t.path))


# the benches: slices of a footer on each VGND net
def slices_on_vgnd(text: str, t) -> dict[str, int]:
    """Footer slices on each net that a footer's VGND port meets, an included tile
    footer counting as its slices."""
    counts: dict[str, int] = {}
    for name in template.footer_cells(t):
        ports = template.cdl_ports(paths.SLICES / name / f"{name}.cdl", name)
        at = ports.index("VGND")
        for master, k in ((name, 1), (template.tile_footer(name), template.tile_footer_slices(t, name))):
            for line in re.findall(rf"^x\S* (.*) {master}$", text, re.M | re.I):
                net = line.split()[at]
                counts[net] = counts.get(net, 0) + k
    return counts


def bench_findings(text: str, t) -> list[str]:
    found = [f"{net}: {n} slices against {template.tile_footer_slices(t, HV)}"
             for net, n in slices_on_vgnd(text, t).items() if n != template.tile_footer_slices(t, HV)]
    if not slices_on_vgnd(text, t):
        found.append("no footer slice")
    if re.search(r"^\.param\b.*\birated=", text, re.M):
        found.append("the bench sets irated itself")
    return found


@pytest.mark.parametrize("bench", RATED_BENCHES)
def test_rated_benches_hold_the_tile_footer(t, bench):
    assert bench_findings(read("benches", bench), t) == []


@pytest.mark.parametrize("bench", RATED_BENCHES)
def test_footer_benches_include_the_rated_tile(bench):
    assert ".include benches/rated_tile.inc" in read("benches", bench).splitlines()


@pytest.mark.parametrize("bench, old, new", (
    ("foot_hv.sp", "xfc SLEEPC VGNDC VDDC 0 tile_foot1_hv",
     "xfc SLEEPC VGNDC VDDC 0 tile_foot1_hv\nxfc9 SLEEPC VGNDC VDDC 0 tesmo_foot1_hv"),
    ("foot_lv.sp", ".include benches/rated_tile.inc", ".param irated=0.98m"),
    ("cfglat_sleep.sp", "xf SLEEP VGND VDD 0 tile_foot1_hv",
     "xf SLEEP VGND VDD 0 tile_foot1_hv\nxf9 SLEEP VGND VDD 0 tesmo_foot1_hv"),
))
def test_changed_bench_fails(t, bench, old, new):
    assert bench_findings(changed(read("benches", bench), old, new), t) != []


def tile_modes_findings(text: str, t, ks=sumcheck.KS) -> list[str]:
    found = []
    if ks[0] != template.tile_footer_slices(t, HV):
        found.append(f"the sum check's rated tile has {ks[0]} slices")
    for net, n in slices_on_vgnd(text, t).items():
        named = re.match(r"VGND_k(\d+)_", net)
        if named is None or int(named.group(1)) != n or n not in ks:
            found.append(f"{net}: {n} slices")
    return found


def test_tile_modes_holds_its_slices(t):
    assert tile_modes_findings(read("benches", "tile_modes.sp"), t) == []


def test_changed_tile_modes_fails(t):
    text = read("benches", "tile_modes.sp")
    assert tile_modes_findings(text, t, ks=(7, 4)) != []
    line = "xf_k4_sleep_a1_4 SLEEP_k4_sleep_a1 VGND_k4_sleep_a1 VDD_k4_sleep_a1 0 tesmo_foot1_hv\n"
    assert tile_modes_findings(changed(text, line, ""), t) != []
    data = copy.deepcopy(t.data)
    data["cells"][HV]["tile_footer_slices"] = 10
    assert tile_modes_findings(text, template.Template(data, t.path)) != []


# the sign-off configuration: the cell list, and the figures in its words
def signoff_findings(text: str, t) -> list[str]:
    found = []
    config = tomllib.loads(text)
    library = config["library"]["cells"]
    if sorted(library) != sorted(t["cells"]):
        found.append(f"library.cells {sorted(library)} against the template's {sorted(t['cells'])}")
    for entry in config.get("cell", []):
        if entry.get("row", True) and entry["name"] not in library:
            found.append(f"[[cell]] {entry['name']} is a row cell outside library.cells")
    k = template.tile_footer_slices(t, HV)
    fixture = next(e for e in config["cell"] if e["name"] == "tesmo_rbuf_4")["fixture"]
    share = len(re.findall(rf"^x\S* .* {HV}$", fixture, re.M))
    if share * sumcheck.GATED_COUNT != k:
        found.append(f"tesmo_rbuf_4's fixture: {share} slices, a quarter of {k} expected")
    for n, _ in re.findall(r"\b(\d+) tesmo_foot1_(hv|lv)\b(?! each side)", text):
        if int(n) != k:
            found.append(f"{n} tesmo_foot1 slices against {k}")
    for n in re.findall(r"\b(\d+) tesmo_foot1_hv each side", text):
        if 2 * int(n) != k:
            found.append(f"{n} slices each side against {k}")
    for n in re.findall(r"\b(\d+)(?: |-)slices?\b", text):
        if int(n) != k:
            found.append(f"{n} slices against {k}")
    for current in re.findall(r"\b([0-9.]+) mA\b", text):
        if float(current) != template.rated_current_ma(t):
            found.append(f"{current} mA against {template.rated_current_ma(t):g} mA")
    return found


def test_signoff_configuration_is_the_template(t):
    assert signoff_findings(read("signoff", "tesmo.toml"), t) == []


@pytest.mark.parametrize("old, new", (
    ('"tesmo_foot1_lv", "tesmo_cfglat_1"', '"tesmo_cfglat_1"'),
    ("rated current (0.97 mA,", "rated current (0.98 mA,"),
    ("on its 8-slice", "on its 7-slice"),
    ("4 tesmo_foot1_hv each side", "5 tesmo_foot1_hv each side"),
    ("off current of 8 tesmo_foot1_lv", "off current of 9 tesmo_foot1_lv"),
    ("xfoot2 VSS VGND VDD VSS tesmo_foot1_hv\n", ""),
))
def test_changed_signoff_configuration_fails(t, old, new):
    assert signoff_findings(changed(read("signoff", "tesmo.toml"), old, new), t) != []


# the documents
def rated_in_doc(texts: dict[str, str], t) -> list[str]:
    """The rated current is given once, where Plain footers defines it."""
    figure = f"{template.rated_current_ma(t):g} mA"
    found = []
    defined = [name for name, text in texts.items()
               if re.search(rf"The rated current is {re.escape(figure)},", text)]
    if defined != ["footers.md"]:
        found.append(f"the rated current is defined as {figure} in {defined}")
    given = sum(text.count(figure) for text in texts.values())
    if given != 1:
        found.append(f"{figure} is given {given} times in doc/")
    return found


def doc_texts() -> dict[str, str]:
    return {path.name: path.read_text() for path in sorted((paths.ROOT / "doc").iterdir())}


def test_rated_current_once_in_doc(t):
    assert rated_in_doc(doc_texts(), t) == []


@pytest.mark.parametrize("name, old, new", (
    ("footers.md", "The rated current is 0.97 mA,", "The rated current is 0.98 mA,"),
    ("block.md", "drop 5.0 mV", "drop 5.0 mV (0.97 mA)"),
))
def test_changed_doc_fails(t, name, old, new):
    texts = doc_texts()
    texts[name] = changed(texts[name], old, new)
    assert rated_in_doc(texts, t) != []


def built_table(text: str) -> list[str]:
    """The cells of the first table under Slices, Built."""
    section = text.split("\n## Built\n", 1)[1].split("\n## ", 1)[0]
    table = re.search(r"^\|.*?(?=\n[^|])", section, re.M | re.S).group(0)
    return re.findall(r"^\| `(\w+)` \|", table, re.M)


def test_built_table_is_the_template(t):
    assert sorted(built_table(read("doc", "slices.md"))) == sorted(t["cells"])


def test_changed_built_table_fails(t):
    text = read("doc", "slices.md")
    row = next(line for line in text.splitlines() if line.startswith("| `tesmo_edgetap` |"))
    assert sorted(built_table(changed(text, row + "\n", ""))) != sorted(t["cells"])


# the characteriser, the fabric and tesmo pg's slices
def role(entry: dict) -> str:
    if "footer" in entry:
        return "footer"
    return "gated" if entry.get("gated") else "tap"


def described_findings(described: dict, t) -> list[str]:
    """Every cell with a signal pin has a description, of its role and with its pins."""
    found = []
    signal = {name for name, cell in t["cells"].items() if set(cell["pins"]) - {"VGND"}}
    if set(described) != signal:
        found.append(f"described {sorted(described)} against {sorted(signal)}")
    for name, cell in described.items():
        if name not in t["cells"]:
            continue
        if cell.kind != role(t.cell(name)):
            found.append(f"{name}: kind {cell.kind} against {role(t.cell(name))}")
        if not set(cell.inputs) <= set(t.cell(name)["pins"]):
            found.append(f"{name}: inputs {cell.inputs} are not its pins")
    return found


def test_characterised_cells_are_the_template(t):
    assert described_findings(cells.CELLS, t) == []


@pytest.mark.parametrize("change", ("missing", "extra", "kind", "pin"))
def test_changed_description_fails(t, change):
    described = dict(cells.CELLS)
    if change == "missing":
        del described["tesmo_foot1_lv"]
    elif change == "extra":
        described["tesmo_nocell"] = cells.CELLS["tesmo_rbuf_4"]
    elif change == "kind":
        described["tesmo_foot1_hv"] = cells.Cell(HV, "gated", ("SLEEP",))
    else:
        described["tesmo_rbuf_4"] = cells.Cell("tesmo_rbuf_4", "gated", ("B",))
    assert described_findings(described, t) != []


def fabric_findings(edge: str, footer: str, gated, t) -> list[str]:
    found = []
    for name, want in [(edge, "tap"), (footer, "footer")] + [(name, "gated") for name in gated]:
        if name not in t["cells"]:
            found.append(f"{name} is not in the template")
        elif role(t.cell(name)) != want:
            found.append(f"{name} is not a {want} slice")
    if "tile_footer_slices" not in t["cells"].get(footer, {}):
        found.append(f"{footer} has no tile_footer_slices")
    return found


def test_fabric_cells_are_the_template(t):
    assert fabric_findings(fabric.EDGE, fabric.FOOTER, fabric.GATED, t) == []


@pytest.mark.parametrize("edge, footer, gated", (
    ("tesmo_nocell", fabric.FOOTER, fabric.GATED),
    (fabric.EDGE, "tesmo_rbuf_4", fabric.GATED),
    (fabric.EDGE, fabric.FOOTER, fabric.GATED + (HV,)),
))
def test_changed_fabric_cells_fail(t, edge, footer, gated):
    assert fabric_findings(edge, footer, gated, t) != []


def pg_slices_findings(text: str, t) -> list[str]:
    spec = yaml.safe_load(text)["cells"]
    found = []
    if sorted(spec) != sorted(t["cells"]):
        found.append(f"tesmo pg's slices {sorted(spec)} against {sorted(t['cells'])}")
    for name, entry in spec.items():
        if name in t["cells"] and entry["role"] != role(t.cell(name)):
            found.append(f"{name}: role {entry['role']} against {role(t.cell(name))}")
        if entry["role"] == "gated" and tuple(entry["inputs"]) != cells.CELLS[name].inputs:
            found.append(f"{name}: inputs {entry['inputs']} against {cells.CELLS[name].inputs}")
    return found


def test_pg_slices_are_the_template(t):
    assert pg_slices_findings(read("tests", "cases", "pg_spec_slices.yaml"), t) == []


@pytest.mark.parametrize("old, new", (
    ("  tesmo_edgetap: {role: tap}\n", ""),
    ("tesmo_cfglat_1: {role: gated, inputs: [D, G]}", "tesmo_cfglat_1: {role: gated, inputs: [D]}"),
))
def test_changed_pg_slices_fail(t, old, new):
    text = changed(read("tests", "cases", "pg_spec_slices.yaml"), old, new)
    assert pg_slices_findings(text, t) != []


# the kit's name
def spelled_kit(source: str) -> list[str]:
    """String constants, docstrings aside, that spell the kit's name."""
    tree = ast.parse(source)
    docstrings = set()
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.ClassDef, ast.FunctionDef, ast.AsyncFunctionDef)):
            body = node.body
            if body and isinstance(body[0], ast.Expr) and isinstance(body[0].value, ast.Constant):
                docstrings.add(id(body[0].value))
    return [node.value for node in ast.walk(tree)
            if isinstance(node, ast.Constant) and isinstance(node.value, str)
            and paths.KIT in node.value and id(node) not in docstrings]


def modules():
    found = sorted((paths.ROOT / "tesmo").rglob("*.py")) + sorted((paths.ROOT / "template").glob("*.py"))
    return [path for path in found if path != paths.ROOT / "tesmo" / "paths.py"]


@pytest.mark.parametrize("path", modules(), ids=lambda p: str(p.relative_to(paths.ROOT)))
def test_kit_named_in_paths_only(path):
    assert spelled_kit(path.read_text()) == []


@pytest.mark.parametrize("source", (
    'KIT = "ihp-sg13g2"\n',
    'SOURCE = f"$PDK_ROOT/ihp-sg13g2/libs.ref/{name}"\n',
    'def f():\n    """kit ihp-sg13g2"""\n    return "/ihp-sg13g2"\n',
))
def test_spelled_kit_fails(source):
    assert spelled_kit(source) != []


def test_docstring_may_name_the_kit():
    assert spelled_kit('"""read from $PDK_ROOT/ihp-sg13g2"""\n') == []


def kit_findings(makefile: str, config_mk: str, limits: str) -> list[str]:
    found = []
    pdk = re.findall(r"^export PDK := (\S+)$", makefile, re.M)
    if pdk != [paths.KIT]:
        found.append(f"Makefile PDK {pdk}")
    results = re.findall(r"^BLOCK_RESULTS := build/block/flow/results/([^/]+)/", makefile, re.M)
    if results != [routed.PLATFORM]:
        found.append(f"Makefile BLOCK_RESULTS platform {results}")
    platform = re.findall(r"^export PLATFORM\s*=\s*(\S+)$", config_mk, re.M)
    if platform != [routed.PLATFORM]:
        found.append(f"block/config.mk PLATFORM {platform}")
    if tomllib.loads(limits).get("kit") != paths.KIT:
        found.append(f"signoff limits kit {tomllib.loads(limits).get('kit')!r}")
    return found


def kit_files() -> tuple[str, str, str]:
    return read("Makefile"), read("block", "config.mk"), read("signoff", "tesmo.limits.toml")


def test_kit_in_the_flows_is_paths_kit(t):
    assert routed.PLATFORM == paths.KIT
    assert t["kit"] == paths.KIT
    assert kit_findings(*kit_files()) == []


@pytest.mark.parametrize("which", range(4))
def test_changed_kit_copy_fails(which):
    files = list(kit_files())
    old, new, index = [
        ("export PDK := ihp-sg13g2", "export PDK := nokit", 0),
        ("results/ihp-sg13g2/", "results/nokit/", 0),
        ("ihp-sg13g2", "nokit", 1),
        ('kit = "ihp-sg13g2"', 'kit = "nokit"', 2),
    ][which]
    files[index] = changed(files[index], old, new)
    assert kit_findings(*files) != []


def test_template_of_another_kit_refused(t, tmp_path):
    data = copy.deepcopy(t.data)
    data["kit"] = "nokit"
    path = tmp_path / "sg13g2.yaml"
    path.write_text(yaml.safe_dump(data))
    with pytest.raises(template.TemplateError, match="nokit"):
        template.load(path)
