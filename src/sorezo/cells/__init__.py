"""Registry of cells: one entry per cell drives the CLI, the flows and the tests."""
from __future__ import annotations

from dataclasses import dataclass
from typing import Callable

from ..errors import SorezoError


@dataclass(frozen=True)
class CellEntry:
    name: str
    params_cls: type
    build_circuit: Callable
    run_benches: Callable  # (views: dict[view -> netlist], workdir, corners, form, params, log) -> report views
    # a cell with its own chain (the whole modulator: hierarchical views, tile DRC with density):
    # flow(corners, form, build, log) -> report; views(params, build, layout) -> object with
    # .circuit .sim .cdl .gds .lef
    flow: Callable | None = None
    views: Callable | None = None
    tile: bool = False     # a finished tile: DRC with the density rules


def registry() -> dict[str, CellEntry]:
    from . import resonator
    from ..benches.resonator_flow import run_resonator_benches
    reg = {"resonator": CellEntry("resonator", resonator.ResonatorParams, resonator.build_circuit,
                                  run_resonator_benches)}
    # trim DACs: one circuit (trim_idac.py), three parameter sets (f0, Q, DAC full scale)
    from . import trim_f0, trim_fs, trim_q
    from ..benches.trim_bench import run_trim_benches
    for m in (trim_f0, trim_q, trim_fs):
        name = m.Params().name
        reg[name] = CellEntry(name, m.Params, m.build_circuit, run_trim_benches)
    # input subtractor (Fig. 9) and loop-filter adder (Fig. 3 Sigma)
    from . import adder, subtractor
    from ..benches.adder_flow import run_adder_benches
    from ..benches.subtractor_flow import run_subtractor_benches
    reg["subtractor"] = CellEntry("subtractor", subtractor.SubtractorParams, subtractor.build_circuit,
                                  run_subtractor_benches)
    reg["adder"] = CellEntry("adder", adder.AdderParams, adder.build_circuit, run_adder_benches)
    # quantizer (clocked comparator + SR latch) and the comparator chain before it; the quantizer comes
    # first so that the chain's loop-delay bench finds the quantizer's extracted netlist
    from . import comparator_chain, quantizer
    from ..benches.comparator_chain_flow import run_comparator_chain_benches
    from ..benches.quantizer_flow import run_quantizer_benches
    reg["quantizer"] = CellEntry("quantizer", quantizer.QuantizerParams, quantizer.build_circuit,
                                 run_quantizer_benches)
    reg["comparator_chain"] = CellEntry("comparator_chain", comparator_chain.ComparatorChainParams,
                                        comparator_chain.build_circuit, run_comparator_chain_benches)
    # feedback DAC (1-bit NRZ current steering) with the direct DAC-to-quantizer path (k0)
    from . import dac
    from ..benches.dac_flow import run_dac_benches
    reg["dac"] = CellEntry("dac", dac.DacParams, dac.build_circuit, run_dac_benches)
    # the whole modulator (after every cell: its transients read the calibration codes when present)
    from . import modulator
    from ..benches.modulator_flow import generate_views, run_modulator
    reg["modulator"] = CellEntry(
        "modulator", modulator.ModulatorParams, modulator.build_circuit, None,
        flow=lambda corners, form, build, log: run_modulator(corners, form, build, log),
        views=lambda params, build, layout: generate_views(params, build, layout), tile=True)
    return reg


def get(name: str) -> CellEntry:
    reg = registry()
    if name not in reg:
        raise SorezoError(f"unknown cell {name!r}; known: {', '.join(reg)}")
    return reg[name]
