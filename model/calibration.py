#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibration.py  ·  replayed calibration of one corner and sample
# ------------------------------------------------------------------------------

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT / "scripts"), str(ROOT / "model")]

import characterise
import furl_front as front
import furl_model as model
import logic_bench


def cpu_s():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def seed():
    return model.seed_of(os.environ.get("SIGNOFF_SEED"))


def model_canceller():
    """Characterise the blocks at this corner and sample, and build the model on them."""
    return model.Canceller(characterise.characterise(model.CARRIERS_HZ))


def calibrate(canceller, carrier, sample, folder):
    """Replay the search against the model at one carrier; the codes, cycles and trace where DONE rises."""
    mhz = round(carrier / 1e6)
    plant = canceller.plant_folder(carrier, folder / f"plant_{mhz}", sample)
    try:
        result = logic_bench.replay(plant, folder / f"replay_{mhz}")
    except logic_bench.BenchError as error:
        raise front.SimulationError(f"replay at {mhz} MHz: {error}") from None
    rejection = canceller.rejection_db(carrier)
    result["rejection_db"] = float(rejection[result["cap"], result["dac"]])
    result["trace_db"] = [(cycle, cap, dac, float(rejection[cap, dac])) for cycle, cap, dac in result["trace"]]
    return result


def calibrate_carriers(canceller, sample, folder):
    return {carrier: calibrate(canceller, carrier, sample, folder) for carrier in model.CARRIERS_HZ}


def write_trace(path, result):
    lines = ["cycle,cap,dac,rejection_db"]
    lines += [f"{cycle},{cap},{dac},{rejection:.3f}" for cycle, cap, dac, rejection in result["trace_db"]]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = front.output_folder()
    sample = seed()

    spent = cpu_s()
    canceller = model_canceller()
    characterised = cpu_s() - spent
    results = calibrate_carriers(canceller, sample, folder)
    replayed = cpu_s() - spent - characterised

    for item, seconds in canceller.blocks.cpu_s.items():
        print(f"characterise_{item}_cpu_s = {seconds:.2f}")
    print(f"decision_noise_uv = {canceller.decision_noise_v() * 1e6:.2f}")
    print(f"comparator_offset_uv = {canceller.blocks.comparator_offset_v * 1e6:.2f}")
    print(f"hold_pedestal_uv = {canceller.blocks.hold_pedestal_v * 1e6:.2f}")
    for carrier, result in results.items():
        mhz = round(carrier / 1e6)
        best = canceller.best_codes(carrier)
        write_trace(folder / f"calibration_{mhz}.csv", result)
        print(f"cap_{mhz} = {result['cap']}")
        print(f"dac_{mhz} = {result['dac']}")
        print(f"cycles_{mhz} = {result['cycles']}")
        print(f"rejection_{mhz}_db = {result['rejection_db']:.3f}")
        print(f"best_cap_{mhz} = {best[0]}")
        print(f"best_dac_{mhz} = {best[1]}")
        print(f"best_{mhz}_db = {float(canceller.rejection_db(carrier)[best]):.3f}")
        print(f"dac_step_{mhz}_pct = {canceller.conductance_step_pct(carrier):.3f}")
        print(f"cap_spread_{mhz}_lsb = {canceller.cap_spread_lsb(carrier):.3f}")
    print(f"characterise_cpu_s = {characterised:.1f}")
    print(f"replay_cpu_s = {replayed:.1f}")
    print(f"rejection_db = {min(result['rejection_db'] for result in results.values()):.3f}")
    print(f"cycles = {max(result['cycles'] for result in results.values())}")


if __name__ == "__main__":
    front.guarded(main)
