"""Matched-device placement: mirror partners, unit splitting, interdigitated symmetric rows.

Pure bookkeeping (no geometry, no rule numbers): the assembler asks for a row plan and draws it.

* Mirror partners (differential halves): devices named <stem>P / <stem>N of equal kind and
  size seed a net mirror map (their d/g/s nets map onto each other); then any two devices of
  equal kind and size whose nets map onto each other through that map (learning new net pairs
  as it goes, e.g. NIC tails t1<->t2) become partners too (NA/NB, S1B/S2B, T1/T2 in the
  resonator). A device whose nets map onto themselves is self-symmetric (tails, bias).
* Units: each device of a group is cut into units of `u` fingers (u divides every finger count
  of the group, so all units of a group are equal); u is the largest one that still gives each
  partnered device >= MIN_PAIR_UNITS units and every other device >= MIN_SELF_UNITS units.
* Row plan: a row is mirror-symmetric about its axis. A unit "token" occupies one slot on the left
  and the mirrored slot on the right: a self/unpartnered device puts a unit on both sides (its
  centroid is on the axis); a partner pair (A, A') puts A on one side and A' on the other, the side
  chosen per token so A's (and A') centroid lands on the axis (common centroid) while the layout
  stays exactly P/N mirror-symmetric. Tokens of one group are interleaved by ratio
  (e.g. A B B A | A B B A for two self devices, B S B | B S B for 2:1). Groups are nested around
  the axis: groups of shared devices (self-symmetric, or partners touching both halves such as
  cross-coupled pairs) innermost, each group's left half mirrored by its right half.
  An odd leftover unit of a self device goes into a centre block on the axis.
"""
from __future__ import annotations

import itertools
import math
from dataclasses import dataclass, field

from ..netlist import Device

MIN_PAIR_UNITS = 4      # a partner pair needs an even count >= 4 for exact common centroid
MIN_SELF_UNITS = 2      # one unit on each side of the axis
BRUTE_MAX = 16          # exhaustive orientation search up to this many pair tokens


def _size(d: Device):
    return (d.kind, d.w_um, d.l_um, d.nf * d.m)


def mirror_partners(devs: list[Device]) -> tuple[dict[str, str], dict[str, str]]:
    """Return (partner map device->device (self for self-symmetric), net mirror map)."""
    by_name = {d.name: d for d in devs}
    nmap: dict[str, str] = {}

    def bind(a: str, b: str) -> bool:
        if nmap.get(a, b) != b or nmap.get(b, a) != a:
            return False
        nmap[a], nmap[b] = b, a
        return True

    partner: dict[str, str] = {}
    for d in devs:
        if d.name[-1:] == "P" and len(d.name) > 1:
            o = by_name.get(d.name[:-1] + "N")
            if o is not None and _size(o) == _size(d) and o.name not in partner:
                trial = dict(nmap)
                if all(bind(a, b) for a, b in zip(d.nets[:3], o.nets[:3])):
                    partner[d.name], partner[o.name] = o.name, d.name
                else:
                    nmap.clear()
                    nmap.update(trial)

    def fits(a: Device, b: Device) -> bool:
        anchored = False
        for x, y in zip(a.nets[:3], b.nets[:3]):
            mx, my = nmap.get(x), nmap.get(y)
            if mx is not None or my is not None:
                if mx != y or my != x:
                    return False
                anchored = anchored or x != y
            # both unmapped: learnable (x == y would be identity)
        return anchored

    changed = True
    while changed:
        changed = False
        for a in devs:
            if a.name in partner:
                continue
            for b in devs:
                if b is a or b.name in partner or _size(a) != _size(b) or a.group != b.group:
                    continue
                if fits(a, b):
                    for x, y in zip(a.nets[:3], b.nets[:3]):
                        if x not in nmap and y not in nmap and x != y:
                            bind(x, y)
                    partner[a.name], partner[b.name] = b.name, a.name
                    changed = True
                    break
    for d in devs:
        if d.name not in partner and all(nmap.get(n, n) == n for n in d.nets[:3]):
            partner[d.name] = d.name
    return partner, nmap


@dataclass
class Token:
    left: Device      # device drawn on the left slot
    right: Device     # device drawn on the mirrored right slot
    fingers: int
    pair: bool        # left/right are a partner pair (orientation free)


@dataclass
class RowPlan:
    tokens: list[Token]                 # outer -> inner (left half order)
    centre: list[tuple[Device, int]]    # units on the axis (odd leftovers), left to right
    unit: dict[str, int] = field(default_factory=dict)    # device -> fingers per unit


def unit_fingers(devs: list[Device], partner: dict[str, str], min_pair: int = MIN_PAIR_UNITS) -> int:
    nfs = [d.nf * d.m for d in devs]
    g = 0
    for n in nfs:
        g = math.gcd(g, n)
    for u in sorted((k for k in range(1, g + 1) if g % k == 0), reverse=True):
        if all((d.nf * d.m) // u >= (min_pair if partner.get(d.name, d.name) != d.name
                                     else MIN_SELF_UNITS) for d in devs):
            return u
    return 1


def _interleave(classes: list[list[Token]]) -> list[Token]:
    """Spread every class evenly over the sequence (ratio interdigitation). A partner pair
    with fewer than MIN_PAIR_UNITS tokens cannot balance and is kept contiguous in the middle of
    the group instead (centroid error about one unit); odd counts are spread and left to orient()."""
    keyed = []
    for ci, toks in enumerate(classes):
        n = len(toks)
        lump = toks[0].pair and n < MIN_PAIR_UNITS
        for j, t in enumerate(toks):
            keyed.append(((0.5, j) if lump else ((j + 0.5) / n, 0), ci, t))
    keyed.sort(key=lambda k: (k[0][0], k[1], k[0][1]))
    return [t for (_, _, t) in keyed]


def _strip_tokens(devs: list[Device], partner: dict[str, str], n_pair: int):
    """Few long multi-finger strips: a partnered device is cut into the largest count <= n_pair
    that divides its fingers (its partner mirrors it, orient() balances the sides); a self device
    into two halves (one each side of the axis) if even, else one strip on the axis."""
    names = {d.name for d in devs}
    by = {d.name: d for d in devs}
    classes: list[list[Token]] = []
    centre: list[tuple[Device, int]] = []
    unit: dict[str, int] = {}
    done: set[str] = set()
    for d in devs:
        if d.name in done:
            continue
        nf = d.nf * d.m
        p = partner.get(d.name, d.name)
        if p != d.name and p in names:
            c = max(k for k in range(1, n_pair + 1) if nf % k == 0)
            done |= {d.name, p}
            classes.append([Token(d, by[p], nf // c, True) for _ in range(c)])
            unit[d.name] = unit[p] = nf // c
        else:
            done.add(d.name)
            if nf % 2 == 0:
                classes.append([Token(d, d, nf // 2, False)])
                unit[d.name] = nf // 2
            else:
                centre.append((d, nf))
                unit[d.name] = nf
    return _interleave(classes), centre, unit


def group_tokens(devs: list[Device], partner: dict[str, str], min_pair: int = MIN_PAIR_UNITS,
                 strips: bool = False) -> tuple[list[Token], list[tuple[Device, int]], int]:
    if strips:
        return _strip_tokens(devs, partner, min_pair)
    u = unit_fingers(devs, partner, min_pair)
    names = {d.name for d in devs}
    classes: list[list[Token]] = []
    centre: list[tuple[Device, int]] = []
    done: set[str] = set()
    by = {d.name: d for d in devs}
    for d in devs:
        if d.name in done:
            continue
        c = (d.nf * d.m) // u
        p = partner.get(d.name, d.name)
        if p != d.name and p in names:
            o = by[p]
            done |= {d.name, p}
            classes.append([Token(d, o, u, True) for _ in range(c)])
        else:
            done.add(d.name)
            if c // 2:
                classes.append([Token(d, d, u, False) for _ in range(c // 2)])
            if c % 2:
                centre.append((d, u))
    return _interleave(classes), centre, u


def group_key(d: Device, partner: dict[str, str]) -> str:
    """Placement group of a device: its matched group, or its partner pair / itself."""
    return d.group or "~" + min(d.name, partner.get(d.name, d.name))


def plan_row(devs: list[Device], partner: dict[str, str], nmap: dict[str, str],
             min_pair: int = MIN_PAIR_UNITS, strips: bool = False, order: list[str] | None = None) -> RowPlan:
    """Nest the groups of one row around its axis (shared-device groups innermost).
    order: group keys innermost first (compact layouts choose it for short wiring); groups not named
    keep the default order after the named ones."""
    groups: dict[str, list[Device]] = {}
    for d in devs:
        groups.setdefault(group_key(d, partner), []).append(d)

    def one_half(d: Device) -> bool:
        """Partnered device that does not connect the two halves (not a tail/bias/cross device)."""
        if partner.get(d.name, d.name) == d.name:
            return False
        nets = set(d.nets[:3])
        return not any(nmap.get(n, n) != n and nmap[n] in nets for n in nets)

    def score(g: list[Device]):
        diff = sum(d.nf * d.m for d in g if one_half(d))
        tot = sum(d.nf * d.m * (d.l_um + 0.4) for d in g)   # rough width only for ordering
        return (diff / sum(d.nf * d.m for d in g), tot)

    order_ = sorted(groups.values(), key=score)         # innermost first
    if order:
        rank = {k: i for i, k in enumerate(order)}
        keys = {id(g): k for k, g in groups.items()}
        order_ = sorted(order_, key=lambda g: rank.get(keys[id(g)], len(rank)))
    tokens: list[Token] = []
    centre: list[tuple[Device, int]] = []
    unit: dict[str, int] = {}
    for g in order_:
        t, c, u = group_tokens(g, partner, min_pair, strips)
        tokens = t + tokens                              # outer groups go further out
        centre += c
        unit.update(u if isinstance(u, dict) else {d.name: u for d in g})
    return RowPlan(tokens, centre, unit)


def orient(tokens: list[Token], dist: list[int]) -> None:
    """Choose the side of each partner token so every pair's centroid is on the axis.
    dist[i] = distance of token i's slot centre from the axis (any unit)."""
    pairs: dict[tuple[str, str], list[int]] = {}
    for i, t in enumerate(tokens):
        if t.pair:
            a, b = sorted((t.left.name, t.right.name))
            pairs.setdefault((a, b), []).append(i)
    for (a, _), idx in pairs.items():
        xs = [dist[i] for i in idx]
        if len(idx) <= BRUTE_MAX:
            best = None
            for signs in itertools.product((1, -1), repeat=len(idx) - 1):
                s = (1,) + signs
                v = abs(sum(si * x for si, x in zip(s, xs)))
                # tie-break: fewer equal neighbours = finer interdigitation
                same = sum(1 for k in range(len(s) - 1) if s[k] == s[k + 1])
                key = (v, same)
                if best is None or key < best[0]:
                    best = (key, s)
            signs_ = best[1]
        else:
            acc, signs_ = 0, []
            order = sorted(range(len(xs)), key=lambda k: -xs[k])   # greedy, largest distance first
            signs_ = [1] * len(xs)
            for k in order:
                signs_[k] = -1 if acc > 0 else 1
                acc += signs_[k] * xs[k]
        for i, s in zip(idx, signs_):
            t = tokens[i]
            da, db_ = (t.left, t.right) if t.left.name == a else (t.right, t.left)
            t.left, t.right = (da, db_) if s > 0 else (db_, da)
