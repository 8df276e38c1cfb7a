"""Deck writing, ngspice runs and waveform reading for the block benches."""

import os
import re
import subprocess
import threading
from pathlib import Path

import numpy as np

OSDI = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/models/osdi/bsimcmg.osdi")
ROOT = Path(__file__).resolve().parents[2]

# Wire load on every local net. Not scaled with cscale; make wires2x sets 0.30 fF.
CWIRE_DEFAULT = "0.15f"


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that signoff hands a command bench, read from its environment."""

    def __init__(self, env=None):
        env = os.environ if env is None else env
        try:
            self.header = env["SIGNOFF_HEADER"]
            self.netlist = env["SIGNOFF_NETLIST"]
            self.dir = Path(env["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SimulationError(f"not run by signoff: {missing.args[0]} is not set")
        self.name = env.get("SIGNOFF_CORNER", "")
        self.process = env.get("SIGNOFF_PROCESS", "")
        self.vdd = float(env["SIGNOFF_VDD"])
        self.temp = float(env["SIGNOFF_TEMP"])
        self.rscale = float(env.get("SIGNOFF_RSCALE", "1"))
        self.cscale = float(env.get("SIGNOFF_CSCALE", "1"))
        seed = env.get("SIGNOFF_SEED", "")
        self.seed = int(seed) if seed else None
        self.cwire = env.get("CWIRE", CWIRE_DEFAULT)
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise SimulationError(f"missing file from signoff: {path}")


def write_spiceinit(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = f"set num_threads=1\nosdi {OSDI}\n"
    path = folder / ".spiceinit"
    # Runs side by side in one folder read this file as it is written, so it is replaced whole, and only when it
    # differs.
    if path.is_file() and path.read_text() == text:
        return
    spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    spare.write_text(text)
    os.replace(spare, path)


def deck(corner, title, body, netlist=None, shunt=True):
    """A whole deck: the corner's header, the cells, the wire load, then the bench body."""
    netlist = netlist or corner.netlist
    return (
        f"* {title}\n"
        f".include {corner.header}\n"
        f".include {netlist}\n"
        f".param cwire={corner.cwire}\n"
        # 1 GOhm from every node to ground (under 1 nA a node). At ff and -40 C the divider's operating
        # point is not found without it, but the converter's ring decks at tt lose theirs with it.
        + (".option rshunt=1e9\n" if shunt else "")
        + f"{body.rstrip()}\n"
        ".end\n"
    )


ERROR_PATTERNS = [
    re.compile(r"^\s*Error", re.I | re.M),
    re.compile(r"simulation\(s\) aborted", re.I),
    re.compile(r"doAnalyses: .*", re.I),
    re.compile(r"Timestep too small", re.I),
    re.compile(r"could not find a valid modelname", re.I),
    re.compile(r"unknown subckt", re.I),
    re.compile(r"Unable to open input file", re.I),
    re.compile(r"mismatched XSPICE/co-simulator", re.I),
]


def run(corner_or_dir, name, text, done_marker="ILCM_RUN_DONE"):
    """Run one deck in batch mode and return its log text.

    ASAP7 aborts can leave exit code 0, so the deck's control block must echo done_marker as
    its last step and the log is searched for errors as well.
    """
    folder = Path(getattr(corner_or_dir, "dir", corner_or_dir))
    write_spiceinit(folder)
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(text)
    # a run off its bench's longest chain goes at a lower priority (corner.niceness)
    niceness = int(getattr(corner_or_dir, "niceness", 0))
    command = ["ngspice", "-b", deck_path.name]
    if niceness:
        command = ["nice", "-n", str(niceness), *command]
    with open(log_path, "w") as log:
        code = subprocess.call(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log_text = log_path.read_text(errors="replace")
    if code != 0:
        raise SimulationError(f"ngspice exited {code} on {deck_path}; see {log_path}")
    for pattern in ERROR_PATTERNS:
        hit = pattern.search(log_text)
        if hit:
            raise SimulationError(f"{deck_path}: '{hit.group(0).strip()}' in {log_path}")
    if done_marker and done_marker not in log_text:
        raise SimulationError(f"{deck_path} did not reach its end; see {log_path}")
    return log_text


def control(*lines, done_marker="ILCM_RUN_DONE"):
    """A .control block that ends by echoing the marker that run() looks for."""
    body = "\n".join(lines)
    return f".control\nset wr_singlescale\nset wr_vecnames\noption numdgt=9\n{body}\necho {done_marker}\n.endc\n"


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into named arrays."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"missing waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimulationError(f"waveform file {path} is empty")
    names = lines[0].split()
    if any(_is_number(name) for name in names):
        raise SimulationError(f"garbled waveform file {path}: its first line holds numbers, not vector names")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as bad:
        raise SimulationError(f"garbled waveform file {path}: {bad}")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"garbled waveform file {path}: non-finite values")
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimulationError(f"garbled waveform file {path}: {data.shape} for {len(names)} names")
    return {name: data[:, i] for i, name in enumerate(names)}


# Mismatch: delvtrand on every device, sigma 20 mV / sqrt(nfin); 0.5% sigma on the interpolator resistors.
VT_SIGMA_ONE_FIN = 0.020
R_SIGMA = 0.005
DEVICE_LINE = re.compile(r"^([NM]\S*\s.*?\bnfin\s*=\s*)(\d+)(.*)$", re.I)
RESISTOR_LINE = re.compile(r"^(R\S*)\s+(\S+)\s+(\S+)\s+(.+)$", re.I)


def _split_comment(line):
    """Split ' $ reason' off a device line: ngspice ignores anything written after it."""
    at = line.find(" $")
    return (line, "") if at < 0 else (line[:at], line[at:])


def apply_mismatch(netlist_text, seed, resistors=("R1", "R2", "R3", "R4"), in_subckts=("s2d",), thresholds=True):
    """Return the netlist with a fixed-seed random threshold shift on every device (unless thresholds is False).

    The interpolator resistors (by name, inside in_subckts only, because the kit cells' parasitic
    resistors carry the same names) get a 0.5% sigma relative error. The same seed always gives
    the same sample.
    """
    rng = np.random.default_rng(seed)
    wanted = {name.upper() for name in resistors}
    out = []
    current = None
    for line in netlist_text.splitlines():
        low = line.strip().lower()
        if low.startswith(".subckt"):
            current = line.split()[1]
        elif low.startswith(".ends"):
            current = None
        body, comment = _split_comment(line)
        device = DEVICE_LINE.match(body)
        resistor = RESISTOR_LINE.match(body)
        if device and thresholds and "delvtrand" not in low:
            nfin = int(device.group(2))
            shift = rng.normal(0.0, VT_SIGMA_ONE_FIN / np.sqrt(nfin))
            line = f"{body.rstrip()} delvtrand={shift:.6g}{comment}"
        elif resistor and resistor.group(1).upper() in wanted and (in_subckts is None or current in in_subckts):
            error = rng.normal(0.0, R_SIGMA)
            value = resistor.group(4).strip()
            if value.startswith("{") and value.endswith("}"):
                value = value[1:-1]
            line = (f"{resistor.group(1)} {resistor.group(2)} {resistor.group(3)} "
                    f"{{({value})*{1 + error:.8f}}}{comment}")
        out.append(line)
    return "\n".join(out) + "\n"


def mismatched_netlist(corner, seed, **options):
    path = corner.dir / f"cells_seed{seed}.spice"
    path.write_text(apply_mismatch(Path(corner.netlist).read_text(), seed, **options))
    return str(path)


def print_figure(name, value):
    """signoff reads 'name = number' in the unit its row names."""
    if value is None or not np.isfinite(value):
        raise SimulationError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}", flush=True)


KIT_NETLIST = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "asap7/netlist/asap7sc7p5t_28_L.sp")


def kit_cells(corner, names):
    """The kit's own netlists of cells that the parents (core.sp, divider.sp) place directly.

    Cells already in the corner's netlist are left out. Devices are renamed from M to N and lose
    their W (the fin count sets it) for the OSDI models, as signoff does for the cells it includes.
    """
    present = Path(corner.netlist).read_text().lower()
    wanted = [name for name in names if f".subckt {name.lower()} " not in present]
    path = corner.dir / "kit_cells.spice"
    if not wanted:
        path.write_text("* kit cells: all present in the cell netlist\n")
        return str(path)
    blocks, current, lines = {}, None, Path(KIT_NETLIST).read_text().splitlines()
    for line in lines:
        low = line.lower()
        if low.startswith(".subckt"):
            current = line.split()[1]
            blocks[current] = [line]
        elif current:
            if line[:1] in ("M", "m"):
                line = "N" + re.sub(r"\s[wW]=\S+", "", line)
            blocks[current].append(line)
            if low.startswith(".ends"):
                current = None
    out = []
    for name in wanted:
        if name not in blocks:
            raise SimulationError(f"kit cell {name} is not in {KIT_NETLIST}")
        for part in sorted(block for block in blocks if block.startswith(f"PM_{name}%")):
            out.extend(blocks[part])
        out.extend(blocks[name])
    path.write_text("* kit cells placed by the parents, from the kit netlist\n" + "\n".join(out) + "\n")
    return str(path)
