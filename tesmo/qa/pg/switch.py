"""Switch-level evaluation (0, 1, X) of a transistor network, and the search for
a path of devices that can all be on at once.

A device is on when its gate is 1 (NMOS) or 0 (PMOS), off at the other value,
and unknown (X) when its gate is X. A net takes a held net's value when devices
that are on join it to held nets of that one value only, and no unknown device
could join it to the other; every other net is X. A path may run through
unknown devices only where one assignment of their gate nets turns all of them
on: a gate net asked to be 1 by one device and 0 by another breaks the path.
"""
from __future__ import annotations

from dataclasses import dataclass

X = None


class Undecided(Exception):
    """The evaluation did not settle, or the search passed its step limit."""


@dataclass(frozen=True)
class Switch:
    index: int
    nmos: bool
    a: int
    b: int
    gate: int


def state(sw: Switch, values: dict) -> int | None:
    """1 on, 0 off, X unknown."""
    g = values.get(sw.gate)
    if g is X:
        return X
    return int(g == (1 if sw.nmos else 0))


def _components(nets, switches, values, held, allow) -> dict[int, int]:
    """Union of nets joined by the devices that allow() lets through; held nets are
    never joined through (each is a source of its own)."""
    parent = {n: n for n in nets}

    def find(a):
        while parent[a] != a:
            parent[a] = parent[parent[a]]
            a = parent[a]
        return a

    for sw in switches:
        if sw.a in held or sw.b in held or not allow(state(sw, values)):
            continue
        ra, rb = find(sw.a), find(sw.b)
        if ra != rb:
            parent[ra] = rb
    return {n: find(n) for n in nets}


def _reached(nets, switches, values, held, allow) -> dict[int, set]:
    """For each component, the held values its devices reach."""
    comp = _components(nets, switches, values, held, allow)
    reach: dict[int, set] = {}
    for sw in switches:
        if not allow(state(sw, values)):
            continue
        for inner, outer in ((sw.a, sw.b), (sw.b, sw.a)):
            if outer in held and inner not in held:
                reach.setdefault(comp[inner], set()).add(held[outer])
    return {n: reach.get(comp[n], set()) for n in nets if n not in held}


def evaluate(switches: list[Switch], held: dict[int, int | None], limit: int = 1000) -> dict:
    """Values of every net; held nets keep theirs (X for a held net of free value)."""
    nets = set(held)
    for sw in switches:
        nets.update((sw.a, sw.b, sw.gate))
    values = {n: held.get(n, X) for n in nets}
    for _ in range(limit):
        strong = _reached(nets, switches, values, held, lambda s: s == 1)
        weak = _reached(nets, switches, values, held, lambda s: s != 0)
        new = dict(values)
        for n in nets:
            if n in held:
                continue
            s, w = strong[n], weak[n]
            new[n] = next(iter(s)) if len(s) == 1 and w == s and X not in s else X
        if new == values:
            return values
        values = new
    raise Undecided(f"the switch-level evaluation did not settle in {limit} rounds")


@dataclass
class Path:
    start: int
    end: int
    switches: list[Switch]
    assignment: dict[int, int]


def search(switches: list[Switch], values: dict, held: dict, starts: list[int],
           ends: set[int], limit: int, exclude: frozenset = frozenset(),
           unequal: bool = True) -> list[Path]:
    """One path from each start to a net of ends, through devices that are on or
    unknown, with one consistent assignment of the unknown devices' gates; paths
    pass no held net on the way. With unequal, an end must be able to differ from
    the start (a held net of free value can take either). Undecided past limit
    steps."""
    adjacent: dict[int, list[Switch]] = {}
    for sw in switches:
        if sw.index in exclude or state(sw, values) == 0:
            continue
        adjacent.setdefault(sw.a, []).append(sw)
        adjacent.setdefault(sw.b, []).append(sw)
    steps = [0]
    found = []

    def differs(a, b, assignment) -> bool:
        if not unequal:
            return True
        va = held.get(a, X) if held.get(a, X) is not X else assignment.get(a, X)
        vb = held.get(b, X) if held.get(b, X) is not X else assignment.get(b, X)
        return va is X or vb is X or va != vb

    for start in starts:
        # cheap first: can any end be reached at all?
        seen, todo = {start}, [start]
        hit = False
        while todo and not hit:
            n = todo.pop()
            for sw in adjacent.get(n, ()):
                m = sw.b if sw.a == n else sw.a
                if m in ends and m != start:
                    hit = True
                    break
                if m not in seen and m not in held:
                    seen.add(m)
                    todo.append(m)
        if not hit:
            continue

        def dfs(n, path, assignment, visited):
            steps[0] += 1
            if steps[0] > limit:
                raise Undecided(f"the path search passed {limit} steps")
            for sw in sorted(adjacent.get(n, ()), key=lambda s: s.index):
                m = sw.b if sw.a == n else sw.a
                if m in visited:
                    continue
                need = assignment
                if state(sw, values) is X:
                    want = 1 if sw.nmos else 0
                    have = assignment.get(sw.gate)
                    if have is not None and have != want:
                        continue
                    if have is None:
                        need = dict(assignment)
                        need[sw.gate] = want
                if m in ends and m != start and differs(start, m, need):
                    return Path(start, m, path + [sw], need)
                if m in held:
                    continue
                got = dfs(m, path + [sw], need, visited | {m})
                if got:
                    return got
            return None

        got = dfs(start, [], {}, {start})
        if got:
            found.append(got)
    return found
