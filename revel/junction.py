"""Source and drain junction geometry of an ASAP7 FinFET from its fin and finger counts."""
import math
import re

# Drawn geometry, from the kit's design rule manual (ASAP7 PDK design rule manual, Section 3.3
# FIN design rules, rule FIN.S.1, and Section 3.4 GATE design rules, rules GATE.W.1, GATE.S.1
# and GATE.ACTIVE.EX.2). The drawn gate is always 20 nm, so a longer l changes the model's
# channel and not the diffusion between gates.
FIN_PITCH = 27e-9         # active height per fin
GATE_PITCH = 54e-9
GATE_WIDTH = 20e-9
END_EXTENSION = 25e-9     # active past the outer gate, not shared
SHARED_LENGTH = GATE_PITCH - GATE_WIDTH

# The kit's 7.5-track cells draw three fins a finger (INVx1 nfin=3, INVx2 nfin=6).
FINS_PER_FINGER = 3


def fingers_for(nfin):
    return max(1, math.ceil(nfin / FINS_PER_FINGER))


def areas(nfin, fingers=None):
    """ASEJ, ADEJ (m^2) and PSEJ, PDEJ (m) of a device of nfin fins in fingers fingers.

    Diffusion regions alternate source, drain, source from the left end, so an even finger count
    puts every drain between two gates. Perimeters leave out the edge under the gate, which
    BSIM-CMG counts in its gate-edge sidewall terms.
    """
    if not isinstance(nfin, int) or nfin < 1:
        raise ValueError(f"nfin must be a whole number of fins, not {nfin!r}")
    fingers = fingers_for(nfin) if fingers is None else fingers
    if not isinstance(fingers, int) or not 1 <= fingers <= nfin:
        raise ValueError(f"{fingers!r} fingers cannot hold {nfin} fins")
    height = FIN_PITCH * nfin / fingers
    totals = {"source": [0.0, 0.0], "drain": [0.0, 0.0]}
    for region in range(fingers + 1):
        end = region in (0, fingers)
        length = END_EXTENSION if end else SHARED_LENGTH
        perimeter = height + 2 * length if end else 2 * length
        side = totals["source" if region % 2 == 0 else "drain"]
        side[0] += height * length
        side[1] += perimeter
    return {"asej": totals["source"][0], "adej": totals["drain"][0],
            "psej": totals["source"][1], "pdej": totals["drain"][1]}


def fields(nfin, fingers=None):
    """The instance parameters as they go on a device line."""
    return " ".join(f"{name}={value:.4g}" for name, value in areas(nfin, fingers).items())


DEVICE = re.compile(r"^(?P<name>[nN]\S*)\s+(?P<nodes>(\S+\s+){4})(?P<model>[np]mos_\w+)\b(?P<rest>.*)$")


def annotate(line):
    """A transistor line with its junction fields added; a fingers= entry is taken off the line.

    A line that names a kit model but does not parse, or that has no whole nfin, raises
    ValueError so that a garbled device never reaches a simulation without its junctions.
    """
    match = DEVICE.match(line.strip())
    if not match:
        raise ValueError(f"not a transistor line: {line.strip()!r}")
    rest = match.group("rest")
    if re.search(r"\b(asej|adej|psej|pdej)\s*=", rest, re.I):
        raise ValueError(f"device already carries junction fields: {line.strip()!r}")
    nfin = re.search(r"\bnfin\s*=\s*(\S+)", rest, re.I)
    if not nfin or not re.fullmatch(r"\d+", nfin.group(1)):
        raise ValueError(f"device has no whole nfin: {line.strip()!r}")
    fingers = re.search(r"\bfingers\s*=\s*(\S+)", rest, re.I)
    count = None
    if fingers:
        if not re.fullmatch(r"\d+", fingers.group(1)):
            raise ValueError(f"device has a garbled fingers entry: {line.strip()!r}")
        count = int(fingers.group(1))
        rest = rest[:fingers.start()] + rest[fingers.end():]
    head = f"{match.group('name')} {' '.join(match.group('nodes').split())} {match.group('model')}"
    return f"{head} {' '.join(rest.split())} {fields(int(nfin.group(1)), count)}"
