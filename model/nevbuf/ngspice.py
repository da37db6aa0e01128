"""ngspice runs of command benches"""

import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

# Same behaviour as the sign-off command's own decks: the kit needs hsa and no model check
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# ngspice ends most failed runs with status 0, so its log is searched as well
FAILURE_MARKS = ("error:", "fatal", "aborted", "doanalyses: ", "simulation interrupted",
                 "timestep too small", "no such vector", "singular matrix")


class SimulationError(RuntimeError):
    pass


@dataclass
class Setup:
    """Where a command bench runs and what it includes."""
    folder: Path
    header: Path
    netlist: Path
    root: Path
    corner: str
    vdd: float
    temp: float

    @classmethod
    def from_environment(cls) -> "Setup":
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
                   if not os.environ.get(name)]
        if missing:
            raise SimulationError(f"not run by the sign-off command: {', '.join(missing)} unset")
        return cls(folder=Path(os.environ["SIGNOFF_DIR"]),
                   header=Path(os.environ["SIGNOFF_HEADER"]),
                   netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                   root=Path.cwd(),
                   corner=os.environ.get("SIGNOFF_CORNER", ""),
                   vdd=float(os.environ["SIGNOFF_VDD"]),
                   temp=float(os.environ["SIGNOFF_TEMP"]))

    def includes(self) -> str:
        """Lines that bring in the models, the cells and the macro's own levels."""
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {self.root / 'circuits' / 'nevbuf_analog.spice'}",
        ])


def bench_deck(setup: Setup, path: Path) -> str:
    """A plain deck of benches/ with its own models and cells swapped for the setup's.

    The deck's vdd parameter is dropped, because the header sets it for the corner.
    """
    lines = path.read_text().splitlines()
    kept = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() in (".lib", ".include"):
            continue
        if words and words[0].lower() == ".param":
            words = [w for w in words if not w.lower().startswith("vdd=")]
            if len(words) == 1:
                continue
            line = " ".join(words)
        kept.append(line)
    return "\n".join([lines[0], setup.includes(), *kept]) + "\n"


def run(deck: str, name: str, folder: Path) -> str:
    """Write DECK as NAME.sp in FOLDER, run ngspice in batch there and return its log."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    print(f"ngspice: running {path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    lowered = log.lower()
    if result.returncode != 0:
        raise SimulationError(f"{path} ended with status {result.returncode}, see {log_path}")
    for mark in FAILURE_MARKS:
        if mark in lowered:
            raise SimulationError(f"{path}: '{mark}' in {log_path}")
    return log
