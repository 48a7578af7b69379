import os
import re
import subprocess
from pathlib import Path

from tauringtrim import measure

# ngspice only warns of the last three, and then computes on with an empty vector or no initial condition
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|error:|simulation\(s\) aborted|timestep too small|no such command|"
                   r"unable to open|too (few|many) parameters|undefined parameter|could not find|"
                   r"warning from checkvalid|ic on non-existent node|warning: (upper|lower) limit", re.IGNORECASE)
STEPPED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
OUR_CELLS = ("delay_cell", "replica_amp", "vcp_floor", "trim_gates", "pin_buffer", "output_buffer", "buffer_load",
             "ring_core")
SETTLE = 2e-9

# With en high from the start, ready and kick stand still at vdd and 0 V. Held there by sources, they give the
# operating point's stepping a fixed start; the stepping otherwise misses it at some corners.
HELD_LOGIC = ["vready xdut.ready 0 {vdd+dv}", "vkick xdut.kick 0 0"]
MIN_PERIODS = 4
RING = ("v(xdut.p4)", "v(xdut.n4)")
FREE_RUNNING = [".param tied=1", "vctl vctl vref {vdd+dv-vc}", "ven enx 0 {vdig}", *HELD_LOGIC,
                "* stage 1 off balance, so the ring starts without relying on numerical noise",
                ".ic v(xdut.p1)={vdd+dv-0.2} v(xdut.n1)={vdd+dv-0.5}"]



def error_lines(printed):
    """Lines of ngspice output that make a run fail."""
    errors = [line.strip() for line in printed if ERROR.search(line)]

    # a singular matrix met at the operating point is harmless once gmin or source stepping completes
    singular = [line.strip() for line in printed if "singular matrix" in line.lower()]
    if singular and not any(STEPPED.search(line) for line in printed):
        errors += singular
    return errors

class SimulationError(RuntimeError):
    """ngspice failed, so no figure of the run can stand."""


def environment():
    """Corner, folder and netlists that signoff hands a command bench."""
    names = ("DIR", "HEADER", "NETLIST", "VDD", "TEMP", "CORNER")
    missing = [name for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise SimulationError(f"SIGNOFF_{', SIGNOFF_'.join(missing)} not set (run through signoff sim)")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def work_folder(name):
    """signoff's run folder, or build/NAME where a bench runs by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR") or Path(__file__).resolve().parent.parent / "build" / name)
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def flat_macro(path, root):
    """The macro's SPICE with its own includes read in and continuation lines joined."""
    lines = []
    for line in Path(path).read_text().replace("\n+", " ").splitlines():
        match = re.match(r"""\s*\.include\s+['"]?([^'"\s]+)""", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        near = Path(path).parent / match[1]
        lines += flat_macro(near if near.exists() else Path(root) / match[1], root).splitlines()
    return "\n".join(lines) + "\n"


def defined(text):
    """Names of the subcircuits that a netlist defines, in lower case."""
    return {match.lower() for match in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text)}


def without_subcircuits(text, names):
    """The text less the definitions of the named subcircuits."""
    out, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() in names:
            skipping = True
        if not skipping:
            out.append(line)
        if skipping and words and words[0].lower() == ".ends":
            skipping = False
    return "\n".join(out) + "\n"


def with_core_wires(text, root):
    """The macro with the core's estimated wire loads, on the nets of tauringtrim that share their names."""
    wires = flat_macro(Path(root) / "spice/core_wires.spice", root)
    ports = next(line.split()[2:] for line in wires.splitlines() if line.lower().startswith(".subckt core_wires"))
    out, placed = [], 0
    for line in text.splitlines():
        if [word.lower() for word in line.split()[:2]] == [".ends", "tauringtrim"]:
            out.append(f"xcorewires {' '.join(ports)} core_wires")
            placed += 1
        out.append(line)
    if placed != 1:
        raise SimulationError(f"{placed} '.ends tauringtrim' lines in the macro, expected 1")
    return "\n".join(out) + "\n" + wires


def with_sense_sources(text):
    """Give every own block inside tauringtrim and ring_core its own vdd node and a 0 V source from vdd.

    The sources sit only in the bench's copy of the macro, so each block's supply current
    can be read as i(v.xdut.vsense_NAME) or i(v.xdut.xcore.vsense_NAME).
    """
    out, owner, sensed = [], None, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            owner = words[1].lower()
        elif words and words[0].lower() == ".ends":
            owner = None
        nodes = [word for word in words[1:] if "=" not in word]
        if owner in ("tauringtrim", "ring_core") and words and words[0][0].lower() == "x" \
                and nodes and nodes[-1].lower() in OUR_CELLS and "vdd" in [node.lower() for node in nodes[:-1]]:
            instance = words[0].lower()
            words = [f"vdd_{instance}" if word.lower() == "vdd" else word for word in words]
            out += [" ".join(words), f"vsense_{instance} vdd vdd_{instance} 0"]
            sensed.append(("xdut." if owner == "tauringtrim" else "xdut.xcore.", instance, owner))
            continue
        out.append(line)
    return "\n".join(out) + "\n", sensed


class Session:
    """One ngspice process in pipe mode, so that every run of a bench shares one mismatch draw."""

    def __init__(self, deck, log):
        self.deck, self.count = Path(deck), 0
        self.log = open(log, "w")
        env = dict(os.environ)
        if not env.get("SPICE_USERINIT_DIR"):
            env["SPICE_USERINIT_DIR"] = str(self.deck.parent)
        self.process = subprocess.Popen(
            ["ngspice", "-p", self.deck.name], cwd=self.deck.parent, env=env, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.run()

    def run(self, *commands):
        """Send commands and return what ngspice printed; any error line raises."""
        self.count += 1
        marker = f"@@done{self.count}"
        self.process.stdin.write("".join(f"{command}\n" for command in commands) + f"echo {marker}\n")
        self.process.stdin.flush()
        printed = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            printed.append(line)
        else:
            raise SimulationError(f"ngspice ended during: {'; '.join(commands)} (see {self.log.name})")
        self.log.flush()
        errors = error_lines(printed)
        if errors:
            raise SimulationError(f"{errors[0]} (see {self.log.name})")
        return printed

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
            self.process.wait(60)
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.log.close()


def write_deck(folder, title, body, root, edit=None):
    """A deck that reads signoff's models and cells, the bench's own copy of the macro and the fixture.

    The copy leaves out every block that signoff's netlist defines, so that a block signoff supplies,
    drawn or not, is what runs. A core that stays on its schematic gets its estimated wire loads.
    """
    env = environment()
    macro = flat_macro(Path(root) / "spice/tauringtrim.spice", root)
    given = defined(Path(env["netlist"]).read_text())
    macro = without_subcircuits(macro, given)
    if "ring_core" not in given:
        macro = with_core_wires(macro, root)
    macro, sensed = with_sense_sources(edit(macro) if edit else macro)
    (Path(folder) / "macro.spice").write_text(macro)
    fixture = (Path(root) / "benches/fixture.spice").read_text()
    fixture = re.sub(r"(?im)^\.include\s+\S*tauringtrim\.spice\s*$", ".include macro.spice", fixture)
    (Path(folder) / "fixture.spice").write_text(fixture)
    deck = Path(folder) / "run.sp"
    deck.write_text("\n".join([title, f".include {env['header']}", f".include {env['netlist']}",
                               ".include fixture.spice", *body, ".end", ""]))
    return deck, sensed


def ring_frequency(data, settle=SETTLE):
    time = measure.column(data, "time")
    return measure.frequency(time, measure.column(data, RING[0]), measure.column(data, RING[1]), settle,
                             min_periods=MIN_PERIODS)


def start(spice, vectors):
    spice.run("set num_threads=1", "option method=gear reltol=1e-3", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(vectors)}")


def stop_after(expected_hz):
    """A transient long enough for one more period than the measurement needs, at a frequency that the
    ring can only exceed."""
    seconds = SETTLE + (MIN_PERIODS + 1) / expected_hz + 0.3e-9
    return f"{min(max(seconds, 5e-9), 12e-9) * 1e9:.2f}n"


def max_step(expected_hz):
    """The transient's largest step, the share of a period that 10 ps is at 1.3 GHz, from 10 to 20 ps.

    The gear method shortens the computed period by a share that grows with the square of the step
    over the period, about 0.3% at 10 ps and 1.3 GHz, so a step in proportion keeps that share.
    """
    step = 10e-12 * 1.3e9 / expected_hz
    return f"{min(max(step, 10e-12), 20e-12) * 1e12:.2f}p"


def ring_run(spice, name, vectors, stop="12n", step="10p", **params):
    """Set the parameters, run the ring from its .ic and return the waveforms."""
    spice.run(*(f"alterparam {key}={value}" for key, value in params.items()), "reset",
              f"tran {step} {stop} 0 {step}", f"wrdata {name} {' '.join(vectors)}", "destroy all")
    return measure.load_wrdata(Path(spice.deck.parent) / name)
