"""Runs ngspice decks for the command benches inside signoff's run folder."""

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
ERROR_PATTERNS = re.compile(
    r"^\s*(error|fatal)|timestep too small|simulation interrupted|doanalyses|"
    r"no such vector|could not find|unknown subckt|unknown model|aborted",
    re.IGNORECASE | re.MULTILINE)
FIGURE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def spiceinit_text():
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = osdi / name
        if not path.is_file():
            raise MeasurementError(f"{path}: missing")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


@dataclass
class Run:
    """One corner or sample as signoff hands it to a command bench."""
    header: Path
    netlist: Path
    folder: Path
    corner: str
    temp: float
    vdd: float

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                     "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"not started by signoff: {', '.join(missing)} unset")
        run = cls(header=Path(os.environ["SIGNOFF_HEADER"]),
                  netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                  folder=Path(os.environ["SIGNOFF_DIR"]),
                  corner=os.environ["SIGNOFF_CORNER"],
                  temp=float(os.environ["SIGNOFF_TEMP"]),
                  vdd=float(os.environ["SIGNOFF_VDD"]))
        for path in (run.header, run.netlist):
            if not path.is_file():
                raise MeasurementError(f"{path}: missing")
        (run.folder / ".spiceinit").write_text(spiceinit_text())
        return run

    def netlist_kind(self):
        """'extracted core' when signoff handed Magic's extraction of iq_core, else 'schematic'."""
        text = self.netlist.read_text()
        return "extracted core" if "iq_core, extracted by Magic" in text else "schematic"

    def header_at(self, temp):
        """The corner's header with its temperature replaced, for trim at test temperature."""
        text = self.header.read_text()
        text, count = re.subn(r"^\.temp\s+\S+", f".temp {temp:g}", text, flags=re.MULTILINE)
        if count != 1:
            raise MeasurementError(f"{self.header}: expected one .temp line, found {count}")
        path = self.folder / f"header_{temp:g}C.spice"
        path.write_text(text)
        return path

    def simulate(self, name, body, parents=(), header=None):
        """Write and run one deck; return its log. Any ngspice error raises."""
        lines = [f"{name} at {self.corner}",
                 f".include {header or self.header}",
                 f".include {self.netlist}"]
        lines += [f".include {ROOT / 'cells' / (parent + '.spice')}" for parent in parents]
        deck = self.folder / f"{name}.sp"
        deck.write_text("\n".join(lines) + "\n" + body.strip() + "\n.end\n")
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder,
                                    stdout=stream, stderr=subprocess.STDOUT)
        text = log.read_text()
        problem = ERROR_PATTERNS.search(text)
        if result.returncode != 0 or problem:
            detail = problem.group(0) if problem else f"exit code {result.returncode}"
            raise MeasurementError(f"{deck.name}: ngspice failed ({detail}); see {log}")
        return text


def figures(log_text):
    """Values printed as 'name = number' by a deck's echo lines."""
    values = {}
    for name, value in FIGURE.findall(log_text):
        try:
            values[name] = float(value)
        except ValueError:
            continue
    return values
