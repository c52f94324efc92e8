import numpy as np


def write_raw(path, columns, plot="Transient Analysis"):
    """A binary raw file as ngspice writes it: time first if there is one, node voltages as v(node)."""
    names = list(columns)
    values = [np.atleast_1d(np.asarray(columns[name], float)) for name in names]
    points = max(len(value) for value in values)
    header = f"Title: test\nDate: today\nPlotname: {plot}\nFlags: real\n"
    header += f"No. Variables: {len(names)}\nNo. Points: {points}\nVariables:\n"
    header += "".join(f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}\n" for index, name in enumerate(names))
    table = np.column_stack([np.broadcast_to(value, (points,)) for value in values])
    path.write_bytes((header + "Binary:\n").encode() + table.astype("<f8").tobytes())


def write_operating_point(path, voltages):
    write_raw(path, {f"v({node})": [value] for node, value in voltages.items() if node != "0"}, plot="Operating Point")
