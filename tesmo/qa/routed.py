"""The routed block against its source netlist, and its VGND islands' routing.

Both netlists are read through OpenROAD. Every logic instance (one whose master
has a signal pin) must be in both with the same master and every signal pin on
the same net; fill and decap cells are counted. The flow's own checks miss a
footer that floorplan's eliminate_dead_logic removes, because the routed block
still passes DRC and LVS against its own netlist.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from tesmo import paths

TIMEOUT_S = 300          # one OpenROAD read of a small block takes about a second
PLATFORM = paths.KIT     # ORFS names the kit's platform after the kit

DUMP_TCL = r"""
proc tesmo_dump {out_path def_path} {
  set block [ord::get_db_block]
  if {$block == "NULL"} { error "no block" }
  set out [open $out_path w]
  set tech [[ord::get_db] getTech]
  puts $out "DBU [$tech getDbUnitsPerMicron]"
  foreach layer [$tech getLayers] {
    if {[$layer getType] == "ROUTING"} {
      puts $out "LAYER [$layer getName] [$layer getWidth]"
    }
  }
  foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set signal 0
    foreach mterm [$master getMTerms] {
      if {[lsearch -exact {POWER GROUND} [$mterm getSigType]] < 0} { set signal 1 }
    }
    puts $out "INST [$inst getName] [$master getName] $signal"
    foreach iterm [$inst getITerms] {
      set mterm [$iterm getMTerm]
      if {[lsearch -exact {POWER GROUND} [$mterm getSigType]] >= 0} { continue }
      set net [$iterm getNet]
      if {$net == "NULL"} { set name "-" } else { set name [$net getName] }
      puts $out "PIN [$inst getName] [$mterm getName] $name"
    }
  }
  puts $out "END"
  close $out
  if {$def_path != ""} { write_def $def_path }
}
"""


class RoutedError(RuntimeError):
    """A check that cannot run: a missing tool or file, an unread netlist or odb."""


@dataclass
class Netlist:
    """What the dump holds: logic and physical instances, and signal pins' nets."""
    dbu: int = 0
    layer_width: dict[str, int] = field(default_factory=dict)     # dbu
    masters: dict[str, str] = field(default_factory=dict)        # logic instances
    physical: dict[str, str] = field(default_factory=dict)       # no signal pin
    pins: dict[tuple[str, str], str] = field(default_factory=dict)  # (inst, pin) -> net or "-"


def parse_dump(text: str, what: str) -> Netlist:
    """Reads the dump that DUMP_TCL writes; an unknown or short line, or no END, fails."""
    nl = Netlist()
    ended = False
    for n, line in enumerate(text.splitlines(), 1):
        f = line.split()
        if not f:
            continue
        if ended:
            raise RoutedError(f"{what}: line {n} after END: {line!r}")
        try:
            if f[0] == "DBU" and len(f) == 2:
                nl.dbu = int(f[1])
            elif f[0] == "LAYER" and len(f) == 3:
                nl.layer_width[f[1]] = int(f[2])
            elif f[0] == "INST" and len(f) == 4 and f[3] in ("0", "1"):
                if f[1] in nl.masters or f[1] in nl.physical:
                    raise RoutedError(f"{what}: instance {f[1]} twice")
                (nl.masters if f[3] == "1" else nl.physical)[f[1]] = f[2]
            elif f[0] == "PIN" and len(f) == 4:
                if f[1] not in nl.masters and f[1] not in nl.physical:
                    raise RoutedError(f"{what}: line {n}: pin of an unknown instance {f[1]}")
                nl.pins[(f[1], f[2])] = f[3]
            elif f[0] == "END" and len(f) == 1:
                ended = True
            else:
                raise ValueError
        except ValueError:
            raise RoutedError(f"{what}: line {n} not understood: {line!r}") from None
    if not ended:
        raise RoutedError(f"{what}: the dump has no END (OpenROAD stopped early)")
    if nl.dbu <= 0:
        raise RoutedError(f"{what}: the dump gives no database unit")
    return nl


def default_lefs() -> list[Path]:
    """The technology LEF and the kit's cell LEF from ORFS's platform, and tesmo's LEF."""
    flow = os.environ.get("FLOW_HOME")
    if not flow:
        raise RoutedError("FLOW_HOME is not set: the platform's LEF is read from "
                          f"$FLOW_HOME/platforms/{PLATFORM}/lef")
    plat = Path(flow) / "platforms" / PLATFORM / "lef"
    lefs = [plat / "sg13g2_tech.lef", plat / "sg13g2_stdcell.lef"]
    lefs += sorted(paths.LEF.glob("tesmo_*.lef"))
    return lefs


def _openroad(script: str, run_dir: Path, what: str) -> None:
    exe = shutil.which("openroad")
    if exe is None:
        raise RoutedError("openroad is not on PATH")
    (run_dir / "dump.tcl").write_text(script)
    try:
        res = subprocess.run([exe, "-no_init", "-no_splash", "-exit", "dump.tcl"],
                             cwd=run_dir, capture_output=True, text=True,
                             timeout=TIMEOUT_S, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise RoutedError(f"{what}: OpenROAD did not finish in {TIMEOUT_S} s") from None
    (run_dir / "openroad.log").write_text(res.stdout + res.stderr)
    errors = [l for l in (res.stdout + res.stderr).splitlines() if "[ERROR" in l
              or l.startswith("Error")]
    if res.returncode != 0 or errors:
        tail = "; ".join(errors[:3]) or (res.stdout + res.stderr).strip()[-300:]
        raise RoutedError(f"{what}: OpenROAD exit {res.returncode}: {tail}")


def _tcl_path(p: Path) -> str:
    return "{" + str(p) + "}"


def read_source(verilog: Path, lefs: list[Path], run_dir: Path) -> Netlist:
    """The source netlist as OpenROAD links it against the LEF."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise RoutedError(f"no source netlist {verilog}")
    for lef in lefs:
        if not Path(lef).is_file():
            raise RoutedError(f"no LEF {lef}")
    top = top_module(verilog)
    run_dir.mkdir(parents=True, exist_ok=True)
    reads = "\n".join(f"read_lef {_tcl_path(Path(l).resolve())}" for l in lefs)
    script = (DUMP_TCL + reads + f"\nread_verilog {_tcl_path(verilog.resolve())}\n"
              f"link_design {top}\ntesmo_dump source.dump {{}}\n")
    _openroad(script, run_dir, f"source {verilog}")
    return parse_dump((run_dir / "source.dump").read_text(), f"source {verilog}")


def read_routed(odb: Path, run_dir: Path) -> tuple[Netlist, str]:
    """The routed block from its odb, and its DEF (written by OpenROAD from that odb)."""
    odb = Path(odb)
    if not odb.is_file():
        raise RoutedError(f"no routed block {odb}")
    run_dir.mkdir(parents=True, exist_ok=True)
    script = (DUMP_TCL + f"read_db {_tcl_path(odb.resolve())}\n"
              "tesmo_dump routed.dump routed.def\n")
    _openroad(script, run_dir, f"routed {odb}")
    nl = parse_dump((run_dir / "routed.dump").read_text(), f"routed {odb}")
    return nl, (run_dir / "routed.def").read_text()


def top_module(verilog: Path) -> str:
    """The one module of a structural netlist (the block's top)."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", verilog.read_text(), flags=re.S)
    names = re.findall(r"\bmodule\s+([A-Za-z_][A-Za-z0-9_$]*)", text)
    if len(names) != 1:
        raise RoutedError(f"{verilog}: {len(names)} modules; the source netlist holds "
                          "one structural top")
    return names[0]


@dataclass
class Finding:
    kind: str            # dropped, extra, master, net, rule
    inst: str
    pin: str
    source: str
    routed: str


def compare(source: Netlist, routed: Netlist) -> list[Finding]:
    """Every instance and signal pin of the source in the routed block, and no
    logic instance in the routed block that the source lacks; fill and decap cells
    that the flow adds are not findings."""
    out: list[Finding] = []
    for inst, master in sorted(source.masters.items()):
        if inst not in routed.masters:
            where = (f"only as {routed.physical[inst]}" if inst in routed.physical
                     else "missing")
            out.append(Finding("dropped", inst, "-", master, where))
            continue
        if routed.masters[inst] != master:
            out.append(Finding("master", inst, "-", master, routed.masters[inst]))
            continue
        src_pins = {p: n for (i, p), n in source.pins.items() if i == inst}
        rt_pins = {p: n for (i, p), n in routed.pins.items() if i == inst}
        for pin in sorted(set(src_pins) | set(rt_pins)):
            s, r = src_pins.get(pin, "(no pin)"), rt_pins.get(pin, "(no pin)")
            if s != r:
                out.append(Finding("net", inst, pin, s, r))
    for inst, master in sorted(routed.masters.items()):
        if inst not in source.masters:
            out.append(Finding("extra", inst, "-", "missing", master))
    # cells with no signal pin that the source names (edge taps) must stay too
    for inst, master in sorted(source.physical.items()):
        found = routed.physical.get(inst) or routed.masters.get(inst)
        if found is None:
            out.append(Finding("dropped", inst, "-", master, "missing"))
        elif found != master:
            out.append(Finding("master", inst, "-", master, found))
    return out


# -- the VGND islands' routing, from the routed block's DEF

@dataclass
class RuleNet:
    name: str
    rule: str
    at_rule: dict[str, float] = field(default_factory=dict)   # layer -> um
    tapered: dict[str, float] = field(default_factory=dict)   # layer -> um


_POINT = re.compile(r"\(\s*([-\d*]+)\s+([-\d*]+)(?:\s+-?\d+)?\s*\)")


def def_section(text: str, name: str) -> str:
    m = re.search(rf"^\s*{name}\b.*?;(.*?)^\s*END\s+{name}\b", text, re.S | re.M)
    return m.group(1) if m else ""


def rule_widths(def_text: str) -> dict[str, dict[str, int]]:
    """NONDEFAULTRULES: rule -> layer -> width (dbu)."""
    rules: dict[str, dict[str, int]] = {}
    for stmt in def_section(def_text, "NONDEFAULTRULES").split(";"):
        m = re.match(r"\s*-\s+(\S+)(.*)", stmt, re.S)
        if not m:
            continue
        rules[m.group(1)] = {l: int(w) for l, w in
                             re.findall(r"\+\s*LAYER\s+(\S+)\s+WIDTH\s+(\d+)", m.group(2))}
    return rules


def rule_nets(def_text: str, dbu: int) -> list[RuleNet]:
    """Routed length per layer of every net with a non-default rule: at the rule's
    width, and tapered (TAPER: the layer's default width) near pins. A segment is two
    points on one layer; a via or a RECT patch adds no length."""
    nets_text = def_section(def_text, "NETS")
    if not nets_text.strip():
        raise RoutedError("the routed block's DEF has no NETS section")
    out = []
    for stmt in nets_text.split(";"):
        m = re.match(r"\s*-\s+(\S+)", stmt)
        if not m:
            continue
        rule = re.search(r"\+\s*NONDEFAULTRULE\s+(\S+)", stmt)
        if not rule:
            continue
        net = RuleNet(m.group(1), rule.group(1))
        routed = re.split(r"\+\s*ROUTED\b", stmt, maxsplit=1)
        if len(routed) != 2:
            out.append(net)
            continue
        body = re.split(r"\+\s*(?:SOURCE|USE|WEIGHT|PROPERTY|SHIELDNET)\b", routed[1])[0]
        for seg in re.split(r"\bNEW\b", body):
            words = seg.split()
            if not words:
                continue
            layer = words[0]
            taper = "TAPER" in words[1:3]
            pts = _POINT.findall(seg.split("RECT")[0])
            if len(pts) < 2:
                continue
            length = 0
            x0, y0 = int(pts[0][0]), int(pts[0][1])
            for xs, ys in pts[1:]:
                x1 = x0 if xs == "*" else int(xs)
                y1 = y0 if ys == "*" else int(ys)
                if x1 != x0 and y1 != y0:
                    raise RoutedError(f"net {net.name}: a diagonal segment on {layer}")
                length += abs(x1 - x0) + abs(y1 - y0)
                x0, y0 = x1, y1
            book = net.tapered if taper else net.at_rule
            book[layer] = book.get(layer, 0.0) + length / dbu
        out.append(net)
    return out


def vgnd_nets(netlist: Netlist) -> list[str]:
    """Nets on a VGND pin. The source's are the islands: a routed VGND pin on another
    net (a rail, say) is a net finding of compare, not an island."""
    return sorted({n for (i, p), n in netlist.pins.items() if p == "VGND" and n != "-"})


def vgnd_table(def_text: str, routed: Netlist, islands: list[str]) -> tuple[str, list[Finding]]:
    """The report's second table, and a finding for each island that has no wide
    rule or no routed wire."""
    widths = rule_widths(def_text)
    nets = {n.name: n for n in rule_nets(def_text, routed.dbu)}
    findings = []
    for name in islands:
        if name not in nets:
            findings.append(Finding("rule", name, "VGND", "a non-default rule", "none"))
    lines = ["| net | rule | at the rule's width (um) | tapered at pins (um) | share at the rule's width |",
             "|---|---|---|---|---|"]
    for net in nets.values():
        if net.rule not in widths:
            raise RoutedError(f"net {net.name}: rule {net.rule} is not in NONDEFAULTRULES")
        rule = widths[net.rule]

        def fmt(book: dict[str, float], width_of) -> str:
            return ", ".join(f"{l} {v:.2f} at {width_of(l) / routed.dbu:.2f}"
                             for l, v in sorted(book.items())) or "none"

        at = fmt(net.at_rule, lambda l: rule.get(l, 0))
        tp = fmt(net.tapered, lambda l: routed.layer_width.get(l, 0))
        total = sum(net.at_rule.values()) + sum(net.tapered.values())
        share = f"{sum(net.at_rule.values()) / total:.0%}" if total else "not routed"
        if not total:
            findings.append(Finding("rule", net.name, "-", "a routed wire", "none"))
        lines.append(f"| {net.name} | {net.rule} | {at} | {tp} | {share} |")
    return "\n".join(lines) + "\n", findings


def judge(findings: list[Finding], source: Netlist, routed: Netlist) -> tuple[str, int]:
    lines = [f"source: {len(source.masters)} logic instances, {len(source.physical)} with no "
             f"signal pin; routed: {len(routed.masters)} logic, {len(routed.physical)} with no "
             "signal pin (fill, decap, edge taps)",
             "", "| finding | instance | pin | source | routed |", "|---|---|---|---|---|"]
    for f in findings:
        lines.append(f"| {f.kind} | {f.inst} | {f.pin} | {f.source} | {f.routed} |")
    if not findings:
        lines.append("| none | | | | |")
    verdict = "FAIL" if findings else "PASS"
    lines += ["", f"routed: {verdict} ({len(findings)} findings)"]
    return "\n".join(lines) + "\n", 1 if findings else 0


def main(argv=None) -> int:
    import argparse

    ap = argparse.ArgumentParser(prog="tesmo routed")
    ap.add_argument("source", help="the block's source netlist (structural Verilog)")
    ap.add_argument("odb", help="the routed block (6_final.odb)")
    ap.add_argument("--lef", action="append", default=None,
                    help="LEF to link the source against (repeat); default: the "
                         "platform's technology and cell LEF and lef/tesmo_*.lef")
    ap.add_argument("--run-dir", default=None, help="OpenROAD's run folder")
    ap.add_argument("--report", default=None, help="also write the tables here")
    a = ap.parse_args(argv)
    run_dir = Path(a.run_dir) if a.run_dir else Path(tempfile.mkdtemp(prefix="tesmo-routed-"))
    try:
        lefs = [Path(l) for l in a.lef] if a.lef else default_lefs()
        source = read_source(Path(a.source), lefs, run_dir / "source")
        routed, def_text = read_routed(Path(a.odb), run_dir / "routed")
        table, rule_findings = vgnd_table(def_text, routed, vgnd_nets(source))
    except (RoutedError, OSError) as err:
        print(f"routed: could not run: {err}", file=sys.stderr)
        return 2
    text, code = judge(compare(source, routed) + rule_findings, source, routed)
    text = (f"# tesmo routed {a.source} {a.odb}\n\n" + text +
            "\n## Nets with a non-default rule (the VGND islands)\n\n" + table)
    print(text, end="")
    if a.report:
        Path(a.report).parent.mkdir(parents=True, exist_ok=True)
        Path(a.report).write_text(text)
    return code


if __name__ == "__main__":
    from tesmo import cli
    sys.exit(cli.main(["routed", *sys.argv[1:]]))
