import numpy as np

from dayguard.waveform import WaveformError


def read_raw(path):
    """Vectors of an ngspice binary raw file with one real plot, by lower-case name."""
    with open(path, "rb") as handle:
        blob = handle.read()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise WaveformError(f"{path}: no binary section")
    header = blob[:marker].decode("ascii", errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit():
                raise WaveformError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise WaveformError(f"{path}: flags {fields.get('Flags')!r}, a real plot wanted")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise WaveformError(f"{path}: header without variable or point count") from error
    if count != len(names) or count == 0:
        raise WaveformError(f"{path}: {len(names)} variables listed, {count} announced")
    data = blob[marker + len(b"Binary:\n"):]
    if len(data) != 8 * count * points:
        raise WaveformError(f"{path}: {len(data)} bytes of data, {8 * count * points} announced")
    table = np.frombuffer(data, dtype="<f8").reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}
