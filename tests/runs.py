import numpy as np


def write(path, time, columns):
    """An ngspice wrdata file: each column beside its own copy of the time."""
    table = np.column_stack([value for column in columns for value in (time, column)])
    np.savetxt(path, table)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}
