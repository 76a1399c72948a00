"""Decks for the command benches: the corner's kit header, the cells, a bench body; ngspice in one thread."""

import functools
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from watdsm.trim import TrimError, trim  # noqa: E402,F401

HEADER = os.environ["SIGNOFF_HEADER"]
NETLIST = os.environ["SIGNOFF_NETLIST"]
FOLDER = Path(os.environ["SIGNOFF_DIR"])
VDD = float(os.environ["SIGNOFF_VDD"])
TEMP = float(os.environ["SIGNOFF_TEMP"])
FAILED = re.compile(r"(?m)^\s*(error|fatal)\b.*$|^.*(timestep too small|simulation\(s\) aborted|"
                    r"no such vector|undefined parameter|unable to open input file|"
                    r"mismatched XSPICE/co-simulator).*$", re.I)
PSEUDO = re.compile(r"(?m)^.*Transient op finished.*$")
STALLED = re.compile(r"(?m)^.*TRAN:\s+Timestep too small.*$")


class SimulationError(RuntimeError):
    pass


class Hung(SimulationError):
    pass


# a run that uses no CPU time for this long while it is alive is hung: at tt, the co-simulation's two
# threads waited on each other for good at the start of the transient
HUNG_SECONDS = 300


def subcircuits(text):
    """Subcircuit name: its body, for each .subckt in a netlist."""
    return {match[1].lower(): match[2] for match in
            re.finditer(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", text)}


@functools.cache
def netlist_cells():
    """The subcircuits of the run's netlist, read once: every deck of a run includes the same file."""
    return subcircuits(Path(NETLIST).read_text(errors="replace"))


def schematics_for(body, defined):
    """Include lines for the blocks that the body instantiates and the netlist does not hold: a
    configuration that lists one block alone leaves its neighbours to the bench, as schematics."""
    joined = re.sub(r"\n\+", " ", body)
    used = {line.split()[-1].lower() for line in joined.split("\n")
            if re.match(r"(?i)x\S*\s", line) and "=" not in line.split()[-1]}
    return [f".include {ROOT / 'circuits' / (cell + '.sp')}" for cell in sorted(used - set(defined))
            if (ROOT / "circuits" / f"{cell}.sp").exists()]


def int1_is_schematic(int1):
    """True when int1's body instantiates its schematic parts, False for the flat extraction."""
    return bool(re.search(r"(?im)^x\S*\s.*\b(inv|int1_net)\s*$", int1))


def inner_nets(body, cells):
    """Nets inside int1 written X.a<.>b: X.a.b on the schematic, X.a_b on the flat extraction, which keeps
    the schematic's net names with '_' for the hierarchy. A net that the extraction lacks is an error,
    since ngspice would make it a new, unconnected node."""
    int1 = cells.get("int1", "")
    if int1_is_schematic(int1):
        return body.replace("<.>", ".")
    nets = set(re.findall(r"[^\s()=]+", int1.lower()))
    for whole, inner in re.findall(r"(\S*\.(\w+<\.>\w+))", body):
        net = inner.replace("<.>", "_").lower()
        if net not in nets:
            raise SimulationError(f"net {net} is not in the extracted int1 ({whole})")
    return body.replace("<.>", "_")


# an int1 inverter's stack: each device's gate and channel nets, inside the inverter where not a port of int1
STACK = {"xps": ("vbps", ("vrp", "vdd")), "xpi": ("gp", ("np", "vrp")), "xpc": ("vbpc", ("out", "np")),
         "xnc": ("vbnc", ("out", "nn")), "xni": ("gn", ("nn", "vrn")), "xns": ("vbns", ("vrn", "vss"))}
INSIDE = {"vrp", "gp", "np", "nn", "gn", "vrn"}
OUTPUTS = {"xip": "outp", "xin": "outn"}


def model_of(role):
    return "sg13_lv_pmos" if role.startswith("xp") else "sg13_lv_nmos"


@functools.cache
def stack_devices(side):
    """Each stack role's device instances in the run's int1, instantiated as xi, for the inverter side
    (xip or xin): xi.SIDE.ROLE on the schematic, and on the flat extraction every finger whose gate and
    channel nets are the role's."""
    body = netlist_cells().get("int1", "")
    if int1_is_schematic(body):
        return {role: [f"n.xi.{side}.{role}.n{model_of(role)}"] for role in STACK}

    def net(name):
        return OUTPUTS[side] if name == "out" else f"{side}_{name}" if name in INSIDE else name

    found = {role: [] for role in STACK}
    for line in body.lower().split("\n"):
        words = line.split()
        if len(words) < 6 or not words[0].startswith("x"):
            continue
        drain, gate, source, model = words[1], words[2], words[3], words[5]
        for role, (gate_net, channel) in STACK.items():
            if model == model_of(role) and gate == net(gate_net) and {drain, source} == {net(n) for n in channel}:
                found[role].append(f"n.xi.{words[0]}.n{model}")
    missing = [role for role, devices in found.items() if not devices]
    if missing:
        raise SimulationError(f"no device of the stack role {', '.join(missing)} of {side} in the run's int1")
    return found


def deck(name, body, temp=None, vdd=None, params=None):
    """A runnable deck: header, optional temperature and supply overrides, cells, parameters and body."""
    lines = [f"{name}", f".include {HEADER}"]
    if temp is not None:
        lines.append(f".temp {temp}")
    if vdd is not None:
        lines.append(f".param vdd={vdd}")
    lines.append(f".include {NETLIST}")
    cells = netlist_cells()
    lines += schematics_for(body, cells)
    lines += [f".param {key}={value}" for key, value in (params or {}).items()]
    body = inner_nets(re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), body), cells)
    lines += [line for line in body.split("\n")[1:] if line.strip().lower() != ".end"]
    return "\n".join(lines + [".end", ""])


def start(name, text):
    path = FOLDER / f"{name}.sp"
    path.write_text(text)
    log = open(FOLDER / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", path.name], cwd=FOLDER, stdout=log, stderr=subprocess.STDOUT)


# settings for a second and a third try at a transient that ngspice stops on 'timestep too small'. The
# whole-modulator deck first tries another truncation-error factor: the stops depend on the trajectory,
# and the run costs the same. Then reltol 1e-4 (tighter settings stopped less often; a deck already at
# 1e-4 goes to 3e-5), then trapezoidal integration. A setting the deck does not hold is passed over.
RETRIES = [("xtrtol", (("xtrtol=7", "xtrtol=5"),)),
           ("tight", (("reltol=1e-3", "reltol=1e-4"), ("reltol=1e-4", "reltol=3e-5"))),
           ("trap", (("method=gear", "method=trap"),))]


def finish(name, process, timeout=14400):
    """The log of a finished run. A run that ngspice stops on 'timestep too small', or that hangs, is run
    again with each setting of RETRIES that the deck holds, in turn, and says so; any other failure, or a
    stop with no retry left, raises."""
    deck_text = (FOLDER / f"{name}.sp").read_text()
    retries = iter(RETRIES)
    while True:
        try:
            text = wait(name, process, timeout)
            if not STALLED.search(text):
                break
            trouble = "ngspice stopped on 'timestep too small'"
        except Hung as hung:
            text = ""
            trouble = str(hung)
        change = None
        for suffix, changes in retries:
            change = next(((old, new) for old, new in changes if old in deck_text), None)
            if change:
                break
        if change is None:
            raise SimulationError(f"{name}: {trouble}, and no further retry is set, see {name}.log")
        old, new = change
        retry = f"{name}_{suffix}"
        print(f"# {name}: {trouble}; run again as {retry} ({new})")
        deck_text = deck_text.replace(old, new)
        name, process = retry, start(retry, deck_text)
    bad = FAILED.search(text)
    if bad:
        raise SimulationError(f"{name}: ngspice failed ({bad[0].strip()}), see {name}.log")
    return text


def cpu_seconds(pid):
    """User and system CPU time of a running process, from /proc."""
    fields = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()
    return (int(fields[11]) + int(fields[12])) / os.sysconf("SC_CLK_TCK")


def wait(name, process, timeout):
    started = busy = time.monotonic()
    used = -1.0
    while True:
        try:
            code = process.wait(timeout=20)
            break
        except subprocess.TimeoutExpired:
            now = time.monotonic()
            if now - started > timeout:
                process.kill()
                raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from None
            try:
                cpu = cpu_seconds(process.pid)
            except (OSError, IndexError, ValueError):
                continue
            if cpu > used:
                used, busy = cpu, now
            elif now - busy > HUNG_SECONDS:
                process.kill()
                process.wait()
                raise Hung(f"ngspice used no CPU time for {HUNG_SECONDS} s") from None
    text = (FOLDER / f"{name}.log").read_text(errors="replace")
    if code and not FAILED.search(text):
        raise SimulationError(f"{name}: ngspice failed (exit code {code}), see {name}.log")
    return text


def simulate(name, body, **options):
    return finish(name, start(name, deck(name, body, **options)))


def values(text):
    """The figures a deck printed as 'name = number'."""
    found = {}
    for key, value in re.findall(r"(?m)^([a-z]\w*) = (\S+)\s*$", text):
        try:
            found[key] = float(value)
        except ValueError:
            pass
    return found


def figure(found, name, deck):
    """One printed figure of a deck, which must be there and finite."""
    if name not in found or not math.isfinite(found[name]):
        raise SimulationError(f"{deck} printed no {name}")
    return found[name]


def capacitors(code):
    """The integrators', the inverters' gate coupling and refresh, and the summer's capacitors at the corner."""
    found = values(simulate("caps", bench_body("caps"), params=code_params(code)))
    return {name: figure(found, f"c_{name}", "caps")
            for name in ("cs1", "ci1", "ccm1", "cs2", "ci2", "ccm2", "ca1", "ca2", "cb3", "ccn", "ccp", "crn", "crp")}


def int1_gain(code):
    """int1's inverter gain, the worse of the two, and its trip-point difference p less n in mV."""
    found = values(simulate("int1_gain", bench_body("int1_gain"), params=code_params(code)))
    return figure(found, "inv_gain_db", "int1_gain"), figure(found, "trip_diff_mv", "int1_gain")


def int2_gain(code):
    """int2's inverter gain, the worse of the two, and one inverter's current in A."""
    found = values(simulate("int2_gain", bench_body("int2_gain"), params=code_params(code)))
    return figure(found, "inv2_gain_db", "int2_gain"), figure(found, "inv2_iq_ua", "int2_gain") * 1e-6


def bench_body(name):
    return (ROOT / "benches" / f"{name}.sp").read_text()


class Tester:
    """The tester's IMON pin held at VDD/2, read as the current it sinks, with bias alone at 27 C and 1.2 V."""

    BODY = """imon reading
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 {trim0*vdd}
vt1 trim1 0 {trim1*vdd}
vt2 trim2 0 {trim2*vdd}
vt3 trim3 0 {trim3*vdd}
vim imon 0 {vdd/2}
xb en trim0 trim1 trim2 trim3 imon ok vgnr vgpr vbns vbps vbnc vbpc vdd 0 bias
.control
set num_threads=1
op
let imon = -i(vim)
print imon
.endc
"""

    def __init__(self, label):
        self.label = label
        self.count = 0

    def read(self, code):
        self.count += 1
        name = f"{self.label}_imon{self.count}"
        text = simulate(name, self.BODY, temp=27, vdd=1.2, params=code_params(code))
        if PSEUDO.search(text):
            raise SimulationError(f"{name}: no true operating point, so no reading")
        return values(text).get("imon")


def code_params(code):
    return {f"trim{bit}": (code >> bit) & 1 for bit in range(4)}


def trimmed_code(label):
    """The bench's own trim search at 27 C and 1.2 V; its log goes to the bench's output as comments."""
    result = trim(Tester(label))
    for line in result.log:
        print(f"# {line}")
    return result.code


def run_decks(names, code, **options):
    figures = {}
    for name in names:
        figures.update(values(simulate(name, bench_body(name), params=code_params(code), **options)))
    return figures


def main(bench, decks, keep):
    """Trim, run the decks at the corner, print the figures that the bench keeps."""
    try:
        code = trimmed_code(bench)
        figures = run_decks(decks, code)
    except (SimulationError, TrimError) as failure:
        print(f"# {bench} failed: {failure}")
        return 1
    print(f"trim_code = {code}")
    missing = [source for source in keep.values() if source not in figures]
    for name, source in keep.items():
        if source in figures:
            print(f"{name} = {figures[source]:.6g}")
    if missing:
        print(f"# {bench}: no value for {', '.join(missing)}")
        return 1
    return 0
