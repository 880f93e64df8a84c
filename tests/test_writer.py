"""The Magic Tcl writer's limits, each with a case just past it."""
import pytest

from tesmo import template
from tesmo.layout.magic.writer import Tcl, WriterError


@pytest.fixture(scope="module")
def t():
    return template.load()


def tcl(t, width=3.84):
    return Tcl("tesmo_test", t, width)


def test_width_must_be_whole_sites(t):
    tcl(t, 3.84)
    with pytest.raises(template.TemplateError):
        tcl(t, 3.845)
    with pytest.raises(template.TemplateError):
        tcl(t, 3.84 - 0.24)


def test_grid(t):
    s = tcl(t)
    s.paint("metal1", 0.0, 0.0, 0.205, 0.2)
    with pytest.raises(WriterError, match="off the"):
        s.paint("metal1", 0.0, 0.0, 0.2025, 0.2)


def test_no_area(t):
    s = tcl(t)
    with pytest.raises(WriterError, match="no area"):
        s.paint("metal1", 0.2, 0.0, 0.2, 0.3)
    with pytest.raises(WriterError, match="no area"):
        s.paint("metal1", 0.3, 0.0, 0.2, 0.3)


def test_tap_types_refused_dr6(t):
    s = tcl(t)
    for bad in ("ptap", "ntap", "ptapc", "ntapc"):
        with pytest.raises(WriterError, match="grows nBuLay"):
            s.paint(bad, 0, 0, 1, 1)
    s.paint("psd", 0, 0, 1, 1)
    s.paint("nsd", 0, 2, 1, 3)


def test_unknown_type_refused(t):
    with pytest.raises(WriterError):
        tcl(t).paint("metal9", 0, 0, 1, 1)


def test_contact_column_fit(t):
    s = tcl(t)
    with pytest.raises(WriterError, match="no contact fits"):
        s.contact_column("ndc", 0.5, 1.0, 1.155)      # 0.155 < one 0.16 cut
    assert s.contact_column("ndc", 0.5, 1.0, 1.16) == 1
    assert s.contact_column("ndc", 0.5, 1.0, 1.495) == 1  # just short of two cuts
    assert s.contact_column("ndc", 0.5, 1.0, 1.50) == 2   # 2 x 0.16 + 0.18


def test_contact_column_spacing_never_below_rule(t):
    s = tcl(t)
    n = s.contact_column("pdc", 0.5, 2.13, 3.11)
    assert n == 3
    ys = sorted(float(ln.split()[3]) for ln in s.lines if ln.startswith("tesmo_paint pdc"))
    assert ys[0] == pytest.approx(2.13) and ys[-1] + 0.16 <= 3.11 + 1e-9
    assert all(b - a >= 0.34 - 1e-9 for a, b in zip(ys, ys[1:]))


def test_gate_length(t):
    s = tcl(t)
    s.gate(1.0, 0.4, 3.4, 0.13)
    with pytest.raises(WriterError, match="Gat.a"):
        s.gate(1.0, 0.4, 3.4, 0.125)


def test_pin_layer(t):
    s = tcl(t)
    s.port("A", "Metal1", (0.2, 1.5, 0.6, 1.8), "input", "signal")
    with pytest.raises(WriterError):
        s.port("B", "Metal3", (0.2, 1.5, 0.6, 1.8), "input", "signal")


def test_vgnd_track_stops_short(t):
    s = tcl(t)
    x0, _, x1, _ = s.vgnd_track()
    assert x0 == pytest.approx(t["vgnd"]["side_gap"]) and x1 == pytest.approx(3.84 - t["vgnd"]["side_gap"])
