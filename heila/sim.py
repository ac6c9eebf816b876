"""ngspice runs on the SG13G2 kit"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
ROOT = Path(__file__).resolve().parent.parent

LIMITS = ROOT / "signoff" / "heila.limits.toml"


def read_corners(path=LIMITS):
    """The corners of the locked limits, each with its process, supply, temperature and passives."""
    try:
        with open(path, "rb") as stream:
            corners = tomllib.load(stream)["corner"]
    except (OSError, tomllib.TOMLDecodeError, KeyError) as exc:
        raise SimulationError(f"no corners in {path}: {exc}") from exc
    table = {}
    for corner in corners:
        try:
            table[corner["name"]] = dict(process=corner["process"], vdd=corner["vdd"],
                                         temp=corner["temp"], res=corner.get("res", "typ"),
                                         cap=corner.get("cap", "typ"), hbt=corner.get("hbt", "typ"))
        except KeyError as exc:
            raise SimulationError(f"{path}: corner without {exc.args[0]}") from exc
    return table


OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

NUMBER = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


CORNERS = read_corners()


def header(corner="tt", mismatch=False, seed=1, vdd=None, temp=None):
    """Model and corner lines, the same as signoff's header."""
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}")
    c = CORNERS[corner]
    models = KIT / "models"
    tail = "_mismatch" if mismatch else ""
    lines = [
        f"* {corner}",
        f".lib {models}/cornerMOSlv.lib mos_{c['process']}{tail}",
        f".lib {models}/cornerMOShv.lib mos_{c['process']}{tail}",
        f".lib {models}/cornerRES.lib res_{c['res']}{tail}",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}{tail}",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}{tail}",
        f".lib {models}/cornerDIO.lib dio_{c['process']}",
        f".option seed={seed}",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd'] if vdd is None else vdd}",
    ]
    return "\n".join(lines) + "\n"


def write_spiceinit(folder):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {KIT / 'osdi' / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    Path(folder, ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", timeout=1200):
    """Run one deck in batch mode and return its log text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(
            ["ngspice", "-b", path.name], cwd=folder, capture_output=True,
            text=True, timeout=timeout)
    except FileNotFoundError as exc:
        raise SimulationError("ngspice is not installed") from exc
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"{path} timed out after {timeout} s") from exc
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"^\s*Error|fatal", log, re.M | re.I):
        raise SimulationError(f"ngspice failed on {path}, see {name}.log")
    return log


def figures(log):
    """Every 'name = number' line of a log, last one wins."""
    found = {}
    for line in log.splitlines():
        match = NUMBER.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as exc:
                raise SimulationError(f"unreadable figure line: {line!r}") from exc
    return found


FREE_NETS = ("v(in)", "v(out)", "v(adc)")


def state_lines(text, keyword=".nodeset"):
    """Turn wrnodev's .ic lines into .nodeset or .ic lines for the macro's inner nets."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        match = re.match(r"^\.ic\s+(v\([^)]+\))\s*=\s*([-+0-9.eE]+)\s*$", line)
        if not match:
            raise SimulationError(f"unreadable saved state line: {line!r}")
        # keep the macro's nets, since the bench's other nets are driven by sources
        if "." in match.group(1) or match.group(1) in FREE_NETS:
            lines.append(f"{keyword} {match.group(1)}={match.group(2)}")
    if not lines:
        raise SimulationError("saved state holds no node of the macro")
    return "\n".join(lines) + "\n"


def converged(log):
    """The operating point came from Newton or gmin stepping, not from the transient fallback."""
    return not re.search(r"source stepping failed|Transient op started", log)


def include_cells(*names):
    """Include lines for the project's own subcircuits."""
    return "".join(f".include {ROOT / 'spice' / (name + '.spice')}\n" for name in names)
