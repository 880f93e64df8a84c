import re
import shutil
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from tesmo.spice import CORNERS, SpiceError, run

pytestmark = pytest.mark.simulation

REPO = Path(__file__).resolve().parent.parent
DECK = REPO / "benches" / "tile_ratio.sp"
EXTRACTED = REPO / "build" / "extracted"
BUILD = REPO / "build" / "test_tile_ratio"
INPUTS = ("A0", "A1", "A2", "A3", "D", "G")
STATE = re.compile(r"\* state (\d+): A0\.\.A3 = ([01]) ([01]) ([01]) ([01]), D = ([01]), "
                   r"G = ([01]), bit ([01])$")
VDD = 1.2


def tile_ports():
    """tesmo_tile's ports as the fabric's schematic gives them."""
    text = (REPO / "fabric" / "tesmo_fabric.cdl").read_text()
    return re.search(r"^\.SUBCKT tesmo_tile (.*)$", text, re.M)[1].split()


def joined(text):
    """The deck's lines with + continuations joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def card(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name}: {len(found)} lines in the deck"
    return found[0]


def level(node, high, k):
    if node == high:
        return 1
    if node == "0":
        return 0
    raise AssertionError(f"state {k}: input on {node}, neither 0 nor {high}")


def start_bit(lines, s, sn, kind):
    """The bit that the deck's .nodeset or .ic cards start S and SN at."""
    values = {}
    for line in lines:
        if line.split()[:1] == [kind]:
            values.update(re.findall(r"v\(([^)]+)\)=(\S+)", line))
    pair = (values.get(s), values.get(sn))
    assert pair in (("0", "{vdd}"), ("{vdd}", "0")), f"{kind} of {s}, {sn}: {pair}"
    return int(pair[0] == "{vdd}")


def deck_states(text):
    """{k: (what the comment says, what the tile is wired to, what the twin is wired to,
    the tile's .nodeset bit, the twin's .ic bit, bits[k])}."""
    lines = joined(text)
    ports = tile_ports()
    twin_ports = re.search(r"^\.subckt twins (.*)$", text, re.M)[1].split()
    bits = card(lines, "compose")[3:]
    states = {}
    for line in lines:
        m = STATE.match(line)
        if not m:
            continue
        k = int(m[1])
        said = dict(zip(INPUTS, map(int, m.groups()[1:7]))) | {"bit": int(m[8])}
        assert card(lines, f"vsl_{k}")[1:] == [f"SL_{k}", "0", "{vdd}"]
        assert card(lines, f"vhi_{k}")[1:] == [f"HI_{k}", "0", "{vdd}"]
        assert card(lines, f"vthi_{k}")[1:] == [f"THI_{k}", "0", "{vdd}"]
        tile = dict(zip(ports, card(lines, f"xtile_{k}")[1:-1]))
        assert card(lines, f"xtile_{k}")[-1] == "tesmo_tile"
        assert all(tile[p] == f"SL_{k}" for p in ports if p.startswith("SLEEP")), f"state {k}"
        assert (tile["VDD"], tile["VSS"], tile["VGND"]) == (f"VDD_{k}", "0", f"VGND_{k}")
        twin = dict(zip(twin_ports, card(lines, f"xtwin_{k}")[1:-1]))
        assert twin["VDD"] == f"TVDD_{k}"
        states[k] = (said,
                     {p: level(tile[p], f"HI_{k}", k) for p in INPUTS},
                     {p: level(twin[p], f"THI_{k}", k) for p in INPUTS},
                     start_bit(lines, f"xtile_{k}.xl0_s", f"xtile_{k}.xl0_sn", ".nodeset"),
                     start_bit(lines, f"xtwin_{k}.xl.s", f"xtwin_{k}.xl.sn", ".ic"),
                     int(bits[k]))
    assert sorted(states) == list(range(1, len(states) + 1)), "states numbered 1 to n"
    assert len(bits) == len(states) + 1, "bits[0] is not used; one bit a state after it"
    return states


def check_states(text):
    for k, (said, tile, twin, tile_bit, twin_bit, bit) in deck_states(text).items():
        inputs = {p: said[p] for p in INPUTS}
        assert tile == inputs and twin == inputs, f"state {k}: tile {tile}, twin {twin}"
        assert tile_bit == twin_bit == bit == said["bit"], f"state {k}: bits"
        if said["G"] == 1:
            assert said["bit"] == said["D"], f"state {k}: an open latch holds D"


# the deck's states

def test_each_state_is_wired_as_its_comment_says():
    check_states(DECK.read_text())


@pytest.mark.parametrize("old, new", [
    ("xtwin_3 THI_3 THI_3", "xtwin_3 0 THI_3"),                       # a twin's input
    ("xtile_5 SL_5 SL_5 SL_5 SL_5 HI_5", "xtile_5 SL_5 SL_5 SL_5 SL_5 0"),   # a tile's input
    (".ic v(xtwin_2.xl.s)={vdd} v(xtwin_2.xl.sn)=0", ".ic v(xtwin_2.xl.s)=0 v(xtwin_2.xl.sn)={vdd}"),
    (".nodeset v(xtile_6.xl0_s)={vdd} v(xtile_6.xl0_sn)=0",
     ".nodeset v(xtile_6.xl0_s)=0 v(xtile_6.xl0_sn)={vdd}"),
    ("compose bits values 0 0 1", "compose bits values 0 1 1"),
])
def test_a_miswired_state_is_found(old, new):
    text = DECK.read_text()
    assert old in text
    with pytest.raises(AssertionError, match="state"):
        check_states(text.replace(old, new, 1))


def test_state_set():
    said = [s[0] for s in deck_states(DECK.read_text()).values()]
    a = [tuple(s[p] for p in INPUTS[:4]) for s in said]
    assert (0, 0, 0, 0) in a and (1, 1, 1, 1) in a
    assert any(0 < sum(x) < 4 for x in a), "a state with mixed A"
    closed = [s for s in said if s["G"] == 0]
    assert {s["bit"] for s in closed} == {0, 1}
    assert all(s["D"] != s["bit"] for s in closed), "a closed latch's D differs from its bit"


# the deck's figures on stand-in cells: loads of known current, storage nets at known levels

BASE_TILE = [84.0, 92.0, 19.0, 27.0, 52.0, 60.0, 35.0, 44.0]
BASE_TWIN = [1360.0, 1380.0, 950.0, 970.0, 1160.0, 1170.0, 1180.0, 1170.0]


def standin_deck(tile_pa, twin_pa, levels=None):
    """The deck with each state's tile and twins replaced by current loads (pA) and
    storage nets held at fractions of VDD: the bit itself unless levels[(k, net)]
    says otherwise (net: tile_s, tile_sn, twin_s, twin_sn)."""
    levels = levels or {}
    text = DECK.read_text()
    states = deck_states(text)
    ports = " ".join(tile_ports())
    cells = []
    for k, state in states.items():
        bit = state[0]["bit"]
        share = {"tile_s": bit, "tile_sn": 1 - bit, "twin_s": bit, "twin_sn": 1 - bit}
        share.update({net: v for (j, net), v in levels.items() if j == k})
        text = re.sub(rf"^(xtile_{k} [^\n]*\n\+[^\n]*) tesmo_tile$", rf"\1 standin_tile_{k}",
                      text, flags=re.M)
        text = re.sub(rf"^(xtwin_{k} .*) twins$", rf"\1 standin_twins_{k}", text, flags=re.M)
        cells += [f".subckt standin_tile_{k} {ports}",
                  f"iload VDD VSS {tile_pa[k - 1]}p",
                  *[f"rout{p} {p} VSS 1e15" for p in ("X0", "X1", "X2", "X3", "Q", "QN")],
                  "rvgnd VGND VDD 1k",
                  f"vs s_ref 0 {share['tile_s'] * VDD:.6g}", "rs s_ref xl0_s 1",
                  f"vsn sn_ref 0 {share['tile_sn'] * VDD:.6g}", "rsn sn_ref xl0_sn 1",
                  ".ends",
                  f".subckt standin_twins_{k} A0 A1 A2 A3 D G VDD",
                  f"iload VDD 0 {twin_pa[k - 1]}p",
                  f"xl VDD standin_latch_{k}",
                  ".ends",
                  f".subckt standin_latch_{k} VDD",
                  f"vs s_ref 0 {share['twin_s'] * VDD:.6g}", "rs s_ref s 1",
                  f"vsn sn_ref 0 {share['twin_sn'] * VDD:.6g}", "rsn sn_ref sn 1",
                  ".ends"]
    title, body = text.split("\n", 1)
    return f"{title}\n.param vdd={VDD}\n" + "\n".join(cells) + "\n" + body


def standin(tmp_path, tile_pa=BASE_TILE, twin_pa=BASE_TWIN, levels=None):
    return run(standin_deck(tile_pa, twin_pa, levels), tmp_path, ["states", "rejected"])


def test_mean_and_worst(tmp_path):
    fig = standin(tmp_path)
    ratios = [t / w for t, w in zip(BASE_TILE, BASE_TWIN)]
    assert (fig["states"], fig["rejected"]) == (8, 0)
    for k, want in enumerate(ratios, 1):
        assert fig[f"ratio_{k}"] == pytest.approx(want, rel=1e-6)
        assert fig[f"tile_pa_{k}"] == pytest.approx(BASE_TILE[k - 1], rel=1e-6)
    assert fig["ratio_mean"] == pytest.approx(sum(ratios) / 8, rel=1e-6)
    assert fig["ratio_worst"] == pytest.approx(max(ratios), rel=1e-6)
    assert fig["worst_state"] == 2


@pytest.mark.parametrize("high, low", [(2, 7), (7, 2)])
def test_worst_state_in_both_orders(tmp_path, high, low):
    tile = [50.0] * 8
    tile[high - 1], tile[low - 1] = 200.0, 100.0
    fig = standin(tmp_path, tile, [1000.0] * 8)
    assert fig["worst_state"] == high
    assert fig["ratio_worst"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("net, share, rejected", [
    ("tile_sn", 0.89, True), ("tile_sn", 0.91, False),      # state 1 holds 0: SN high
    ("tile_s", 0.11, True), ("tile_s", 0.09, False),
    ("twin_sn", 0.89, True), ("twin_sn", 0.91, False),
    ("twin_s", 0.11, True), ("twin_s", 0.09, False),
])
def test_storage_node_limits(tmp_path, net, share, rejected):
    fig = standin(tmp_path, levels={(1, net): share})
    assert fig["rejected"] == int(rejected)
    assert ("ratio_mean" in fig) != rejected
    assert fig[f"{net}_v_1"] == pytest.approx(share * VDD, rel=1e-6)


def test_twin_with_the_other_bit_is_rejected(tmp_path):
    fig = standin(tmp_path, levels={(2, "twin_s"): 0.0, (2, "twin_sn"): 1.0})
    assert fig["rejected"] == 1 and "ratio_mean" not in fig


@pytest.mark.parametrize("side", ["tile", "twin"])
def test_power_not_positive_is_rejected(tmp_path, side):
    tile, twin = list(BASE_TILE), list(BASE_TWIN)
    (tile if side == "tile" else twin)[4] = -5.0
    fig = standin(tmp_path, tile, twin)
    assert fig["rejected"] == 1 and "ratio_mean" not in fig


def test_a_state_without_its_source_fails(tmp_path):
    deck = standin_deck(BASE_TILE, BASE_TWIN).replace("vhi_3 HI_3 0 {vdd}\n", "")
    with pytest.raises(SpiceError):
        run(deck, tmp_path, ["states", "rejected"])


# the bench on the extracted netlists against a worked figure: each slice's current that
# bypasses the footer and the 8 footer slices' own, all with VGND held at VDD, in a deck
# written here from the states the deck's comments give

SLICES = ("tesmo_tile", "tesmo_rbuf_4", "tesmo_cfglat_1", "tesmo_foot1_hv")
FOOTER_SLICES = 8
COMPARED = ("slow",)


def includes(names):
    return "".join(f".include {EXTRACTED / name}.spice\n" for name in names)


def bench_deck(corner):
    body = DECK.read_text().split("\n", 1)[1]
    return (f"* benches/tile_ratio.sp at {corner} on build/extracted\n"
            + CORNERS[corner].header() + includes(SLICES[:3]) + body)


def worked_deck(corner, states):
    lines = [f"* the tile's sleep current with VGND held at VDD, and its twins, at {corner}",
             CORNERS[corner].header() + includes(SLICES[1:]),
             ".csparam vdd={vdd}", ".option reltol=1e-4 abstol=1e-14 gmin=1e-15"]
    control = [".control", "op"]
    for k, said in states.items():
        pin = {p: f"H{k}" if said[p] else "0" for p in INPUTS}
        twin = {p: f"TH{k}" if said[p] else "0" for p in INPUTS}
        s, sn = ("{vdd}", "0") if said["bit"] else ("0", "{vdd}")
        lines += [f"vfd{k} FD{k} 0 {{vdd}}", f"vfs{k} FS{k} 0 {{vdd}}", f"vfg{k} FG{k} 0 {{vdd}}",
                  *[f"xf{i}_{k} FS{k} FG{k} FD{k} 0 tesmo_foot1_hv" for i in range(FOOTER_SLICES)],
                  f"vsd{k} SD{k} 0 {{vdd}}", f"vsh{k} H{k} 0 {{vdd}}", f"vsg{k} SG{k} 0 {{vdd}}",
                  *[f"xb{i}_{k} {pin[f'A{i}']} X{i}_{k} SD{k} 0 SG{k} tesmo_rbuf_4" for i in range(4)],
                  f"xl_{k} {pin['D']} {pin['G']} Q{k} QN{k} SD{k} 0 SG{k} tesmo_cfglat_1",
                  f"vtd{k} TD{k} 0 {{vdd}}", f"vth{k} TH{k} 0 {{vdd}}",
                  *[f"xtb{i}_{k} {twin[f'A{i}']} TX{i}_{k} TD{k} 0 0 tesmo_rbuf_4" for i in range(4)],
                  f"xtl_{k} {twin['D']} {twin['G']} TQ{k} TQN{k} TD{k} 0 0 tesmo_cfglat_1",
                  f".nodeset v(xtl_{k}.s)={s} v(xtl_{k}.sn)={sn}"]
        control += [f"let foot_pa_{k} = -(i(vfd{k}) + i(vfs{k}) + i(vfg{k})) * 1e12",
                    f"let bypass_pa_{k} = -(i(vsd{k}) + i(vsh{k}) + i(vsg{k})) * 1e12",
                    f"let twin_pa_{k} = -(i(vtd{k}) + i(vth{k})) * 1e12",
                    f"let twin_s_{k} = v(xtl_{k}.s) / vdd",
                    f"print foot_pa_{k} bypass_pa_{k} twin_pa_{k} twin_s_{k}"]
    return "\n".join(lines + control + [".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def runs():
    for name in SLICES:
        path = EXTRACTED / f"{name}.spice"
        assert path.is_file(), f"{path} missing: run `signoff extract signoff/tesmo.toml` first"
    states = {k: s[0] for k, s in deck_states(DECK.read_text()).items()}
    BUILD.mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix="run_", dir=BUILD))
    # one corner is the point of comparison: slow, where the row is missed
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {(c, what): pool.submit(run, deck, run_dir / f"{what}_{c}")
                for c in COMPARED
                for what, deck in (("bench", bench_deck(c)), ("worked", worked_deck(c, states)))}
        figures = {key: job.result() for key, job in jobs.items()}
    shutil.rmtree(run_dir)
    return states, figures


@pytest.mark.parametrize("corner", COMPARED)
def test_bench_against_worked_figure(runs, corner):
    states, figures = runs
    bench, worked = figures[(corner, "bench")], figures[(corner, "worked")]
    assert (bench["states"], bench["rejected"]) == (len(states), 0)
    ratios = []
    for k, said in states.items():
        assert worked[f"twin_s_{k}"] == pytest.approx(said["bit"], abs=0.01), f"state {k}"
        tile = worked[f"foot_pa_{k}"] + worked[f"bypass_pa_{k}"]
        assert 0.85 <= bench[f"tile_pa_{k}"] / tile <= 1.15, \
            f"state {k}: bench {bench[f'tile_pa_{k}']:.4g} pA, worked {tile:.4g} pA"
        assert bench[f"twin_pa_{k}"] == pytest.approx(worked[f"twin_pa_{k}"], rel=0.01), f"state {k}"
        ratios.append(tile / worked[f"twin_pa_{k}"])
    assert 0.85 <= bench["ratio_mean"] / (sum(ratios) / len(ratios)) <= 1.15
    assert bench["ratio_worst"] == pytest.approx(max(ratios), rel=0.15)
    assert bench["worst_state"] == 1 + ratios.index(max(ratios))
