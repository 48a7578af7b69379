import re
import sys
from pathlib import Path

import numpy as np

from benches import session
from benches.session import SimulationError

PROBED = ["vctl vctl vref {vdd-vc}", "ven enx 0 {vdig}", "* series voltage and shunt current injection at the break",
          "vprobe xdut.vbn_amp xdut.vbn dc 0 ac 0", "iprobe 0 xdut.vbn dc 0 ac 0"]

# Aids for the operating point, tried in turn where the stepping to it fails; each leaves the same solution.
# ready and kick are logic lines held at their settled levels with en high, so the loop's small-signal path
# is the same, and a nodeset only starts the iteration.
RING_GUESS = " ".join(f"v(xdut.{side}{stage})={{vdd-0.35}}" for stage in range(1, 5) for side in "pn")
AIDS = [[], session.HELD_LOGIC, [*session.HELD_LOGIC, f".nodeset {RING_GUESS}"]]


def broken_at_vbn(text):
    """Move the replica amplifier's output to its own node vbn_amp, for a probe between it and vbn."""
    out, owner, found = [], None, 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends"):
            owner = words[1].lower() if words[0].lower() == ".subckt" else None
        nodes = [word for word in words[1:] if "=" not in word]
        if owner == "tauringtrim" and words and words[0][0].lower() == "x" and nodes[-1].lower() == "replica_amp":
            # the amplifier's only vbn node is its output, wherever the port order puts it
            outputs = [index for index, node in enumerate(nodes) if node.lower() == "vbn"]
            if len(outputs) != 1:
                raise SimulationError(f"replica_amp has {len(outputs)} vbn nodes, expected 1: {line}")
            words[1 + outputs[0]] = "vbn_amp"
            line, found = " ".join(words), found + 1
        out.append(line)
    if found != 1:
        raise SimulationError(f"{found} replica_amp instances in tauringtrim, expected 1")
    return "\n".join(out) + "\n"


def loop_gain(spice, name):
    """Middlebrook's injection at the break: T = (Tv Ti - 1) / (Tv + Ti + 2).

    Tv = -v(vbn_amp)/v(vbn) with 1 V injected in series; Ti = i_amp/i_load with 1 A injected
    into vbn, i_amp being the current that flows back into the amplifier's side.
    """
    spice.run("alter vprobe acmag=1", "alter iprobe acmag=0", "ac dec 20 1k 10g",
              "let tv = -v(xdut.vbn_amp)/v(xdut.vbn)")
    first = "".join(spice.run("echo plot=$curplot")).split("plot=")[-1].split()[0]
    spice.run("alter vprobe acmag=0", "alter iprobe acmag=1", "ac dec 20 1k 10g",
              f"let tt = (({first}.tv)*(-i(vprobe))/(1+i(vprobe))-1)/(({first}.tv)+(-i(vprobe))/(1+i(vprobe))+2)",
              "let gain_db = db(tt)", "let phase_deg = 180/pi*cph(tt)",
              f"wrdata {name} gain_db phase_deg", "destroy all")
    table = np.loadtxt(Path(spice.deck.parent) / name, skiprows=1)
    return table[:, 0], table[:, 1], table[:, -1]


def margin(freq, gain_db, phase_deg):
    if gain_db[0] <= 0:
        raise SimulationError(f"loop gain {gain_db[0]:.3g} dB at {freq[0]:.3g} Hz, no unity crossing")
    below = np.nonzero(gain_db <= 0)[0]
    if len(below) == 0:
        raise SimulationError("loop gain stays above unity up to the last frequency")
    k = below[0]
    share = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    unity = np.exp(np.log(freq[k - 1]) + share * (np.log(freq[k]) - np.log(freq[k - 1])))
    phase = phase_deg[k - 1] + share * (phase_deg[k] - phase_deg[k - 1])
    return 180 + phase, unity, gain_db[0]


def main():
    env = session.environment()
    folder, supply = Path(env["dir"]), float(env["vdd"])
    cases = [(vc, code) for vc in (0.7, round(supply - 0.25, 4)) for code in (0, 31)]
    found, missed = {}, []

    # one ngspice for every case first, with ready and kick held; a case whose operating point it misses gets
    # a deck of its own
    deck, _ = session.write_deck(folder, "tauringtrim replica loop", [*PROBED, *AIDS[1]], Path.cwd(), broken_at_vbn)
    with session.Session(deck, folder / "run.log") as spice:
        spice.run("set num_threads=1", "set wr_singlescale", "set wr_vecnames")
        for vc, code in cases:
            try:
                spice.run(f"alterparam vc={vc}", f"alterparam code={code}", "reset")
                found[vc, code] = margin(*loop_gain(spice, f"loop_vc{vc}_code{code}.txt"))
            except SimulationError as error:
                missed.append(f"vc {vc} code {code}: {str(error).splitlines()[0]}")
                break
        spice.close()
    for line in missed:
        print(f"{line}; the remaining cases run on decks of their own")
    for vc, code in cases:
        pm, unity, dc = found[vc, code] if (vc, code) in found else case_margin(folder, vc, code)
        print(f"vc {vc} code {code}: phase margin {pm:.2f} deg at {unity / 1e6:.4g} MHz, dc gain {dc:.1f} dB")
        print(f"phase_margin_deg = {pm:.6g}")
        print(f"unity_gain_mhz = {unity / 1e6:.6g}")
        print(f"dc_gain_db = {dc:.6g}")


def case_margin(folder, vc, code):
    """Margin of one case, each from a deck and ngspice of its own, with the aids tried in turn."""
    failures = []
    for number, aid in enumerate(AIDS):
        deck, _ = session.write_deck(folder, "tauringtrim replica loop", [*PROBED, *aid, f".param vc={vc} code={code}"],
                                     Path.cwd(), broken_at_vbn)
        try:
            with session.Session(deck, folder / f"run_vc{vc}_code{code}_aid{number}.log") as spice:
                spice.run("set num_threads=1", "set wr_singlescale", "set wr_vecnames")
                found = margin(*loop_gain(spice, f"loop_vc{vc}_code{code}.txt"))
                spice.close()
            if failures:
                print(f"vc {vc} code {code}: operating point found with aid {number} after {'; '.join(failures)}")
            return found
        except SimulationError as error:
            failures.append(f"aid {number}: {str(error).splitlines()[0]}")
    raise SimulationError(f"vc {vc} code {code}: no operating point ({'; '.join(failures)})")

if __name__ == "__main__":
    try:
        main()
    except (SimulationError, OSError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
