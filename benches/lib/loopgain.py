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
    """(netlist, broken device) with the subcircuit's loop broken at the gate on `net`."""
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
        f"{name}_load {DRAIN} {gate} {source} {bulk} {rest}",     # replica keeps the net's load
        f"e{name}_load {DRAIN} 0 {drain} 0 1",
        f"l{name}_break {gate} {GATE} 1e9",     # 1 GH holds the gate at the net's DC level
        f"c{name}_break {GATE} {SOURCE} 1",     # 1 F drives it at AC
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
