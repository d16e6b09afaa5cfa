# ngspice runs of nair_core, extracted or schematic

import argparse
import dataclasses
import hashlib
import math
import os
import queue
import re
import subprocess
import threading
import tomllib
from pathlib import Path

import numpy as np

from nair.boxtc import read_sweep, temperature_grid

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/nair.limits.toml"
CONFIG = ROOT / "signoff/nair.toml"
SCHEMATIC = ROOT / "circuits/nair_core.sp"
EXTRACTED = ROOT / "build/extracted/nair_core_selft0.spice"
KIT = "ihp-sg13g2"
CODE_MAX = 15
LOAD_FARADS = 2e-12

# load current source of each output in the pipe deck
LOAD_SOURCES = {"vref": "iload", "vref2": "iload2"}
OUTPUT_NAMES = {"vref": "VREF", "vref2": "VREF2"}

# window of each output in which the reference is taken as running
LIVE_WINDOWS = {"vref": (0.8, 1.4), "vref2": (0.3, 0.7)}

# figures of the records
FIGURE_SIZE = (6, 4)
DPI = 100

# The machine is shared, so no more than two ngspice processes run at once.
SLOTS = threading.BoundedSemaphore(2)

ERROR = re.compile(r"(?im)^[ \t]*(error|fatal)\b|error:|simulation\(s\) aborted|no such vector|timestep too small|"
                   r"unable to open|could not find|unknown (model|subckt|device)|is not a valid|^\s*undefined|too (few|many) parameters")


class SimulationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def describe(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C, res {self.res}, cap {self.cap}, hbt {self.hbt}"


def load_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise SimulationError(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as error:
        raise SimulationError(f"{path} is not valid TOML: {error}") from None


def corners(path=LIMITS):
    """The corners of the limits file, by name, in file order."""
    found = {}
    for entry in load_toml(path).get("corner", []):
        try:
            corner = Corner(name=entry["name"], process=entry["process"], vdd=float(entry["vdd"]), temp=float(entry["temp"]),
                            **{key: entry[key] for key in ("res", "cap", "hbt") if key in entry})
        except KeyError as missing:
            raise SimulationError(f"{path}: a corner has no {missing}") from None
        found[corner.name] = corner
    if not found:
        raise SimulationError(f"{path} names no corner")
    return found


def chosen_corners(names=None, path=LIMITS):
    """The corners named, in the order given, or every corner of the limits file."""
    available = corners(path)
    names = names or list(available)
    unknown = [name for name in names if name not in available]
    if unknown:
        raise SimulationError(f"no corner named {', '.join(unknown)} in {path}")
    return [available[name] for name in names]


def spice_options(path=CONFIG):
    options = load_toml(path).get("spice", {}).get("options")
    if not options:
        raise SimulationError(f"{path} has no [spice] options")
    return options


def circuits_digest():
    """Start of the sha256 over the names and contents of the circuit files."""
    digest = hashlib.sha256()
    for path in sorted(SCHEMATIC.parent.glob("*.sp")):
        digest.update(path.name.encode() + b"\0" + path.read_bytes())
    return digest.hexdigest()[:12]


def commit():
    """Short name of the work tree's commit."""
    try:
        return subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise SimulationError("git can't name the commit of the tree") from None


def circuit_revision():
    """Commit of the work tree and a digest of the circuit files as they were read."""
    try:
        revision = commit()
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits"], cwd=ROOT, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (SimulationError, OSError, subprocess.CalledProcessError):
        revision, changed = "unknown", ""
    return f"{revision}{' with circuits/ changed' if changed else ''}, circuits sha256 {circuits_digest()}"


def tree_state():
    """'clean tree' when git sees no change to tracked or untracked files, else what it sees."""
    try:
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.splitlines()
    except (OSError, subprocess.CalledProcessError):
        raise SimulationError("git can't tell whether the tree is clean") from None
    if not changed:
        return "clean tree"
    return f"tree with {len(changed)} uncommitted change{'s' if len(changed) > 1 else ''}"


def netlist_label(netlist):
    """What the netlist is, from where it lies and its title line."""
    netlist = Path(netlist).resolve()
    try:
        title = netlist.read_text(errors="replace").split("\n", 1)[0]
    except FileNotFoundError:
        raise SimulationError(f"{netlist} does not exist") from None
    if netlist == SCHEMATIC.resolve():
        return "schematic"
    if "extracted" in title.lower():
        return "extracted layout"
    raise SimulationError(f"{netlist} is neither the schematic nor an extracted netlist (title {title!r})")


def netlist_digest(netlist):
    try:
        return hashlib.sha256(Path(netlist).read_bytes()).hexdigest()[:12]
    except FileNotFoundError:
        raise SimulationError(f"{netlist} does not exist") from None


def shown_path(path):
    path = Path(path)
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def run_name(label, revision, state, digest):
    """The run as a figure's title names it."""
    return f"{label}, netlist sha256 {digest}, commit {revision}, {state}"


def frequency_text(hertz):
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if hertz >= scale:
            return f"{hertz / scale:g} {unit}"
    return f"{hertz:g} Hz"


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


def save(pyplot, fig, path, colours=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=DPI, pil_kwargs={"optimize": True})
    pyplot.close(fig)

    # Dense antialiased curves hold thousands of colours, so such a figure is cut down to a
    # palette to keep the file small.
    if colours:
        from PIL import Image
        with Image.open(path) as image:
            reduced = image.convert("RGB").quantize(colours)
        reduced.save(path, optimize=True)
    return path.stat().st_size


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set, so the kit's models can't be found")
    folder = Path(root, KIT)
    if not folder.is_dir():
        raise SimulationError(f"{folder} does not exist")
    return folder


def header(corner, options=None, seed=1):
    """Model libraries, options, temperature and supply, as signoff writes them for a corner."""
    models = pdk_root() / "libs.tech/ngspice/models"
    options = spice_options() if options is None else options
    return "\n".join([
        f"* run at {corner.describe()}",
        f".lib {models}/cornerMOSlv.lib mos_{corner.process}",
        f".lib {models}/cornerMOShv.lib mos_{corner.process}",
        f".lib {models}/cornerRES.lib res_{corner.res}",
        f".lib {models}/cornerCAP.lib cap_{corner.cap}",
        f".lib {models}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {models}/cornerDIO.lib dio_{corner.process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".option seed={seed} {options}",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ])


def kit_init(folder):
    """Write a .spiceinit that loads the kit's compact models, and return its folder."""
    osdi = sorted((pdk_root() / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SimulationError(f"no OSDI models in {pdk_root()}/libs.tech/ngspice/osdi")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"] + [f"osdi {path}" for path in osdi]

    # Runs that share the folder start while this is written, so the file is replaced in one
    # step. A half-written file would load only some of the models.
    spare = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
    spare.write_text("\n".join(lines) + "\n")
    os.replace(spare, folder / ".spiceinit")
    return folder


def first_error(text):
    found = ERROR.search(text)
    if not found:
        return None
    start = text.rfind("\n", 0, found.start()) + 1
    return text[start:].split("\n", 1)[0].strip()


def run_deck(text, folder, name, check=True):
    """Run one deck in batch mode in its own folder and return what ngspice printed.

    With check off, error lines and the exit status are left to the caller (ngspice exits with 1
    when an op fails in batch mode), but a deck that ngspice can't read still raises.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    environment = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(kit_init(folder / "spiceinit")))

    # run with a slot
    with SLOTS:
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except FileNotFoundError:
            raise SimulationError("ngspice is not on the PATH") from None
    log = folder / f"{name}.log"
    log.write_text(done.stdout)

    # judge the run
    if "Circuit:" not in done.stdout:
        raise SimulationError(f"ngspice did not read the circuit of {deck}; see {log}")
    if not check:
        return done.stdout
    if line := first_error(done.stdout):
        raise SimulationError(f"ngspice: {line}; see {log}")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {deck}; see {log}")
    return done.stdout


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the columns by name, the scale first. Every name must head its own column, so a
    complex vector (two columns under one name) is refused.
    """
    path = Path(path)
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip()]
    except FileNotFoundError:
        raise SimulationError(f"{path} does not exist, so the analysis did not finish") from None
    if len(lines) < 2:
        raise SimulationError(f"{path} holds no data")

    # header
    found = lines[0].split()
    if [name.lower() for name in found[1:]] != [name.lower() for name in names]:
        raise SimulationError(f"{path} holds {found[1:]}, not {list(names)}")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(found):
            raise SimulationError(f"{path}:{number}: {len(words)} columns under {len(found)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise SimulationError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds a value that is not finite")
    return {name: data[:, column] for column, name in enumerate([found[0], *names])}


def supply_gains(path, nodes):
    """Frequencies and complex gains by node from a wrdata file of real and imaginary parts."""
    if not nodes:
        raise SimulationError("no node to read")
    columns = read_wrdata(path, [f"{part}(v({node}))" for node in nodes for part in ("real", "imag")])
    frequency = next(iter(columns.values()))
    if frequency.size < 2 or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise SimulationError(f"{path} holds frequencies that are not positive and rising")
    return frequency, {node: columns[f"real(v({node}))"] + 1j * columns[f"imag(v({node}))"] for node in nodes}


# netlist rewrites

def with_port(text, net, cell="nair_core"):
    """The netlist with an inner net of the cell brought out as its last port."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{cell}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise SimulationError(f"the netlist defines {cell} {len(starts)} times, not once")
    start = starts[0]
    ends = [index for index in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)]
    if not ends:
        raise SimulationError(f"the definition of {cell} has no .ends")

    # read the ports, which may run on over + lines
    last = start
    while last + 1 < ends[0] and lines[last + 1].lstrip().startswith("+"):
        last += 1
    ports = " ".join(lines[start:last + 1]).replace("+", " ").split()[2:]
    if net.lower() in (port.lower() for port in ports):
        raise SimulationError(f"{net} is already a port of {cell}")

    # the net must reach a device
    node = re.compile(rf"(?<![\w.]){re.escape(net)}(?![\w.])", re.I)
    body = [line for line in lines[last + 1:ends[0]] if not line.lstrip().startswith("*")]
    if not any(node.search(line) for line in body):
        raise SimulationError(f"no device of {cell} connects to {net}")
    lines[last] += f" {net}"
    return "\n".join(lines) + "\n"


def definition(text, cell):
    """Ports and body of a subcircuit, the body as whole lines with continuations joined."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise SimulationError(f"the netlist defines {cell} {len(starts)} times, not once")
    ends = [index for index in range(starts[0] + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[index], re.I)]
    if not ends:
        raise SimulationError(f"the definition of {cell} has no .ends")
    joined = []
    for line in lines[starts[0]:ends[0]]:
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line)
    ports = [word for word in joined[0].split()[2:] if "=" not in word]
    body = [line for line in joined[1:] if line.strip() and not line.lstrip().startswith("*")]
    return ports, body


def element_nodes(line):
    """Name, nodes and the rest of an X or M element line; None for any other element."""
    words = line.split()
    if not words or words[0][0].lower() not in "xm":
        return None
    cut = next((index for index, word in enumerate(words) if "=" in word), len(words))
    if cut < len(words) and words[cut].startswith("="):
        cut -= 1
    if words[0][0].lower() == "m":
        return words[0], words[1:5], words[5:]
    return words[0], words[1:cut - 1], words[cut - 1:]


def has_node(body, net):
    return any(net.lower() in (node.lower() for node in found[1]) for found in map(element_nodes, body) if found) or \
        any(re.search(rf"(?<![\w.]){re.escape(net)}(?![\w.])", line, re.I) for line in body)


def core_net(text, net, cell="nair_core", instance="xdut"):
    """The name under which a net of the cell is probed from the deck."""
    _, body = definition(text, cell)
    if not has_node(body, net):
        raise SimulationError(f"no device of {cell} connects to {net}")
    return f"{instance}.{net}"


STARTUP = "xstartup"


def startup_net(text, net, cell="nair_core", instance="xdut"):
    """The name under which a net of the start-up is reached from the deck.

    The flat extracted netlist names it xstartup_NET inside the cell, the schematic NET inside
    the instance xstartup. ngspice joins a deck's node to a flattened inner node of the same
    name, so a switch can be tied to it without a port.
    """
    ports, body = definition(text, cell)
    flat = f"{STARTUP}_{net}"
    if has_node(body, flat):
        return f"{instance}.{flat}"
    found = [parts for parts in map(element_nodes, body) if parts and parts[0].lower() == STARTUP]
    if len(found) != 1:
        raise SimulationError(f"{cell} has no net {flat} and {len(found)} instances named {STARTUP}")
    name, nodes, rest = found[0]
    inner_ports, inner_body = definition(text, rest[0])
    lowered = [port.lower() for port in inner_ports]
    if net.lower() in lowered:
        if len(inner_ports) != len(nodes):
            raise SimulationError(f"{STARTUP} has {len(nodes)} nodes and {rest[0]} {len(inner_ports)} ports")
        return core_net(text, nodes[lowered.index(net.lower())], cell, instance)
    if not has_node(inner_body, net):
        raise SimulationError(f"no device of {rest[0]} connects to {net}")
    return f"{instance}.{STARTUP}.{net}"


STARTUP_PORT = "startup_avdd"


def startup_supply(text, supply="AVDD", port=STARTUP_PORT, cell="nair_core"):
    """The netlist with the start-up's own supply brought out as the cell's last port.

    The schematic's instance xstartup gets the port in place of its supply. On the flat extracted
    netlist each MOS device with a node on a start-up net (xstartup_...) gets the port in place
    of every supply node, drain, gate, source and bulk alike. The port's current is then each
    such device's current from the supply, leakage and gate charge included. It leaves out the
    wiring capacitance between the supply and the start-up's nets, which the extraction lists
    apart from the devices, and whatever the start-up draws from the core's own nets (pgate,
    pcas, vraw, vtap), which reaches the supply through the core's devices. A start-up device of
    the extracted netlist with no node on a start-up net is not found.
    """
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)), None)
    ports, body = definition(text, cell)
    if has_node(body, port) or port.lower() in (name.lower() for name in ports):
        raise SimulationError(f"{cell} already has a net {port}")

    # rewrite the start-up's devices, continuation lines joined
    out, channel = lines[:start + 1], 0
    index = start + 1
    while not re.match(r"\s*\.ends\b", lines[index], re.I):
        group = [lines[index]]
        index += 1
        while index < len(lines) and lines[index].lstrip().startswith("+"):
            group.append(lines[index])
            index += 1
        line = " ".join([group[0], *(part.lstrip()[1:].strip() for part in group[1:])])
        parts = None if line.lstrip().startswith("*") else element_nodes(line)
        if parts:
            name, nodes, rest = parts
            schematic = name.lower() == STARTUP
            extracted = any(node.lower().startswith(f"{STARTUP}_") for node in nodes)
            if (schematic or extracted) and supply.lower() in (node.lower() for node in nodes):
                if schematic or (len(nodes) == 4 and supply.lower() in (nodes[0].lower(), nodes[2].lower())):
                    channel += 1
                nodes = [port if node.lower() == supply.lower() else node for node in nodes]
                group = [" ".join([name, *nodes, *rest])]
        out.extend(group)
    out.extend(lines[index:])
    if not channel:
        raise SimulationError(f"no start-up device of {cell} has a drain or source on {supply}")
    return with_port("\n".join(out), port, cell)


def inline_includes(path, seen=()):
    """The text of a netlist with each .include replaced by the file that it names."""
    path = Path(path).resolve()
    if path in seen:
        raise SimulationError(f"{path} includes itself")
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise SimulationError(f"{path} does not exist") from None
    out = []
    for line in lines:
        found = re.match(r"\s*\.include\s+\"?([^\"\s]+)\"?", line, re.I)
        out.append(inline_includes(path.parent / found.group(1), (*seen, path)) if found else line)
    return "\n".join(out)


# power-up operating point

def optran(step, stop, fallback=False):
    """The optran line of a power-up ramp, which with fallback runs only where Newton, gmin and source stepping fail."""
    first = int(fallback)
    return f"optran {first} {first} {first} {step} {stop} 0"


# Where Newton, gmin and source stepping all fail, the operating point comes from a 3 ms power-up
# at a 200 ns step, as in the supply-rejection bench. ngspice's own fallback runs only 10 us, far
# short of this reference's start-up, and returns an unsettled VREF without an error.
POWERUP = optran("200n", "3m")
POWERUP_FALLBACK = optran("200n", "3m", fallback=True)

POWERUP_STARTED = "Transient op started"
POWERUP_FINISHED = "Transient op finished successfully"
OP_ROUTES = (("dynamic gmin stepping completed", "gmin stepping"), ("true gmin stepping completed", "gmin stepping"),
             ("source stepping completed", "source stepping"), (POWERUP_FINISHED.lower(), "power-up transient"))


def op_route(text):
    """How ngspice reached its operating point, from the notes it printed."""
    lowered = text.lower()
    for note, route in OP_ROUTES:
        if note in lowered:
            return route
    if re.search(r"gmin stepping|source stepping|transient op", lowered):
        return "failed"
    return "Newton"


def fallback_problem(text):
    """Why the transient operating point in a transcript can't be used, or None."""
    started = text.count(POWERUP_STARTED)
    if started and text.count(POWERUP_FINISHED) != started:
        return "the power-up that stands in for the operating point did not finish"
    return None


PRINTED = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$", re.M)


def printed_values(text, names):
    """Values that ngspice's print wrote as 'name = value', by name. Each must appear exactly once."""
    seen = {}
    for name, value in PRINTED.findall(text):
        seen.setdefault(name.lower(), []).append(value)
    values = {}
    for name in names:
        found = seen.get(name.lower(), [])
        if len(found) != 1:
            raise SimulationError(f"ngspice printed {name} {len(found)} times, not once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise SimulationError(f"ngspice printed {name} = {found[0]!r}, not a number") from None
        if not math.isfinite(values[name]):
            raise SimulationError(f"ngspice printed {name} = {found[0]}")
    return values


def code_levels(code, vdd):
    if not (isinstance(code, (int, np.integer)) and 0 <= code <= CODE_MAX):
        raise ValueError(f"trim code {code!r} is not an integer from 0 to {CODE_MAX}")
    return [vdd * ((code >> bit) & 1) for bit in range(4)]


class Simulator:
    """One nair_core in one ngspice process, driven through its pipe mode.

    The kit draws mismatch when ngspice parses the deck, so every reading of a part must come
    from this one process: a second process would parse again and see another part.
    """

    def __init__(self, header, netlist, vdd, folder, code=8):
        self.header, self.netlist = Path(header).resolve(), Path(netlist).resolve()
        self.vdd, self.folder = float(vdd), Path(folder).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")
        if not (0 < self.vdd < 10):
            raise SimulationError(f"supply {vdd} V is out of range")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.commands = 0

        # deck at the read code
        levels = code_levels(code, self.vdd)
        deck = self.folder / "nair_core.sp"
        deck.write_text("\n".join([
            "* nair_core driven through the pipe",
            f'.include "{self.header}"',
            f'.include "{self.netlist}"',
            f"vsupply vdd 0 dc {self.vdd} ac 1",
            *(f"vtrim{bit} trim{bit} 0 {level}" for bit, level in enumerate(levels)),
            "xdut vdd 0 vref vref vref2 vref2 trim0 trim1 trim2 trim3 nair_core",
            f"cload vref 0 {LOAD_FARADS}",
            f"cload2 vref2 0 {LOAD_FARADS}",
            "iload vref 0 dc 0",
            "iload2 vref2 0 dc 0",
            ".end", ""]))

        # ngspice with the kit's models
        environment = dict(os.environ)
        if not environment.get("SPICE_USERINIT_DIR"):
            environment["SPICE_USERINIT_DIR"] = str(kit_init(self.folder / "spiceinit"))
        self.transcript = open(self.folder / "ngspice.log", "w")
        # Both streams are line buffered, so a message on stderr can't split the line that
        # carries a marker.
        self.process = subprocess.Popen(["stdbuf", "-oL", "-eL", "ngspice", "-p", str(deck)], cwd=self.folder, env=environment,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self.command("set num_threads=1")
        except BaseException:
            self.close()
            raise

    @classmethod
    def at_corner(cls, corner, netlist, folder):
        """A simulator at the corner's models, temperature and supply, its header written into folder."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        path = folder / "header.spice"
        path.write_text(header(corner) + "\n")
        return cls(path, netlist, corner.vdd, folder)

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line)
        self.lines.put(None)

    def command(self, *lines):
        """Send commands, wait for them to finish, and return what ngspice printed."""
        if self.process.poll() is not None:
            raise SimulationError(f"ngspice has exited with {self.process.returncode}; see {self.transcript.name}")
        self.commands += 1
        marker = f"trim-marker-{self.commands}"
        try:
            self.process.stdin.write("".join(f"{line}\n" for line in (*lines, f"echo {marker}")))
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice closed its input; see {self.transcript.name}") from None
        # A hung ngspice is left to the bench's own time-out in signoff, because a wait in
        # seconds misfires on a loaded machine. The line count bounds a run that never ends.
        printed = []
        for _ in range(1_000_000):
            line = self.lines.get()
            if line is None:
                self.transcript.flush()
                cause = first_error("".join(printed)) or f"during {lines[0]!r}"
                raise SimulationError(f"ngspice stopped: {cause}; see {self.transcript.name}")
            self.transcript.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            raise SimulationError(f"ngspice printed too much during {lines[0]!r}")
        self.transcript.flush()
        text = "".join(printed)
        if problem := fallback_problem(text):
            raise SimulationError(f"{problem}; see {self.transcript.name}")
        if cause := first_error(text):
            raise SimulationError(f"ngspice: {cause}; see {self.transcript.name}")
        return text

    def measure(self, code, sweep=(0.0, 70.0, 1.0), vdd=None):
        """VREF of the part at a code over a temperature sweep (first, last, step in C)."""
        vdd = self.vdd if vdd is None else float(vdd)
        temperatures = temperature_grid(*sweep)
        path = self.folder / f"code{code}_{self.commands + 1}.txt"
        path.unlink(missing_ok=True)
        # Every sweep starts from the parsed deck (the kit keeps its mismatch draw across reset),
        # so a reading never depends on the sweeps before it. Old plots are dropped, so a
        # failed analysis can't hand back an earlier sweep.
        self.command("destroy all", "reset", *self._setting(code, vdd),
                     f"dc temp {sweep[0]:g} {sweep[1]:g} {sweep[2]:g}", f"wrdata {path.name} v(vref)")
        return read_sweep(path, temperatures)

    def sweep_nodes(self, code, sweep, nodes, vdd=None):
        """Node voltages over a temperature sweep, as the temperatures and a column a node."""
        vdd = self.vdd if vdd is None else float(vdd)
        temperatures = temperature_grid(*sweep)
        path = self.folder / f"nodes{code}_{self.commands + 1}.txt"
        path.unlink(missing_ok=True)
        vectors = [f"v({node})" for node in nodes]
        self.command("destroy all", "reset", *self._setting(code, vdd), f"dc temp {sweep[0]:g} {sweep[1]:g} {sweep[2]:g}",
                     "set wr_singlescale", "set wr_vecnames", f"wrdata {path.name} {' '.join(vectors)}",
                     "unset wr_singlescale", "unset wr_vecnames")
        columns = read_wrdata(path, vectors)
        found = next(iter(columns.values()))
        if found.shape != temperatures.shape or not np.allclose(found, temperatures, atol=1e-6):
            raise SimulationError(f"{path} holds temperatures {found.tolist()}, not the sweep asked for")
        return temperatures, {node: columns[vector] for node, vector in zip(nodes, vectors)}

    def supply_response(self, code, temperature, frequencies=(1.0, 1e9, 10), vdd=None):
        """VREF over AVDD in AC at the operating point, as frequencies and complex gains."""
        frequency, gains = self.supply_responses(code, temperature, frequencies, ("vref",), vdd)
        return frequency, gains["vref"]

    def supply_responses(self, code, temperature, frequencies=(1.0, 1e9, 10), nodes=("vref", "vref2"), vdd=None):
        """Node voltages over AVDD in one AC analysis at the operating point, as frequencies and complex gains by node."""
        vdd = self.vdd if vdd is None else float(vdd)
        first, last, per_decade = frequencies
        path = self.folder / f"ac{code}_{self.commands + 1}.txt"
        path.unlink(missing_ok=True)
        vectors = [f"{part}(v({node}))" for node in nodes for part in ("real", "imag")]
        self.command("destroy all", "reset", *self._setting(code, vdd), f"set temp = {temperature:g}",
                     f"option temp = {temperature:g}", f"ac dec {per_decade:d} {first:g} {last:g}",
                     "set wr_singlescale", "set wr_vecnames", f"wrdata {path.name} {' '.join(vectors)}",
                     "unset wr_singlescale", "unset wr_vecnames")
        return supply_gains(path, nodes)

    def output_noise(self, code, temperature, frequencies=(0.01, 1e7, 20), vdd=None, sources=None, node="vref"):
        """Noise density of an output in V/sqrt(Hz) at the operating point, with ngspice's integrated total.

        Returns the frequencies, the densities and the total rms over the sweep. With sources (a
        file name in the run folder), the spectrum plot with every device's noise sources is also
        written there as a binary raw file.
        """
        if node not in LOAD_SOURCES:
            raise SimulationError(f"{node!r} is not an output of nair_core")
        vdd = self.vdd if vdd is None else float(vdd)
        first, last, per_decade = frequencies
        path = self.folder / f"noise{code}_{node}_{self.commands + 1}.txt"
        path.unlink(missing_ok=True)
        written = []
        if sources:
            (self.folder / sources).unlink(missing_ok=True)
            written = ["set filetype=binary", f"write {sources}"]

        # The analysis leaves its integrated plot current, so the spectrum is one plot back.
        printed = self.command("destroy all", "reset", *self._setting(code, vdd), f"set temp = {temperature:g}",
                               f"option temp = {temperature:g}",
                               f"noise v({node}) vsupply dec {per_decade:d} {first:g} {last:g}{' 1' if sources else ''}",
                               "print onoise_total", "setplot previous",
                               "set wr_singlescale", "set wr_vecnames", f"wrdata {path.name} onoise_spectrum",
                               "unset wr_singlescale", "unset wr_vecnames", *written)
        total = printed_values(printed, ["onoise_total"])["onoise_total"]
        columns = read_wrdata(path, ["onoise_spectrum"])
        frequency = next(iter(columns.values()))
        if not (math.isclose(frequency[0], first, rel_tol=1e-6) and math.isclose(frequency[-1], last, rel_tol=1e-6)):
            raise SimulationError(f"{path} runs from {frequency[0]:g} to {frequency[-1]:g} Hz, not {first:g} to {last:g} Hz")
        return frequency, columns["onoise_spectrum"], total

    def probe(self, code, temperature, nodes=("vref",), load=0.0, vdd=None, output="vref"):
        """Node voltages at the operating point, with a DC load current drawn from one output."""
        if output not in LOAD_SOURCES:
            raise SimulationError(f"{output!r} is not an output of nair_core")
        vdd = self.vdd if vdd is None else float(vdd)
        printed = self.command("destroy all", "reset", *self._setting(code, vdd), f"alter {LOAD_SOURCES[output]} dc = {load:g}",
                               f"option temp = {temperature:g}", "op", *(f"print v({node})" for node in nodes))
        values = printed_values(printed, [f"v({node})" for node in nodes])
        return {node: values[f"v({node})"] for node in nodes}

    def settled_point(self, code, temperature, nodes=("vref",), load=0.0, vdd=None, output="vref", largest_step=5.0):
        """Node voltages and the supply current at a temperature, with a DC load current drawn from one output.

        The point is the last of a temperature sweep from 0 C in equal steps of at most largest_step.
        At ff_hot an operating point solved at 70 C fails Newton, gmin and source stepping and
        falls back on the 3 ms power-up transient, about a minute, while the sweep starts where
        gmin stepping converges and follows the same state up in a few seconds.
        """
        if output not in LOAD_SOURCES:
            raise SimulationError(f"{output!r} is not an output of nair_core")
        if not largest_step > 0:
            raise SimulationError(f"a temperature step of {largest_step} C")
        vdd = self.vdd if vdd is None else float(vdd)
        steps = max(1, math.ceil(abs(temperature) / largest_step))
        sweep = (0.0, float(temperature), temperature / steps if temperature else 1.0)
        temperatures = temperature_grid(*sweep)
        path = self.folder / f"point{code}_{self.commands + 1}.txt"
        path.unlink(missing_ok=True)
        vectors = [*(f"v({node})" for node in nodes), "i(vsupply)"]
        self.command("destroy all", "reset", *self._setting(code, vdd), f"alter {LOAD_SOURCES[output]} dc = {load:g}",
                     f"dc temp {sweep[0]:.12g} {sweep[1]:.12g} {sweep[2]:.12g}", "set wr_singlescale", "set wr_vecnames",
                     f"wrdata {path.name} {' '.join(vectors)}", "unset wr_singlescale", "unset wr_vecnames")
        columns = read_wrdata(path, vectors)
        found = next(iter(columns.values()))
        if found.shape != temperatures.shape or not np.allclose(found, temperatures, atol=1e-6):
            raise SimulationError(f"{path} holds temperatures {found.tolist()}, not the sweep asked for")
        return {node: float(columns[f"v({node})"][-1]) for node in nodes}, -float(columns["i(vsupply)"][-1])

    def _setting(self, code, vdd):
        if not (0 < vdd < 10):
            raise SimulationError(f"supply {vdd} V is out of range")
        return [POWERUP_FALLBACK, *(f"alter {source} dc = 0" for source in LOAD_SOURCES.values()), f"alter vsupply dc = {vdd:g}", *(f"alter vtrim{bit} dc = {level:g}" for bit, level in enumerate(code_levels(code, vdd)))]

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.transcript.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


# command benches

def setting(value, name):
    if value:
        return value
    if not os.environ.get(name):
        raise SimulationError(f"{name} is not set (signoff sets it for a command bench)")
    return os.environ[name]


def command_parser(prog, description):
    """The command line of a bench that signoff runs as a command, with its inputs as options."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument("--header", help="models, corner and seed (default: $SIGNOFF_HEADER)")
    parser.add_argument("--netlist", help="the cells (default: $SIGNOFF_NETLIST)")
    parser.add_argument("--dir", help="working folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--vdd", type=float, help="supply in volts (default: $SIGNOFF_VDD)")
    return parser


def run_command_bench(args, name, figures, netlist_of, deck_of, report, announce):
    """Run a command bench's deck on signoff's header and netlist and print its figures; 1 when it fails."""
    try:
        header = Path(setting(args.header, "SIGNOFF_HEADER")).read_text()
        netlist = netlist_of(inline_includes(setting(args.netlist, "SIGNOFF_NETLIST")))
        folder, vdd = setting(args.dir, "SIGNOFF_DIR"), float(setting(args.vdd, "SIGNOFF_VDD"))
        text = deck_of(header, netlist, vdd)
        report(announce(vdd))
        log = run_deck(text, folder, name)
        values = printed_values(log, figures)
    except (SimulationError, OSError, ValueError) as failure:
        report(f"failed, {failure}")
        return 1

    for figure in figures:
        print(f"{figure} = {values[figure]:.8g}")
    return 0
