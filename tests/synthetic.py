import numpy as np

PERIOD = 1 / 2.56e6


def clock(time, supply=1.2, start_low=True):
    """A 50 % clock with 0.5 ns edges; with start_low the first rising edge is at half a period."""
    phase = np.mod(time / PERIOD + (0.5 if start_low else 0.0), 1.0)
    edge = 0.5e-9 / PERIOD
    level = np.clip(np.minimum(phase, 0.5 + edge - phase) / edge, 0, 1)
    return supply * level


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as stream:
        stream.write(" ".join(f"{name:>16}" for name in names) + "\n")
        for row in table:
            stream.write(" ".join(f"{value: .9e}" for value in row) + "\n")


def write_raw(path, names, table, flags="real"):
    """An ngspice ascii rawfile of one plot: names of the variables and a table of points by variables."""
    table = np.atleast_2d(table)
    lines = ["Title: synthetic", "Date: none", "Plotname: Noise Spectral Density Curves", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {len(table)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(table):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
        lines.append("")
    with open(path, "w") as stream:
        stream.write("\n".join(lines) + "\n")
