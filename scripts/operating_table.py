#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# operating_table.py  ·  Vds margin of every MOS of the canceller
# ------------------------------------------------------------------------------

import csv
import re
from pathlib import Path

import furl_front as front

# devices under either bound are switches or idle, not gain or current devices
SWITCH_VDS = 0.05
OFF_IDS = 1e-9
PARAMETERS = ("vds", "vdss", "vsat", "ids")

# one slot: the hold samples for two cycles, then three cycles of auto-zero end in one of amplify
SAMPLE_FALL_NS = 200
AZ_FALL_NS = 500
PHASES = {"auto_zero": AZ_FALL_NS - 10, "amplify": AZ_FALL_NS + 90}


class TableError(ValueError):
    pass


def subcircuits(text):
    """{name: [(instance, model or subcircuit)]} of a SPICE text, continuation lines joined."""
    found, current = {}, None
    for line in text.replace("\n+", " ").splitlines():
        words = re.sub(r"\s+(\$\s|;).*", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = found.setdefault(words[1].lower(), [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            current.append((keyword, positional[-1].lower()))
    return found


def mos_paths(cells, top, prefix):
    """Instance paths of every sg13 MOS below top, as ngspice names their OSDI devices."""
    for instance, master in cells.get(top, []):
        if master in ("sg13_lv_nmos", "sg13_lv_pmos"):
            yield f"n.{prefix}.{instance}.n{master}"
        elif master in cells:
            yield from mos_paths(cells, master, f"{prefix}.{instance}")


def parse(text, names, tag="row"):
    """{device: {parameter: value}} from the tagged rows that the deck echoed."""
    rows = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        if len(words) != 2 + len(PARAMETERS):
            raise TableError(f"garbled row: {line!r}")
        try:
            rows[names[int(words[1])]] = dict(zip(PARAMETERS, map(float, words[2:])))
        except (ValueError, IndexError):
            raise TableError(f"garbled row: {line!r}") from None
    if len(rows) != len(names):
        raise TableError(f"{len(names) - len(rows)} of {len(names)} devices gave no row")
    return rows


def role_of(values):
    if abs(values["ids"]) < OFF_IDS:
        return "off"
    return "switch" if abs(values["vds"]) < SWITCH_VDS else "active"


def block(name):
    parts = name.split(".")
    return parts[2] if len(parts) > 3 and parts[1] == "xfurl" else "bench"


def main():
    text = Path(front.signoff_file("SIGNOFF_NETLIST")).read_text() + (front.ROOT / "netlist" / "furl_canceller.spice").read_text()
    stdcell = Path(front.os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"))
    names = list(mos_paths(subcircuits(text + stdcell.read_text()), "furl_canceller", "xfurl"))
    if not names:
        raise TableError("no MOS found below furl_canceller")

    # cap 100, DAC 128, TX at rest, one slot of the logic
    # The hold tracks the detector for two cycles and then holds, as after a decision, so
    # that the preamplifier sees its working input in both phases rather than a floating one.
    vdd = front.supply()
    logic = [f"Vsa SA 0 pwl(0 {vdd:g} {SAMPLE_FALL_NS}n {vdd:g} {SAMPLE_FALL_NS + 1}n 0)",
             f"Vaz AZ 0 pwl(0 {vdd:g} {AZ_FALL_NS}n {vdd:g} {AZ_FALL_NS + 1}n 0)", "Vst ST 0 0"]
    control = []
    for phase, stop in PHASES.items():
        control += ["destroy all", f"tran 1n {stop}n 0 1n", "let idd = -i(Vdd)[length(i(Vdd)) - 1]*1e3",
                    f'echo "idd_{phase}_ma = $&idd"']
        for index, name in enumerate(names):
            control += [f"let p{n} = @{name}[{parameter}]" for n, parameter in enumerate(PARAMETERS)]
            control.append(f'echo "{phase} {index} ' + " ".join(f"$&p{n}" for n in range(len(PARAMETERS))) + '"')
    stimulus = ["Vtx TXE 0 0", "Rtx TXE T 100", "Rant A 0 50"]
    output = front.run(front.canceller("* operating points", stimulus, control, cap=100, dac=128, logic=logic),
                       "operating")
    tables = {phase: parse(output, names, phase) for phase in PHASES}

    with open(front.output_folder() / "operating.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["device", "block", "phase", "vds_v", "vdsat_v", "margin_v", "ids_a", "role"])
        for phase, rows in tables.items():
            for name, values in rows.items():
                writer.writerow([name, block(name), phase, f"{values['vds']:.4f}", f"{values['vdss']:.4f}",
                                 f"{values['vsat']:.4f}", f"{values['ids']:.3e}", role_of(values)])

    print(f"devices = {len(names)}")
    for phase, rows in tables.items():
        active = [values["vsat"] for values in rows.values() if role_of(values) == "active"]
        print(f"active_devices_{phase} = {len(active)}")
        print(f"least_margin_{phase}_mv = {min(active) * 1e3:.1f}")
        idle = re.search(rf"idd_{phase}_ma = (\S+)", output)
        if not idle:
            raise TableError(f"no supply current in the {phase} phase")
        print(f"idd_{phase}_ma = {float(idle[1]):.4f}")


if __name__ == "__main__":
    front.guarded(main)
