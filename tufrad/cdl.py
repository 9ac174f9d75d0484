"""Reader for the hand-written CDL schematics (cells/<cell>.cdl).

Accepted, one cell per file:

    * comment
    *.PININFO A:I Y:O VDD:P VSS:G          directions of every port (required)
    *.SENSITIVE N1:N2 N1:N3                node pairs of interest to the upset sweeps
    *.SEPARATE N3:Q                        pairs that must not upset together: their
                                           drains stay the own spacing rule apart
    .SUBCKT name port ...
    XMN1 d g s b sg13_hv_nmos w=0.74u l=0.45u [ng=1] [m=1]    (M... also accepted)
    D1 anode cathode dantenna w=0.78u l=0.78u
    .ENDS

Anything else (an unknown device, a floating port, a missing direction, a bad
number) is refused with file:line and the cause.
"""
from __future__ import annotations

import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

MOS_MODELS = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
DIODE_MODELS = {"dantenna"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT", "P": "POWER", "G": "GROUND"}
_SI = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "": 1.0}


class CdlError(Exception):
    pass


@dataclass
class Device:
    name: str
    model: str
    nets: dict[str, str]          # terminal -> net (d, g, s, b) or (a, c)
    w: int                        # total width, nm
    l: int                        # nm
    ng: int = 1
    line: int = 0

    @property
    def kind(self) -> str:
        return MOS_MODELS.get(self.model, "diode")


@dataclass
class Cell:
    name: str
    ports: list[str]
    directions: dict[str, str]
    devices: list[Device]
    sensitive: list[tuple[str, str]] = field(default_factory=list)
    path: Path | None = None
    separate: list[tuple[str, str]] = field(default_factory=list)

    def nets(self) -> set[str]:
        return {n for d in self.devices for n in d.nets.values()} | set(self.ports)

    @property
    def supplies(self) -> tuple[str, str]:
        vdd = [p for p, d in self.directions.items() if d == "POWER"]
        vss = [p for p, d in self.directions.items() if d == "GROUND"]
        return vdd[0], vss[0]


def _value(tok: str, where: str) -> float:
    m = re.fullmatch(r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)([unpfm]?)", tok)
    if not m:
        raise CdlError(f"{where}: cannot read number {tok!r}")
    return float(m.group(1)) * _SI[m.group(2)]


def parse(path: Path | str) -> Cell:
    path = Path(path)
    try:
        raw = path.read_text().splitlines()
    except OSError as e:
        raise CdlError(f"{path}: cannot read ({e.strerror})") from None
    # join '+' continuation lines, keeping the first line's number
    lines: list[tuple[int, str]] = []
    for i, text in enumerate(raw, 1):
        if text.startswith("+") and lines:
            n, prev = lines[-1]
            lines[-1] = (n, prev + " " + text[1:])
        else:
            lines.append((i, text))

    name = None
    ports: list[str] = []
    subckt_line = 0
    directions: dict[str, str] = {}
    sensitive: list[tuple[str, str]] = []
    separate: list[tuple[str, str]] = []
    devices: list[Device] = []
    ended = False
    for n, text in lines:
        where = f"{path}:{n}"
        t = text.strip()
        if not t:
            continue
        up = t.upper()
        if up.startswith("*.PININFO"):
            for tok in t.split()[1:]:
                pin, _, d = tok.partition(":")
                if d.upper() not in DIRECTIONS:
                    raise CdlError(f"{where}: pin direction {tok!r} must be one of {','.join(DIRECTIONS)}")
                directions[pin] = DIRECTIONS[d.upper()]
            continue
        if up.startswith("*.SENSITIVE") or up.startswith("*.SEPARATE"):
            for tok in t.split()[1:]:
                a, _, b = tok.partition(":")
                if not a or not b or a == b:
                    raise CdlError(f"{where}: sensitive pair {tok!r} must be NODE:OTHER")
                (separate if up.startswith("*.SEPARATE") else sensitive).append((a, b))
            continue
        if t.startswith("*"):
            continue
        if ended:
            raise CdlError(f"{where}: text after .ENDS (one cell per file)")
        if up.startswith(".SUBCKT"):
            toks = t.split()
            if name is not None:
                raise CdlError(f"{where}: second .SUBCKT (one cell per file)")
            if len(toks) < 2:
                raise CdlError(f"{where}: .SUBCKT without a name")
            name, ports, subckt_line = toks[1], toks[2:], n
            if len(set(ports)) != len(ports):
                raise CdlError(f"{where}: a port is listed twice")
            continue
        if up.startswith(".ENDS"):
            if name is None:
                raise CdlError(f"{where}: .ENDS without .SUBCKT")
            ended = True
            continue
        if name is None:
            raise CdlError(f"{where}: device outside .SUBCKT")
        devices.append(_device(t, where, n))

    if name is None:
        raise CdlError(f"{path}:1: no .SUBCKT found")
    if not ended:
        raise CdlError(f"{path}:{lines[-1][0]}: .SUBCKT {name} has no .ENDS")
    where = f"{path}:{subckt_line}"
    used = {net for d in devices for net in d.nets.values()}
    for p in ports:
        if p not in directions:
            raise CdlError(f"{where}: port {p} has no direction in *.PININFO")
        if p not in used and devices and directions.get(p) not in ("POWER", "GROUND"):
            raise CdlError(f"{where}: port {p} is floating (no device connects to it)")
    for p in directions:
        if p not in ports:
            raise CdlError(f"{where}: *.PININFO names {p}, which is not a port")
    dirs = list(directions.values())
    if dirs.count("POWER") != 1 or dirs.count("GROUND") != 1:
        raise CdlError(f"{where}: need exactly one POWER (:P) and one GROUND (:G) port")
    nets = used | set(ports)
    for a, b in sensitive + separate:
        for x in (a, b):
            if x not in nets:
                raise CdlError(f"{where}: sensitive node {x} is not a net of {name}")
    for pair in separate:  # a pair kept apart is a sensitive pair too
        if pair not in sensitive and pair[::-1] not in sensitive:
            sensitive.append(pair)
    return Cell(name, ports, directions, devices, sensitive, path, separate)


def _device(t: str, where: str, line: int) -> Device:
    toks = t.split()
    inst = toks[0]
    params = {}
    pos = []
    for tok in toks[1:]:
        if "=" in tok:
            k, _, v = tok.partition("=")
            params[k.lower()] = v
        else:
            pos.append(tok)
    if not pos:
        raise CdlError(f"{where}: device {inst} has no model")
    model, nets = pos[-1], pos[:-1]
    kind = inst[0].upper()
    if model in MOS_MODELS:
        if kind not in "XM":
            raise CdlError(f"{where}: {inst}: a MOS card must start with X or M")
        if len(nets) != 4:
            raise CdlError(f"{where}: {inst}: {model} needs 4 nets (d g s b), got {len(nets)}")
        term = dict(zip("dgsb", nets))
    elif model in DIODE_MODELS:
        if kind not in "XD":
            raise CdlError(f"{where}: {inst}: a diode card must start with X or D")
        if len(nets) != 2:
            raise CdlError(f"{where}: {inst}: {model} needs 2 nets (anode cathode), got {len(nets)}")
        term = dict(zip("ac", nets))
    else:
        raise CdlError(f"{where}: {inst}: unknown device {model!r} "
                       f"(allowed: {', '.join(sorted(MOS_MODELS) + sorted(DIODE_MODELS))})")
    for k in ("w", "l"):
        if k not in params:
            raise CdlError(f"{where}: {inst}: parameter {k} missing")
    w = int(round(_value(params["w"], where) * 1e9))
    l = int(round(_value(params["l"], where) * 1e9))
    ng = int(_value(params.get("ng", "1"), where))
    if w <= 0 or l <= 0 or ng < 1:
        raise CdlError(f"{where}: {inst}: w, l and ng must be positive")
    for k in params:
        if k not in ("w", "l", "ng", "m"):
            raise CdlError(f"{where}: {inst}: unknown parameter {k}")
    if int(_value(params.get("m", "1"), where)) != 1:
        raise CdlError(f"{where}: {inst}: m > 1 is not drawn; use ng")
    return Device(inst, model, term, w, l, ng, line)


def main(argv: list[str]) -> int:
    rc = 0
    for p in argv[1:]:
        try:
            c = parse(p)
            print(f"{p}: {c.name}: {len(c.devices)} devices, ports {' '.join(c.ports)}")
        except CdlError as e:
            print(f"tufrad.cdl: error: {e}", file=sys.stderr)
            rc = 1
    return rc


if __name__ == "__main__":
    sys.exit(main(sys.argv))
