"""Parasitic extraction with Magic for the ihp-sg13g2 kit.

Magic extracts only a flat cell reliably here, so the flow first writes a flat copy of the top
cell with KLayout (see flatten_gds for which labels survive), then Magic extracts that (C to substrate and coupling; with rc=True also resistance via
extresist, with the capacitors taken from the C-only extraction of the same run: restore_coupling_caps)
and rewrites the result as `<top>_pex.spice`: one `.subckt <top> <pins...>` whose port
order is exactly the caller's pin list. Magic already writes the kit's subcircuit calls
(`X.. d g s b sg13_lv_nmos ad= pd= as= ps= w= l=`, one card per finger), parasitics are plain C/R
elements. No DRC is run in the Magic session (DRC after extraction crashed Magic on this kit).
"""
from __future__ import annotations

import re
import shutil
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import SorezoError
from ..kit import kit_dir, kit_env
from ..netlist import write_atomic

_UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


@dataclass
class PexResult:
    netlist: Path
    n_devices: int
    n_caps: int
    total_cap_f: float
    n_res: int
    runtime_s: float = 0.0
    padded_pins: list[str] = field(default_factory=list)   # pins with no extracted net (left floating)
    extra_ports: list[str] = field(default_factory=list)   # Magic ports not in the pin list (made internal)
    child_labels: list[str] = field(default_factory=list)  # pins found only as subcell labels
    n_floating: int = 0   # capacitor-only nodes tied to ground by 1 Tohm
    n_instances_merged: int | None = None   # merge=True: device instances after merging parallel fingers
    n_caps_reduced: int | None = None       # merge=True: capacitors after eliminating the floating nodes
    log: Path | None = None
    cap_correction: dict | None = None      # rc=True: restore_coupling_caps' stats (the raw RC total among them)


def flatten_gds(gds: Path, top: str, pins: list[str], out: Path, net_labels: list | None = None) -> list[str]:
    """Write a flat copy of `top` (KLayout) for Magic; return the pins labelled only inside subcells.

    Magic's own `flatten` (with or without -dotoplabels) and `gds flatglob *` lost or prefixed the
    subcell labels on this kit (ports became `tcell_0.in` or vanished), so the flow flattens here.
    Labels: every top-cell text is kept; a subcell text is kept only if it names a pin in `pins`
    that has no top-level text (other subcell labels are dropped, so repeated instances cannot
    short nets through equal internal label names).
    """
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    if cell is None:
        raise SorezoError(f"PEX of {top}: cell {top} not found in {Path(gds).name}")
    layers = list(ly.layer_indexes())
    top_texts = {sh.text_string for li in layers for sh in cell.shapes(li).each(kdb.Shapes.STexts)}
    from_child = set(pins) - top_texts
    if net_labels:
        _add_net_labels(ly, cell, layers, net_labels, set(pins))
    for ci in cell.called_cells():
        c = ly.cell(ci)
        for li in layers:
            shapes = c.shapes(li)
            for sh in list(shapes.each(kdb.Shapes.STexts)):
                if sh.text_string not in from_child:
                    shapes.erase(sh)
    cell.flatten(-1, True)
    for other in [c.cell_index() for c in ly.each_cell() if c.cell_index() != cell.cell_index()]:
        if ly.is_valid_cell_index(other):
            ly.delete_cell(other)
    ly.write(str(out))
    return sorted(from_child & {sh.text_string for li in layers for sh in cell.shapes(li).each(kdb.Shapes.STexts)})


def _add_net_labels(ly, cell, layers, net_labels: list, pins: set):
    """Opt-in (net_labels given): name the top's internal nets after the schematic. net_labels lists
    (lower-left x, y in um of a placed instance's bbox, child cell name, {child pin: top net}); each pin
    text of that child is copied to the top cell, transformed and renamed to the top net (top pins are
    labelled already and skipped). Without it the flat extraction names internal nets by position only
    (a_12345_678), so a bench cannot probe them."""
    import klayout.db as kdb
    want = {(round(x * 1000), round(y * 1000), c): conns for x, y, c, conns in net_labels}
    found = 0
    for inst in list(cell.each_inst()):
        child = ly.cell(inst.cell_index)
        bb = inst.bbox()
        conns = want.get((bb.left, bb.bottom, child.name))
        if conns is None:
            continue
        found += 1
        for li in layers:
            for sh in child.shapes(li).each(kdb.Shapes.STexts):
                net = conns.get(sh.text_string)
                if net and net not in pins:
                    tt = sh.text.transformed(inst.cplx_trans if inst.is_complex() else inst.trans)
                    tt.string = net
                    cell.shapes(li).insert(tt)
    if found != len(want):
        raise SorezoError(f"net labels: {len(want) - found} of {len(want)} placed instances not found in the GDS")


C_ONLY_RAW = "magic_raw_c.spice"


def _tcl(gds: Path, top: str, raw: str, rc: bool) -> str:
    lines = [
        f'gds read "{gds}"',
        f'if {{[lsearch -exact [cellname list allcells] {{{top}}}] < 0}} {{',
        f'  puts "SOREZO_ERROR cell {top} not in GDS"; quit -noprompt }}',
        f"load {{{top}}}",
        "select top cell",
        "extract path .",
        "extract all",
    ]
    lines += ["ext2spice lvs", "ext2spice cthresh 0"]
    if rc:   # the C-only netlist first: restore_coupling_caps takes the capacitors from it
        lines += [f"ext2spice -o {C_ONLY_RAW}", "ext2sim labels on", "ext2sim", "extresist tolerance 10",
                  "extresist all"]
    if rc:
        lines += ["ext2spice extresist on"]
    lines += [f"ext2spice -o {raw}", 'puts "SOREZO_DONE"', "quit -noprompt"]
    return "\n".join(lines) + "\n"


def _value(tok: str) -> float:
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[afpnumkg])?[a-z]*", tok.lower())
    if not m:
        raise ValueError(tok)
    return float(m.group(1)) * (_UNITS[m.group(2)] if m.group(2) else 1.0)


def _join_continuations(text: str) -> list[str]:
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line.rstrip())
    return out


def _fold_negative_caps(body: list[str]) -> tuple[list[str], int]:
    """Magic's extresist sometimes writes a negative lump (a net's coupling subtracted from its ground
    capacitance at one resistor node, seen on long pin risers beside another signal). A negative C at the
    end of a wire resistor is an unstable RC (ngspice stops: 'timestep too small'). Each negative card is
    folded into the positive cards between the same net (base name before '.') and the same other node,
    in proportion, so the net's total is kept; if those do not cover it, the card is set to 0 (more C:
    conservative). Returns (body, number of negative cards)."""
    base = lambda n: n.split(".")[0]
    caps = [(i, l.split()) for i, l in enumerate(body) if l[:1].upper() == "C"]
    vals = {}
    for i, t in caps:
        try:
            vals[i] = _value(t[3])
        except (ValueError, IndexError):
            pass
    neg = [i for i, v in vals.items() if v < 0]
    out = list(body)
    for i in neg:
        t = out[i].split()
        key = {base(t[1]), base(t[2])}
        pos = [j for j, tj in caps if j not in neg and vals.get(j, 0) > 0 and {base(tj[1]), base(tj[2])} == key]
        tot = sum(vals[j] for j in pos)
        if tot + vals[i] > 0:
            k = (tot + vals[i]) / tot
            for j in pos:
                tj = out[j].split()
                vals[j] *= k
                out[j] = " ".join(tj[:3] + [f"{vals[j]:.6g}"] + tj[4:])
        t[3] = "0"
        out[i] = " ".join(t) + "  $ negative lump folded (sorezo.flows.pex)"
    return out, len(neg)


def _net_of(node: str) -> str:
    """The extracted net a Magic node belongs to: 'outp.t5' and 'a_1_2.n0' -> 'outp', 'a_1_2';
    'a_1_2#' (a net name Magic writes with '#') -> 'a_1_2'."""
    return node.split(".")[0].rstrip("#")


def restore_coupling_caps(rc_text: str, c_text: str) -> tuple[str, dict]:
    """Correct Magic's extresist capacitance (magic issue #550, measured here: the resonator's outp has
    30.4 fF to ground and 247.5 fF of coupling in the C-only extraction; after extresist it has 277.8 fF to
    ground, i.e. ground + every coupling cap, plus 199.3 fF of coupling kept: the coupling is counted
    twice, and the coupling caps of nets whose node extresist renamed are lost).

    Both texts are Magic's raw ngspice output of one flat extraction: `rc_text` after extresist, `c_text`
    before it. The result keeps rc_text's devices and resistor networks and replaces its capacitors:
    - each net's capacitance to the ground node (the node most capacitors of rc_text end on, the substrate
      net) is the C-only value, spread over the net's resistor-network nodes in the proportions extresist
      gave them (its per-node ground caps, which follow the wiring area);
    - every coupling capacitor is the C-only one, between the two nets' named nodes (where extresist puts
      the coupling it keeps) or, for a net whose name extresist did not keep, its node with the largest
      share of ground capacitance.
    So every net's total, its ground part and each coupling pair equal the C-only extraction exactly.
    Returns (text, stats)."""
    rc_lines, c_lines = _join_continuations(rc_text), _join_continuations(c_text)

    def caps(lines):
        out = []
        for i, l in enumerate(lines):
            t = l.split()
            if t and t[0][:1].upper() == "C" and len(t) >= 4:
                out.append((i, t[1], t[2], _value(t[3])))
        return out

    rc_caps, c_caps = caps(rc_lines), caps(c_lines)
    if not rc_caps or not c_caps:
        raise SorezoError("PEX: no capacitors in the C-only or the RC extraction")
    ends: dict[str, int] = {}
    for _, a, b, _ in rc_caps:
        ends[a] = ends.get(a, 0) + 1
        ends[b] = ends.get(b, 0) + 1
    gnd = max(ends, key=ends.get)
    g_net = _net_of(gnd)
    c_nets = {_net_of(x) for _, a, b, _ in c_caps for x in (a, b)}
    if g_net not in c_nets:
        raise SorezoError(f"PEX: the RC extraction's ground node {gnd!r} is no net of the C-only extraction")
    # ground weights per net: rc_text's capacitors from the net's nodes to the ground node
    weight: dict[str, dict[str, float]] = {}
    for _, a, b, v in rc_caps:
        for x, y in ((a, b), (b, a)):
            if y == gnd and _net_of(x) != g_net:
                w = weight.setdefault(_net_of(x), {})
                w[x] = w.get(x, 0.0) + max(v, 0.0)
    rc_nodes: set[str] = set()
    for l in rc_lines:
        t = l.split()
        if t and t[0][:1].upper() in "XRC" and not l.lower().startswith(".subckt"):
            rc_nodes.update(x for x in t[1:] if "=" not in x)

    def named(net_name: str) -> str:
        if net_name in rc_nodes:
            return net_name
        w = weight.get(_net_of(net_name), {})
        if w:
            return max(w, key=w.get)
        sub = sorted(n for n in rc_nodes if _net_of(n) == _net_of(net_name))
        return sub[0] if sub else net_name

    ground_c: dict[str, float] = {}
    coupling: list[tuple[str, str, float]] = []
    for _, a, b, v in c_caps:
        na, nb = _net_of(a), _net_of(b)
        if na == nb or v == 0:
            continue
        if nb == g_net:
            ground_c[a] = ground_c.get(a, 0.0) + v
        elif na == g_net:
            ground_c[b] = ground_c.get(b, 0.0) + v
        else:
            coupling.append((a, b, v))
    new: list[str] = []
    for net_name, c in ground_c.items():
        w = weight.get(_net_of(net_name), {})
        tot = sum(w.values())
        if tot > 0:
            for x, wx in w.items():
                if wx > 0:
                    new.append(f"Cg{len(new)} {x} {gnd} {c * wx / tot:.6g}")
        else:
            new.append(f"Cg{len(new)} {named(net_name)} {gnd} {c:.6g}")
    new += [f"Cc{i} {named(a)} {named(b)} {v:.6g}" for i, (a, b, v) in enumerate(coupling)]
    drop = {i for i, *_ in rc_caps}
    end = max(i for i, l in enumerate(rc_lines) if l.lower().startswith(".ends"))
    out = [l for i, l in enumerate(rc_lines[:end]) if i not in drop] + new + rc_lines[end:]
    c_total = sum(ground_c.values()) + sum(v for *_, v in coupling)
    stats = {"ground_node": gnd, "rc_cap_total_f": sum(v for *_, v in rc_caps), "c_only_total_f": c_total,
             "n_ground_caps": len(new) - len(coupling), "n_coupling_caps": len(coupling)}
    return "\n".join(out) + "\n", stats


def _rewrite(raw_text: str, top: str, pins: list[str]) -> tuple[str, dict]:
    lines = _join_continuations(raw_text)
    heads = [i for i, l in enumerate(lines) if l.lower().startswith(".subckt")]
    if not heads:
        raise SorezoError(f"PEX of {top}: extraction produced no devices (Magic wrote no subcircuit)")
    if len(heads) != 1:
        raise SorezoError(f"PEX of {top}: expected one .subckt in Magic output, found {len(heads)}")
    ports = lines[heads[0]].split()[2:]
    body = [l for l in lines[heads[0] + 1:] if l.strip() and not l.lower().startswith(".ends")
            and not l.startswith("*")]
    body, n_neg = _fold_negative_caps(body)
    nodes: set[str] = set()
    nodes_dc: set[str] = set()   # nodes with a DC path (device or resistor terminal)
    n_dev = n_cap = n_res = 0
    ctot = 0.0
    for l in body:
        tok = l.split()
        c = tok[0][0].upper()
        if c == "X":
            n_dev += 1
            pos = [t for t in tok[1:] if "=" not in t][:-1]   # terminals; the last one is the model
            nodes.update(pos)
            nodes_dc.update(pos)
        elif c == "C":
            n_cap += 1
            nodes.update(tok[1:3])
            try:
                ctot += _value(tok[3])
            except (ValueError, IndexError):
                raise SorezoError(f"PEX of {top}: cannot read capacitor card {l!r}") from None
        elif c == "R":
            n_res += 1
            nodes.update(tok[1:3])
            nodes_dc.update(tok[1:3])
        elif c == "M":
            raise SorezoError(f"PEX of {top}: Magic wrote a bare MOS card (expected kit X calls): {l!r}")
    # Nodes that only touch capacitors (Magic marks them "$ **FLOATING": unconnected wells, poly or
    # metal pieces) make the DC matrix singular; tie each to ground through 1 Tohm.
    cap_nodes: set[str] = set()
    for l in body:
        if l[:1].upper() == "C":
            cap_nodes.update(l.split()[1:3])
    floating = sorted(n for n in cap_nodes - nodes_dc - set(ports) - set(pins) if n != "0")
    body += [f"Rfloat{i} {n} 0 1T" for i, n in enumerate(floating)]
    padded = [p for p in pins if p not in ports and p not in nodes]
    extra = [p for p in ports if p not in pins]
    text = [f"* {top}: parasitic netlist extracted by Magic (sorezo.flows.pex)",
            f"* ports in caller's order; padded (no extracted net): {' '.join(padded) or '-'};"
            f" Magic ports made internal: {' '.join(extra) or '-'}",
            f"* {len(floating)} capacitor-only (floating) nodes tied to ground by 1 Tohm (Rfloat*);"
            f" {n_neg} negative capacitor lumps folded into their net's other caps",
            f".subckt {top} {' '.join(pins)}"]
    text += body
    text.append(f".ends {top}")
    stats = dict(n_devices=n_dev, n_caps=n_cap, total_cap_f=ctot, n_res=n_res, padded_pins=padded,
                 extra_ports=extra, n_floating=len(floating))
    return "\n".join(text) + "\n", stats


def run_pex(gds: Path, top: str, pins: list[str], out_dir: Path, rc: bool = True,
            timeout_s: float = 1800, net_labels: list | None = None, merge: bool = False) -> PexResult:
    """Extract `top` from `gds` into `out_dir/<top>_pex.spice` with ports in `pins` order.
    Opt-in (defaults keep every cell's extraction unchanged): net_labels names internal nets after the
    schematic (`_add_net_labels`); merge=True also writes `out_dir/<top>_pexm.spice` with parallel fingers
    merged (`merge_parallel_fingers`) and the capacitor-only nodes eliminated (`eliminate_floating_nodes`),
    both exact, and returns that one as the netlist."""
    magic = shutil.which("magic")
    if not magic:
        raise SorezoError("PEX needs Magic: 'magic' not found on PATH")
    gds, out_dir = Path(gds).resolve(), Path(out_dir).resolve()
    if not gds.is_file():
        raise SorezoError(f"PEX input missing: {gds}")
    if len(set(pins)) != len(pins) or not pins:
        raise SorezoError(f"PEX of {top}: pin list must be non-empty and unique: {pins}")
    rcfile = kit_dir() / "libs.tech/magic/ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        raise SorezoError(f"kit magicrc not found: {rcfile}")
    work = out_dir / f"pex_{top}"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    raw = "magic_raw.spice"
    script = work / "pex.tcl"
    flat = work / f"{top}_flat.gds"
    child_labels = flatten_gds(gds, top, list(pins), flat, net_labels)
    script.write_text(_tcl(flat, top, raw, rc))
    t0 = time.monotonic()
    try:
        proc = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                              cwd=work, env=kit_env(), capture_output=True, text=True, timeout=timeout_s,
                              stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SorezoError(f"PEX of {top}: Magic timed out after {timeout_s:.0f} s") from None
    runtime = time.monotonic() - t0
    log = work / "magic.log"
    log.write_text(proc.stdout + proc.stderr)
    out = proc.stdout + proc.stderr
    if "SOREZO_ERROR" in out:
        raise SorezoError(f"PEX of {top}: cell {top} not found in {gds.name}")
    if "SOREZO_DONE" not in out or not (work / raw).is_file():
        raise SorezoError(f"PEX of {top}: Magic did not finish (rc={proc.returncode}); see {log}")
    raw_text = (work / raw).read_text()
    correction = None
    if rc:
        if not (work / C_ONLY_RAW).is_file():
            raise SorezoError(f"PEX of {top}: Magic wrote no C-only netlist; see {log}")
        raw_text, correction = restore_coupling_caps(raw_text, (work / C_ONLY_RAW).read_text())
    text, st = _rewrite(raw_text, top, list(pins))
    if st["n_devices"] == 0:
        raise SorezoError(f"PEX of {top}: extraction produced no devices; see {log}")
    netlist = out_dir / f"{top}_pex.spice"
    write_atomic(netlist, text)
    if merge:
        mtext, mst = merge_parallel_fingers(text)
        mtext, est = eliminate_floating_nodes(mtext)
        netlist = out_dir / f"{top}_pexm.spice"
        write_atomic(netlist, mtext)
        st["n_instances_merged"] = mst["instances_out"]
        st["n_caps_reduced"] = sum(1 for l in mtext.splitlines() if l[:1].upper() == "C")
    return PexResult(netlist=netlist, runtime_s=runtime, log=log, child_labels=child_labels,
                     cap_correction=correction, **st)


def sim_check(netlist: Path, top: str, pins: list[str], workdir: Path, vdd_pins: tuple[str, ...] = (),
              vdd_v: float = 1.2) -> dict[str, float]:
    """Smoke test: the extracted subcircuit loads and solves an operating point in ngspice with the
    kit models (tt). Pins in `vdd_pins` sit at vdd_v, all others at 0 V, each through 1 kOhm.
    Returns the supply current per pin (SOREZO i_<pin>)."""
    from .spice import Corner, run_deck

    lines = [f"* sim_check of {top}", Corner().lib_lines().rstrip(), f".include {Path(netlist).resolve()}",
             f"X1 {' '.join('p_' + p for p in pins)} {top}"]
    for i, p in enumerate(pins):
        lines += [f"Vs{i} s_{i} 0 {vdd_v if p in vdd_pins else 0}", f"Rs{i} s_{i} p_{p} 1k"]
    lines += [".control", "op"]
    for i, p in enumerate(pins):
        lines += [f"let ii{i} = vs{i}#branch", f"echo SOREZO i_{p} $&ii{i}"]
    lines += [".endc", ".end"]
    res = run_deck("\n".join(lines) + "\n", Path(workdir), name=f"{top}_pexcheck")
    log = (Path(workdir) / f"{top}_pexcheck.log").read_text(errors="replace")
    bad = [l.strip() for l in log.splitlines()
           if re.search(r"singular matrix|stepping failed|no convergence|timestep too small", l, re.I)]
    if bad:
        raise SorezoError(f"PEX netlist of {top} does not solve an operating point: {bad[0]}")
    return res


_MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


def merge_parallel_fingers(text: str) -> tuple[str, dict]:
    """Merge parallel fingers of one device into one instance with a multiplier (opt-in; run_pex's output
    is unchanged). Fingers merge when their model, gate, bulk, drain/source pair (either orientation: the
    kit's PSP model is source/drain symmetric), W, L and every other parameter but the diffusion
    geometry agree; the merged card has m = the sum of the fingers' m and the m-weighted mean of
    AD/AS/PD/PS (a finger of the other orientation has its D/S geometry swapped). PSP's `mult` scales
    the channel and the junctions together and the junction charge and current are linear in the
    areas and perimeters, so the merge is exact for the model (no approximation): it only cuts the
    number of device instances the simulator evaluates. Returns (text, {"fingers_in", "instances_out"})."""
    lines = _join_continuations(text)
    groups: dict = {}
    order: list = []
    out: list = []
    n_in = 0
    for l in lines:
        tok = l.split()
        if not tok or tok[0][:1].upper() != "X" or "$" in l:
            out.append(l)
            continue
        pos = [t for t in tok if "=" not in t]
        if len(pos) != 6 or pos[5] not in _MOS_MODELS:
            out.append(l)
            continue
        n_in += 1
        name, d, g, s, b, model = pos
        par = {}
        for t in tok:
            if "=" in t:
                k, v = t.split("=", 1)
                par[k.lower()] = v
        geo = {k: _value(par.pop(k)) if k in par else 0.0 for k in ("ad", "as", "pd", "ps")}
        m = _value(par.pop("m")) if "m" in par else 1.0
        if d > s:
            d, s = s, d
            geo = {"ad": geo["as"], "as": geo["ad"], "pd": geo["ps"], "ps": geo["pd"]}
        key = (model, g, b, d, s, tuple(sorted(par.items())))
        if key not in groups:
            groups[key] = [name, 0.0, {k: 0.0 for k in geo}, par]
            order.append(key)
            out.append(("MERGED", key))
        gr = groups[key]
        gr[1] += m
        for k, v in geo.items():
            gr[2][k] += m * v
    text_out = []
    for l in out:
        if isinstance(l, tuple):
            model, g, b, d, s, _ = l[1]
            name, m, geo, par = groups[l[1]]
            ps_ = " ".join(f"{k}={v}" for k, v in par.items())
            gs = " ".join(f"{k}={geo[k] / m:.6g}" for k in ("ad", "pd", "as", "ps"))
            mm = f" m={m:g}" if m != 1 else ""
            text_out.append(f"{name} {d} {g} {s} {b} {model} {gs} {ps_}{mm}")
        else:
            text_out.append(l)
    return "\n".join(text_out) + "\n", {"fingers_in": n_in, "instances_out": len(groups)}


def eliminate_floating_nodes(text: str, min_c_f: float = 1e-19) -> tuple[str, dict]:
    """Remove the capacitor-only nodes (fill and other floating pieces, tied to ground by the 1 Tohm Rfloat
    cards of `_rewrite`) by exact node elimination of the capacitance network: a floating node f with
    capacitors C_i to nodes x_i is replaced by C_i C_j / sum(C) between every pair (x_i, x_j) (Gaussian
    elimination of the charge equation; exact above 1 / (2 pi 1 Tohm C), i.e. at every frequency a transient
    sees). Floating nodes are eliminated one after another, smallest degree first; resulting capacitors
    below min_c_f are dropped (their total is returned). Opt-in (run_pex's output is unchanged)."""
    lines = _join_continuations(text)
    floating = {l.split()[1] for l in lines if l.startswith("Rfloat")}
    adj: dict = {}
    keep_lines, cap_total_in = [], 0.0
    for l in lines:
        t = l.split()
        if l.startswith("Rfloat"):
            continue
        if t and t[0][:1].upper() == "C" and (t[1] in floating or t[2] in floating):
            a, b, v = t[1], t[2], _value(t[3])
            cap_total_in += v
            if a == b or v == 0:
                continue
            adj.setdefault(a, {}); adj.setdefault(b, {})
            adj[a][b] = adj[a].get(b, 0.0) + v
            adj[b][a] = adj[b].get(a, 0.0) + v
            continue
        keep_lines.append(l)
    import heapq
    heap = [(len(adj.get(f, {})), f) for f in floating]
    heapq.heapify(heap)
    done = set()
    while heap:
        deg, f = heapq.heappop(heap)
        if f in done:
            continue
        nb = adj.get(f, {})
        if deg != len(nb):
            heapq.heappush(heap, (len(nb), f))
            continue
        done.add(f)
        tot = sum(nb.values())
        items = list(nb.items())
        for x, _ in items:
            adj[x].pop(f, None)
        if tot > 0:
            for i in range(len(items)):
                for j in range(i + 1, len(items)):
                    (x, cx), (y, cy) = items[i], items[j]
                    c = cx * cy / tot
                    adj[x][y] = adj[x].get(y, 0.0) + c
                    adj[y][x] = adj[y].get(x, 0.0) + c
        adj.pop(f, None)
    new, dropped, n = [], 0.0, 0
    seen = set()
    for a, nb in adj.items():
        for b, v in nb.items():
            if (b, a) in seen or a in floating or b in floating:
                continue
            seen.add((a, b))
            if v < min_c_f:
                dropped += v
                continue
            n += 1
            new.append(f"Cfl{n} {a} {b} {v:.6g}")
    end = max(i for i, l in enumerate(keep_lines) if l.lower().startswith(".ends"))
    out = keep_lines[:end] + new + keep_lines[end:]
    return "\n".join(out) + "\n", {"floating_removed": len(floating), "caps_in": cap_total_in, "caps_added": n,
                                   "dropped_f": dropped}
