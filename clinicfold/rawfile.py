import numpy as np
from spicelib import RawRead, SpiceReadException


class RawFileError(ValueError):
    pass


# spicelib needs the Plotname line
REQUIRED_KEYS = ("Plotname", "Flags", "No. Variables", "No. Points")


def _split_header(data, path):
    header = {}
    variables = []
    offset = 0
    in_variables = False

    while True:
        end = data.find(b"\n", offset)
        if end < 0:
            raise RawFileError(f"{path}: header ends before a Values: or Binary: line")
        try:
            line = data[offset:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: non-text byte in the header") from None
        offset = end + 1

        if line in ("Values:", "Binary:"):
            return header, variables, line[:-1].lower(), offset

        if in_variables and line[:1] in ("\t", " ") and line.strip():
            fields = line.split()
            if len(fields) < 3:
                raise RawFileError(f"{path}: bad variable line {line!r}")
            if fields[0] != str(len(variables)):
                raise RawFileError(f"{path}: variable index {fields[0]} out of order")
            variables.append(fields[1])
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        if not colon:
            raise RawFileError(f"{path}: unparsed header line {line!r}")
        key = key.strip()
        if key == "Variables":
            in_variables = True
            continue
        if key in header:
            raise RawFileError(f"{path}: second {key!r} line in the header")
        header[key] = value.strip()


def _integer(header, key, path):
    try:
        value = int(header[key])
    except ValueError:
        raise RawFileError(f"{path}: {key!r} is not an integer: {header[key]!r}") from None
    if value < 1:
        raise RawFileError(f"{path}: {key!r} must be positive, got {value}")
    return value


def _check_ascii(body, points, variable_count, path):
    # spicelib drops bytes that do not decode and ignores a tail of under 20 bytes
    try:
        text = body.decode("ascii")
    except UnicodeDecodeError:
        raise RawFileError(f"{path}: non-text byte in the Values section") from None

    fields = 0
    for line in text.split("\n"):
        # The next plot, if any, starts at its Title line
        if line.startswith("Title:"):
            break
        fields += len(line.split())

    expected = points * (variable_count + 1)
    if fields != expected:
        raise RawFileError(
            f"{path}: Values section holds {fields} fields, expected {expected} "
            f"({points} points of an index and {variable_count} values)")


def _check_binary(body, points, variable_count, complex_data, path):
    # spicelib reads stray bytes, or the next plot's header after a short plot, as data
    width = 16 if complex_data else 8
    size = points * variable_count * width
    if len(body) < size:
        raise RawFileError(
            f"{path}: Binary section holds {len(body)} bytes, expected {size} "
            f"({points} points x {variable_count} variables x {width} bytes)")
    rest = body[size:]
    if rest and not rest.lstrip().startswith(b"Title:"):
        raise RawFileError(f"{path}: {len(rest)} stray bytes after the Binary section")


def _read_plot(path, variables, kind):
    try:
        plot = RawRead(path, traces_to_read=None, dialect="ngspice", verbose=False).plots[0]
        plot.read_trace_data(variables)
        # get_wave() returns the absolute value of a time axis, so the stored data is taken
        return {name: np.array(plot.get_trace(name).data) for name in variables}
    except (SpiceReadException, ValueError, KeyError, IndexError) as error:
        if kind == "values":
            raise RawFileError(
                f"{path}: bad value or point index in the Values section ({error})") from None
        raise RawFileError(f"{path}: spicelib cannot read the plot ({error})") from None


def read_raw(path):
    """Return the first plot of an ngspice raw file as {name: array}."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawFileError(f"{path}: empty file")
    # spicelib reports a missing Title line as an unknown encoding
    if not data.startswith(b"Title:"):
        raise RawFileError(f"{path}: file does not begin with a Title line")

    header, variables, kind, offset = _split_header(data, path)

    # HEADER CHECKS
    # spicelib accepts a wrong variable count, unknown flags and, in a Values file, a repeated name
    for key in REQUIRED_KEYS:
        if key not in header:
            raise RawFileError(f"{path}: header has no {key!r} line")
    if not variables:
        raise RawFileError(f"{path}: header has no Variables list")
    variable_count = _integer(header, "No. Variables", path)
    points = _integer(header, "No. Points", path)
    if variable_count != len(variables):
        raise RawFileError(
            f"{path}: 'No. Variables' is {variable_count} "
            f"but {len(variables)} variables are listed")
    if len(set(variables)) != len(variables):
        raise RawFileError(f"{path}: repeated variable name")

    flags = header["Flags"].lower().split()
    if "complex" in flags:
        complex_data = True
    elif "real" in flags:
        complex_data = False
    else:
        raise RawFileError(f"{path}: unknown Flags {header['Flags']!r}")

    # LENGTH CHECKS
    body = data[offset:]
    if kind == "values":
        _check_ascii(body, points, variable_count, path)
    else:
        _check_binary(body, points, variable_count, complex_data, path)

    # DATA
    vectors = _read_plot(path, variables, kind)
    # spicelib passes nan and inf through
    for name, values in vectors.items():
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"{path}: non-finite value in {name!r}")
    return vectors


def vector(vectors, name, path=""):
    if name not in vectors:
        where = f"{path}: " if path else ""
        raise RawFileError(
            f"{where}no vector {name!r}; available: {', '.join(sorted(vectors))}")
    return vectors[name]


def write_raw(path, vectors, binary=True, plotname="Transient Analysis"):
    """Write {name: array} as a one-plot raw file in the ngspice layout."""
    names = list(vectors)
    columns = [np.asarray(vectors[name]) for name in names]
    points = len(columns[0])
    if any(column.shape != (points,) for column in columns):
        raise ValueError("every vector must be 1-D with the same length")
    complex_data = any(np.iscomplexobj(column) for column in columns)
    table = np.column_stack(columns).astype(complex if complex_data else float)

    lines = [
        "Title: clinicfold",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    for index, name in enumerate(names):
        kind = name if name in ("time", "frequency") else "voltage"
        lines.append(f"\t{index}\t{name}\t{kind}")

    if binary:
        lines.append("Binary:")
        if complex_data:
            body = np.stack([table.real, table.imag], axis=-1)
        else:
            body = table
        payload = body.astype("<f8").tobytes()
    else:
        lines.append("Values:")
        rows = []
        for index, row in enumerate(table):
            if complex_data:
                cells = [f"{value.real:.15e},{value.imag:.15e}" for value in row]
            else:
                cells = [f"{value:.15e}" for value in row]
            rows.append(f" {index}\t" + "\n\t".join(cells) + "\n\n")
        payload = "".join(rows).encode("ascii")

    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\n").encode("ascii") + payload)
