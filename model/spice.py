import os
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model import measure

ROOT = Path(__file__).resolve().parent.parent

# Same settings as signoff's own decks; the kit needs the HSPICE compatibility mode
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

# A failed operating point falls back to a transient from a cold start, which on the whole
# loop runs 10 us of oscillating circuit. We cap it at 2 ns so that such a deck fails in seconds.
OPTRAN = "optran 1 1 1 100p 2n 0"

# A DC sweep finds an operating point at every step. In the loop bench's pump sweeps at ff
# (b1cc147, schematic) gmin stepping failed at each of the 111 steps and source stepping then
# found the point. A sweep therefore skips gmin stepping, which gave the same currents within
# 1.5 nA of 194 uA in 27 s instead of about 4 minutes.
SWEEP_OPTRAN = "optran 1 0 1 100p 2n 0"

# ngspice prints this once it has read SPICEINIT's ngbehavior=hsa; a run without it is refused
SPICEINIT_READ = "Compatibility modes selected: hs a"
FAILURES = ("simulation(s) aborted", "Error", "error:", "Timestep too small", "singular matrix")


class SimulationError(RuntimeError):
    pass


def side_by_side(most):
    """How many runs a bench starts at once: at most most, and a quarter of the cores it may use.

    signoff already keeps every core busy with one bench run each, so a bench that starts more
    runs of its own only queues them, and on two cores it runs them one after another.
    """
    return max(1, min(most, len(os.sched_getaffinity(0)) // 4))


@dataclass
class Corner:
    header: str
    netlist: str
    folder: Path
    vdd: float
    name: str = "?"
    temp: float = 27.0


def corner_from_environment():
    try:
        folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
        return Corner(header=os.environ["SIGNOFF_HEADER"], netlist=os.environ["SIGNOFF_NETLIST"],
                      folder=folder, vdd=float(os.environ["SIGNOFF_VDD"]),
                      name=os.environ.get("SIGNOFF_CORNER", "?"), temp=float(os.environ.get("SIGNOFF_TEMP", 27)))
    except KeyError as missing:
        raise SimulationError(f"{missing} is not set; run under signoff") from None


def write_spiceinit(folder):
    """Put SPICEINIT into folder/.spiceinit unless it is there already.

    Benches start ngspice runs side by side in one folder. Rewriting the file in place for each
    run truncated it while another run was starting, and that run read no .spiceinit: its log
    had no compatibility mode and none of the kit's SCALE options, and the model bench's vctl step
    run at tt in the clean-clone CI run of 33f0d83 came out 11 MHz below its held twin before the
    step (one run in each of the clean-clone CI runs of 7e62a8c and 33f0d83). A missing or
    different file is replaced whole, by a rename, so no run can see it half written.
    """
    path = folder / ".spiceinit"
    if path.exists() and path.read_text() == SPICEINIT:
        return
    scratch = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    scratch.write_text(SPICEINIT)
    os.replace(scratch, path)


def run_deck(corner, name, body, control, minutes, top=False, options="method=trap"):
    """Write NAME.sp around body and the control lines, run ngspice on one thread, return the log.

    The run is killed after the given minutes, and any error in the log fails it.
    """
    folder = corner.folder
    includes = [corner.header, corner.netlist]
    if top:
        includes.append(str(ROOT / "cells" / "escort_top.spice"))
    sweep = any(line.split()[:1] == ["dc"] for line in control)
    deck = "\n".join([f"* escort-lc {name}", *(f".include {path}" for path in includes), body,
                      f".options {options}", ".control", "set num_threads=1", SWEEP_OPTRAN if sweep else OPTRAN,
                      *control,
                      "quit 0", ".endc", ".end", ""])
    deck_file = folder / f"{name}.sp"
    log_file = folder / f"{name}.log"
    deck_file.write_text(deck)
    write_spiceinit(folder)
    try:
        with open(log_file, "w") as log:
            result = subprocess.run(["ngspice", "-b", str(deck_file)], stdout=log, stderr=subprocess.STDOUT,
                                    cwd=folder, timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran over {minutes} minutes on {deck_file}") from None
    text = log_file.read_text(errors="replace")
    if SPICEINIT_READ not in text:
        raise SimulationError(f"ngspice did not read {folder / '.spiceinit'} for {deck_file} (no "
                              f"'{SPICEINIT_READ}' in its log); see {log_file}")
    failed = [word for word in FAILURES if word in text]
    if result.returncode != 0 or failed:
        raise SimulationError(f"ngspice failed on {deck_file} ({', '.join(failed) or result.returncode}); "
                              f"see {log_file}")
    return text


def transient(corner, name, body, vectors, stop, step="5p", start=0.0, minutes=10, top=False,
              options="method=trap", uic=False):
    """One transient that saves only the given vectors; returns (t, columns) with repeated times dropped."""
    data = corner.folder / f"{name}.txt"
    if data.exists():
        data.unlink()
    control = [f"save {' '.join(vectors)}",
               f"tran {step} {stop:.6e} {start:.6e} {step}{' uic' if uic else ''}",
               f"wrdata {data} {' '.join(vectors)}"]
    run_deck(corner, name, body, control, minutes, top=top, options=options)
    if not data.exists():
        raise SimulationError(f"ngspice wrote no data for {name}")
    t, columns = measure.read_wrdata(data)
    keep = np.concatenate(([True], np.diff(t) > 0))
    return t[keep], [column[keep] for column in columns]


def code_sources(prefix, code, vdd):
    """Static bank code bits, prefix0 to prefix3."""
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(4))
