import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import MeasurementError

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?([a-z]*)")


def spice_number(text):
    """A SPICE number with an optional scale suffix and unit (0.667n, 2nH, 1e-9)."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        raise ValueError(f"not a number: {text}")
    value, suffix, _unit = match.groups()
    return float(value) * SUFFIXES.get(suffix, 1.0)


def _lines(text):
    # Join continuations and drop comments, keeping the first line number of each card
    cards = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = re.split(r";|//|\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise MeasurementError(f"line {number}: continuation with nothing to continue")
            cards[-1] = (cards[-1][0], cards[-1][1] + " " + line[1:])
        else:
            cards.append((number, line))
    return cards


@dataclass
class Windings:
    name: str
    inductors: dict      # name: henries, in file order
    couplings: dict      # (name, name): k


def read_subcircuits(path):
    """The inductors and couplings of every .subckt in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")

    subcircuits = {}
    current = None
    for number, card in _lines(path.read_text()):
        where = f"{path}:{number}"
        tokens = card.split()
        keyword = tokens[0].lower()

        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"{where}: .subckt inside .subckt {current.name}")
            if len(tokens) < 2:
                raise MeasurementError(f"{where}: .subckt without a name")
            current = Windings(tokens[1].lower(), {}, {})
            continue
        if keyword == ".ends":
            if current is None:
                raise MeasurementError(f"{where}: .ends outside a .subckt")
            subcircuits[current.name] = current
            current = None
            continue
        if current is None or keyword[0] not in "lk":
            continue

        if len(tokens) != 4:
            raise MeasurementError(
                f"{where}: expected '{keyword[0].upper()}name a b value', read '{card}'")
        try:
            value = spice_number(tokens[3])
        except ValueError as error:
            raise MeasurementError(f"{where}: {error}") from None

        if keyword[0] == "l":
            if value <= 0:
                raise MeasurementError(f"{where}: {tokens[0]} is not a positive inductance")
            if keyword in current.inductors:
                raise MeasurementError(f"{where}: {tokens[0]} defined twice")
            current.inductors[keyword] = value
        else:
            first, second = tokens[1].lower(), tokens[2].lower()
            for inductor in (first, second):
                if inductor not in current.inductors:
                    raise MeasurementError(
                        f"{where}: {tokens[0]} couples {inductor}, which is not defined above")
            pair = tuple(sorted((first, second)))
            if first == second or pair in current.couplings:
                raise MeasurementError(f"{where}: {tokens[0]} repeats or self-couples {pair}")
            current.couplings[pair] = value

    if current is not None:
        raise MeasurementError(f"{path}: .subckt {current.name} has no .ends")
    return subcircuits


def inductance_matrix(windings):
    names = list(windings.inductors)
    inductance = np.array([windings.inductors[name] for name in names])
    coupling = np.eye(len(names))
    for (first, second), k in windings.couplings.items():
        i, j = names.index(first), names.index(second)
        coupling[i, j] = coupling[j, i] = k
    root = np.sqrt(inductance)
    return names, coupling * np.outer(root, root)


def winding_coupling(windings, groups):
    """Coupling between whole windings, each a list of its inductors in series aiding.

    groups maps a winding's name to its inductors. Returns {(name, name): k}.
    """
    names, matrix = inductance_matrix(windings)
    index = {}
    for winding, inductors in groups.items():
        index[winding] = []
        for inductor in inductors:
            if inductor.lower() not in names:
                raise MeasurementError(f"{windings.name}: no inductor {inductor}")
            index[winding].append(names.index(inductor.lower()))

    def mutual(first, second):
        return float(matrix[np.ix_(index[first], index[second])].sum())

    order = list(groups)
    return {(first, second): mutual(first, second) / np.sqrt(mutual(first, first) * mutual(second, second))
            for position, first in enumerate(order) for second in order[position + 1:]}


@dataclass
class Verdict:
    subcircuit: str
    windings: int
    least_eigenvalue: float   # H
    passive: bool


def check(path, subcircuit=None):
    """Passivity of the inductance matrix of each .subckt that holds inductors."""
    subcircuits = read_subcircuits(path)
    if subcircuit is not None:
        if subcircuit.lower() not in subcircuits:
            raise MeasurementError(f"{path}: no .subckt {subcircuit}")
        subcircuits = {subcircuit.lower(): subcircuits[subcircuit.lower()]}

    verdicts = []
    for windings in subcircuits.values():
        if not windings.inductors:
            continue
        _names, matrix = inductance_matrix(windings)
        eigenvalues = np.linalg.eigvalsh(matrix)
        # Round-off scales with the largest eigenvalue
        least = float(eigenvalues[0])
        passive = least >= -1e-12 * float(np.max(np.abs(eigenvalues)))
        verdicts.append(Verdict(windings.name, len(windings.inductors), least, passive))
    if not verdicts:
        raise MeasurementError(f"{path}: no inductors to check")
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m cavpa_meas.coupling",
        description="Check that the coupled inductors of each .subckt are passive.")
    parser.add_argument("files", nargs="+", type=Path)
    parser.add_argument("--subckt", help="check this subcircuit only")
    args = parser.parse_args(argv)

    status = 0
    for path in args.files:
        try:
            verdicts = check(path, args.subckt)
        except MeasurementError as error:
            print(f"coupling: {error}", file=sys.stderr)
            status = 1
            continue
        for verdict in verdicts:
            state = "passive" if verdict.passive else "NOT passive"
            print(f"{path}: {verdict.subcircuit}: {verdict.windings} windings, least eigenvalue "
                  f"{verdict.least_eigenvalue * 1e9:.4f} nH, {state}")
            if not verdict.passive:
                status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
