import os
from pathlib import Path

import pytest

from tesmo.char import libread
from tesmo.char.libread import LibertyError

CASES = Path(__file__).parent / "cases" / "sumcheck"
KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.ref"
           / "sg13g2_stdcell" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib")


@pytest.fixture(scope="module")
def leak():
    return libread.read(CASES / "leakage.lib")


@pytest.fixture(scope="module")
def syntax():
    return libread.read(CASES / "syntax.lib")


# leakage

def test_leakage_picks_each_state(leak):
    assert leak.leakage("buf_states", {"A": 0}) == 351.6
    assert leak.leakage("buf_states", {"A": 1}) == 228.5


def test_two_groups_hold_is_an_error(leak):
    with pytest.raises(LibertyError, match="2 leakage_power groups hold"):
        leak.leakage("two_match", {"A": 1, "B": 0})
    assert leak.leakage("two_match", {"A": 0, "B": 1}) == 20.0


def test_unassigned_pin_is_an_error(leak):
    with pytest.raises(LibertyError, match="names pin B, which the state does not assign"):
        leak.leakage("two_match", {"A": 0})


def test_none_holds_takes_cell_leakage(leak):
    assert leak.leakage("fallback", {"A": 0, "B": 1}) == 7.5
    assert leak.leakage("fallback", {"A": 1, "B": 1}) == 5.0


@pytest.mark.parametrize("cell, state, message", [
    ("no_value", {"A": 1}, "has no value"),
    ("no_figure", {"A": 0}, "no leakage_power for .* and no cell_leakage_power"),
    ("buf_states", {"A": 0, "SLEEP": 1}, "has no pin SLEEP"),
    ("buf_states", {"A": 2}, "not 0 or 1"),
    ("nocell", {"A": 0}, "no cell nocell"),
])
def test_leakage_refuses(leak, cell, state, message):
    with pytest.raises(LibertyError, match=message):
        leak.leakage(cell, state)


def test_leakage_unit_is_pw():
    view = libread.read(CASES / "sleep_slow.lib")                    # leakage_power_unit 1nW
    assert view.leakage("tesmo_rbuf_4", {"A": 0}) == pytest.approx(6.3)
    assert view.leakage("tesmo_rbuf_4", {"A": 1}) == pytest.approx(0.9)


@pytest.mark.parametrize("unit, scale", [("1pW", 1.0), ("10nW", 1e4), ("1uW", 1e6),
                                         ("100fW", 0.1)])
def test_leakage_units(unit, scale):
    view = libread.loads(f'library (u) {{ leakage_power_unit : "{unit}"; }}')
    assert view.leakage_scale == pytest.approx(scale)


@pytest.mark.parametrize("unit", ["1pA", "pW", "1 kW", "1.2.3pW"])
def test_leakage_unit_garbled(unit):
    view = libread.loads(f'library (u) {{ leakage_power_unit : "{unit}"; }}')
    with pytest.raises(LibertyError, match="not a power unit"):
        view.leakage_scale


# when expressions

@pytest.mark.parametrize("expr, state, want", [
    ("!A", {"A": 0}, True),
    ("A'", {"A": 1}, False),
    ("A&B", {"A": 1, "B": 0}, False),
    ("A*B", {"A": 1, "B": 1}, True),
    ("A B", {"A": 1, "B": 0}, False),
    ("A|B", {"A": 0, "B": 1}, True),
    ("A+B", {"A": 0, "B": 0}, False),
    ("A^B", {"A": 1, "B": 1}, False),
    ("A^B", {"A": 0, "B": 1}, True),
    ("A|B&C", {"A": 1, "B": 0, "C": 0}, True),       # & before |
    ("(A|B)&C", {"A": 1, "B": 0, "C": 0}, False),
    ("!(A&B)", {"A": 1, "B": 1}, False),
    ("(A+B)'", {"A": 0, "B": 0}, True),
    ("A&B^C", {"A": 0, "B": 1, "C": 1}, False),      # ^ before &
    ("1", {}, True),
    ("!1", {}, False),
    ("D[0]&!D[1]", {"D[0]": 1, "D[1]": 0}, True),
])
def test_evaluate(expr, state, want):
    assert libread.evaluate(expr, state) is want


@pytest.mark.parametrize("expr", ["", "A&", "(A", "A)", "A&&B", "A # B", "|A"])
def test_evaluate_garbled(expr):
    with pytest.raises(LibertyError):
        libread.evaluate(expr, {"A": 1, "B": 0})


# tree and tables

def test_tree(syntax):
    root = syntax.root
    assert (root.type, root.args, syntax.name) == ("library", ["syntax"], "syntax")
    assert root.attrs["time_unit"] == "1ns"
    assert root.attrs["comment"] == "a string with ; and { } inside"
    assert root.complex_args("voltage_map") == [["VDD", "1.08"], ["VSS", "0.0"]]
    assert root.complex_args("capacitive_load_unit") == [["1", "pf"]]
    assert list(syntax.cells) == ["buf", "ram"]
    assert syntax.number(syntax.cell("buf"), "area") == 14.5152
    assert syntax.pins(syntax.cell("buf")) == ["A", "X"]
    assert syntax.pins(syntax.cell("ram")) == ["ADDR[3:0]"]
    template = syntax.template("delay_3x2")
    assert template.attrs["variable_2"] == "total_output_net_capacitance"
    assert template.line == 11


def test_table_from_template(syntax):
    t = syntax.timing("buf", "X", "A", "cell_rise")
    assert t.index_1 == (0.1, 0.2, 0.4) and t.index_2 == (0.001, 0.01)
    assert t.values == ((1.1, 1.2), (2.1, 2.2), (3.1, 3.2))


def test_table_own_indexes(syntax):
    t = syntax.timing("buf", "X", "A", "cell_fall")
    assert t.index_1 == (0.5, 0.6, 0.7) and t.index_2 == (0.003, 0.03)
    assert t.values[2] == (6.1, 6.2)


def test_table_when_and_scalar(syntax):
    t = syntax.timing("buf", "X", "A", "cell_rise", when="!A")
    assert (t.index_1, t.index_2, t.values) == ((), (), ((0.25,),))


@pytest.mark.parametrize("kind, related, message", [
    ("rise_transition", "A", "values are 2 rows"),
    ("fall_transition", "A", "no template delay_9x9"),
    ("cell_rise", "B", "0 timing groups B to X"),
    ("setup_rising", "A", "0 setup_rising tables"),
])
def test_table_refuses(syntax, kind, related, message):
    with pytest.raises(LibertyError, match=message):
        syntax.timing("buf", "X", related, kind)


def test_table_value_not_a_number():
    view = libread.loads('library (t) { cell (c) { pin (X) { timing () { related_pin : A; '
                         'cell_rise (scalar) { values ("0.2x"); } } } } }')
    with pytest.raises(LibertyError, match="'0.2x' is not a number"):
        view.timing("c", "X", "A", "cell_rise")


@pytest.mark.parametrize("name, message", [
    ("unclosed.lib", r"library \(tesmo_slow_1p08V_125C_sleep\) at line 2 is not closed"),
    ("stray_brace.lib", "'}' closes no group"),
    ("not_library.lib", "not a Liberty library: expected one library group, found cell"),
    ("two_libraries.lib", "found library, library"),
    ("empty.lib", "found no group"),
    ("string.lib", "string not closed"),
    ("comment.lib", "comment not closed"),
    ("no_value.lib", "'time_unit' has no value"),
    ("no_colon.lib", "expected ':' or '\\(' after 'time_unit'"),
    ("empty_argument.lib", "empty or broken argument in 'cell'"),
    ("twice.lib", "'area' given twice"),
    ("arguments.lib", "unexpected '{' in the arguments of 'cell'"),
])
def test_garbled_files(name, message):
    with pytest.raises(LibertyError, match=message) as err:
        libread.read(CASES / "garbled" / name)
    assert name in str(err.value)


def test_missing_file(tmp_path):
    with pytest.raises(LibertyError, match="No such file"):
        libread.read(tmp_path / "none.lib")


def test_kit_liberty():
    """The kit's own Liberty: its line continuations, templates and conditional arcs."""
    assert KIT_LIB.is_file(), f"kit Liberty {KIT_LIB} missing: set PDK_ROOT"
    kit = libread.read(KIT_LIB)
    assert len(kit.cells) > 50
    assert kit.leakage("sg13g2_a21o_1", {"A1": 0, "A2": 1, "B1": 0}) == 178.011
    assert kit.leakage("sg13g2_a21o_1", {"A1": 1, "A2": 0, "B1": 0}) == 158.114
    rise = kit.timing("sg13g2_a21o_1", "X", "A1", "cell_rise")
    assert rise.index_1[3] == 0.3294 and rise.index_2[3] == 0.0648
    assert rise.values[0][:2] == (0.0807687, 0.15146)
    assert rise.values[6][6] == 1.27636
