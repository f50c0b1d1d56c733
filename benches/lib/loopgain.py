"""Loop gain of the self-biased reference: one gate of its loop broken in the simulated netlist.

break_gate() rewrites one subcircuit of a SPICE netlist: the one MOS whose gate is on the
given net and whose drain is elsewhere gets its gate on a new node, driven at AC through
a 1 F capacitor and held at the net's DC level through a 1 GH inductor, so the operating
point is that of the closed loop; a replica of the device (its own line, drain on a
follower of the drain net) keeps the net's load. The loop gain is then v(net) / v(gate).
"""

import math
import re

GATE = "loop_g"          # new nodes, checked against the subcircuit's own
DRAIN = "loop_d"
SOURCE = "loop_ac"


class LoopError(ValueError):
    """A netlist or a response that cannot give the loop gain asked for."""


def _logical_lines(text):
    """The netlist's lines with '+' continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def break_gate(netlist, subckt, net, device_kind="pmos"):
    """The netlist with the subcircuit's loop broken at the gate on `net` (see the module).

    Returns (new netlist, name of the broken device). The subcircuit must stand once, and
    exactly one MOS of `device_kind` in it must have its gate on `net` and its drain
    elsewhere.
    """
    lines = _logical_lines(netlist)
    starts = [k for k, line in enumerate(lines)
              if re.match(rf"\s*\.subckt\s+{re.escape(subckt)}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise LoopError(f"{len(starts)} definitions of subcircuit {subckt}, not one")
    start = starts[0]
    ends = [k for k in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[k], re.I)]
    if not ends:
        raise LoopError(f"subcircuit {subckt} has no .ends")
    end = ends[0]
    body = lines[start + 1:end]
    names = {field.lower() for line in body + [lines[start]] for field in line.split()}
    if {GATE, DRAIN, SOURCE} & names:
        raise LoopError(f"subcircuit {subckt} already uses a node named like the break's")
    found = []
    for k, line in enumerate(body):
        fields = line.split()
        if len(fields) < 6 or not fields[0].lower().startswith("x"):
            continue
        drain, gate, _source, _bulk, model = fields[1:6]
        if device_kind in model.lower() and gate.lower() == net.lower() and drain.lower() != net.lower():
            found.append(k)
    if len(found) != 1:
        raise LoopError(f"{len(found)} {device_kind} devices in {subckt} with the gate on {net} "
                        f"and the drain elsewhere, not one")
    fields = body[found[0]].split()
    name, drain, gate, source, bulk = fields[:5]
    rest = " ".join(fields[5:])
    broken = [
        f"{name} {drain} {GATE} {source} {bulk} {rest}",
        f"{name}_load {DRAIN} {gate} {source} {bulk} {rest}",
        f"e{name}_load {DRAIN} 0 {drain} 0 1",
        f"l{name}_break {gate} {GATE} 1e9",
        f"c{name}_break {GATE} {SOURCE} 1",
        f"v{name}_break {SOURCE} 0 dc 0 ac 1",
    ]
    body = body[:found[0]] + broken + body[found[0] + 1:]
    out = lines[:start + 1] + body + lines[end:]
    return "\n".join(out) + "\n", name


def peak_gain_db(freqs, mags):
    """(largest |T| in dB, its frequency, |T| in dB at the lowest frequency) over a sweep."""
    if len(freqs) != len(mags) or len(freqs) < 2:
        raise LoopError("frequency and magnitude lists differ in length or are too short")
    for value in list(freqs) + list(mags):
        if not (isinstance(value, (int, float)) and math.isfinite(value)):
            raise LoopError(f"not a finite number: {value!r}")
    if any(f <= 0.0 for f in freqs) or any(freqs[k] <= freqs[k - 1] for k in range(1, len(freqs))):
        raise LoopError("frequencies must be positive and rising")
    if any(m <= 0.0 for m in mags):
        raise LoopError("a loop-gain magnitude is not positive")
    peak = max(range(len(mags)), key=lambda k: mags[k])
    return 20.0 * math.log10(mags[peak]), freqs[peak], 20.0 * math.log10(mags[0])
