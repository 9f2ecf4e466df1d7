import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from dayguard import ngspice

# Kit library for each process corner. The kit characterises its cells at 125 C and -40 C only at the slow and fast
# corners, and at a supply 5% beyond the sign-off's own, so both are pessimistic against the corner they stand for.
LIBRARIES = {
    "tt": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "ss": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "ff": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class LibertyError(ValueError):
    """A library, cell, pin or table that is missing or can't be read."""


@dataclass
class Table:
    timing_type: str
    related_pin: str
    edge: str                   # rise or fall of the constrained pin
    variables: tuple
    indices: tuple
    values: np.ndarray

    def lookup(self, **transitions):
        """Linear interpolation in ns, extrapolated along the table's outer segments as timing tools do."""
        if set(transitions) != set(self.variables):
            raise LibertyError(f"{self.timing_type} wants {', '.join(self.variables)}, "
                               f"got {', '.join(sorted(transitions))}")
        values = self.values
        for variable, index in zip(self.variables, self.indices):
            x = transitions[variable]
            position = int(np.clip(np.searchsorted(index, x) - 1, 0, index.size - 2))
            weight = (x - index[position]) / (index[position + 1] - index[position])
            values = values[position] + weight * (values[position + 1] - values[position])
        return float(values)


def library_path(process):
    if process not in LIBRARIES:
        raise LibertyError(f"no standard-cell library for process corner {process!r}")
    path = ngspice.kit_root() / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBRARIES[process]
    if not path.is_file():
        raise LibertyError(f"{path} is missing")
    return path


def _group(text, opener):
    """Body of the first group that opens with the regular expression opener, by brace matching."""
    match = re.search(opener + r"\s*\{", text)
    if not match:
        raise LibertyError(f"no group matching {opener}")
    depth, start = 0, match.end() - 1
    for position in range(start, len(text)):
        if text[position] == "{":
            depth += 1
        elif text[position] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:position], position + 1
    raise LibertyError(f"unbalanced braces after {opener}")


def _groups(text, opener):
    bodies = []
    while True:
        try:
            body, end = _group(text, opener)
        except LibertyError as error:
            if "no group" in str(error):
                return bodies
            raise
        bodies.append(body)
        text = text[end:]


def _numbers(body, key):
    match = re.search(r"\b" + key + r"\s*\(([^)]*)\)", body)
    if not match:
        return None
    rows = re.findall(r'"([^"]*)"', match.group(1))
    if not rows or re.sub(r'"[^"]*"|[\s,\\]', "", match.group(1)):
        raise LibertyError(f"unreadable {key}")
    try:
        return [[float(item) for item in row.split(",")] for row in rows]
    except ValueError as error:
        raise LibertyError(f"unreadable {key}: {error}") from error


def _attribute(body, key):
    match = re.search(key + r'\s*:\s*"?([^";]+)"?\s*;', body)
    return match.group(1).strip() if match else None


def templates(text):
    """Variables of every lookup-table template, by template name."""
    found = {}
    for match in re.finditer(r"lu_table_template\s*\(\s*(\w+)\s*\)", text):
        body, _ = _group(text[match.start():], r"lu_table_template\s*\(\s*\w+\s*\)")
        variables = tuple(value for _, value in sorted(re.findall(r"variable_(\d)\s*:\s*(\w+)\s*;", body)))
        found[match.group(1)] = variables
    return found


def pin_tables(text, cell, pin):
    """Constraint tables of one pin of one cell."""
    variables = templates(text)
    cell_body, _ = _group(text, r'cell\s*\(\s*"?' + re.escape(cell) + r'"?\s*\)')
    pin_body, _ = _group(cell_body, r'pin\s*\(\s*"?' + re.escape(pin) + r'"?\s*\)')
    tables = []
    for timing in _groups(pin_body, r"timing\s*\(\s*\)"):
        timing_type = _attribute(timing, "timing_type")
        related = _attribute(timing, "related_pin")
        for edge in ("rise", "fall"):
            for match in re.finditer(edge + r"_constraint\s*\(\s*(\w+)\s*\)", timing):
                template = match.group(1)
                if template not in variables:
                    raise LibertyError(f"{cell}/{pin}: template {template} is not defined")
                body, _ = _group(timing[match.start():], edge + r"_constraint\s*\(\s*\w+\s*\)")
                names = variables[template]
                indices = []
                for number in range(1, len(names) + 1):
                    index = _numbers(body, f"index_{number}")
                    if index is None or len(index) != 1 or len(index[0]) < 2:
                        raise LibertyError(f"{cell}/{pin} {timing_type}: index_{number} missing or garbled")
                    indices.append(np.array(index[0]))
                values = _numbers(body, "values")
                if values is None:
                    raise LibertyError(f"{cell}/{pin} {timing_type}: no values")
                if len({len(row) for row in values}) != 1:
                    raise LibertyError(f"{cell}/{pin} {timing_type}: rows of unequal length")
                values = np.array(values)
                shape = tuple(index.size for index in indices)
                if len(names) == 1:
                    values = values.reshape(-1)
                if values.shape != shape:
                    raise LibertyError(f"{cell}/{pin} {timing_type}: values {values.shape}, indices {shape}")
                tables.append(Table(timing_type, related, edge, names, tuple(indices), values))
    return tables


def table(tables, timing_type, edge):
    chosen = [entry for entry in tables if entry.timing_type == timing_type and entry.edge == edge]
    if len(chosen) != 1:
        raise LibertyError(f"{len(chosen)} {timing_type} {edge} tables, one wanted")
    return chosen[0]


def reset_constraints(path, cell, pin):
    """Minimum low width, recovery and removal tables of an active-low asynchronous reset pin."""
    tables = pin_tables(Path(path).read_text(), cell, pin)
    return {"width": table(tables, "min_pulse_width", "fall"),
            "recovery": table(tables, "recovery_rising", "rise"),
            "removal": table(tables, "removal_rising", "rise")}
