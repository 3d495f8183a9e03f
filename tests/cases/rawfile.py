# ----------------------------------------------------------------------------
# rawfile.py    writes raw files in ngspice's two formats
# ----------------------------------------------------------------------------

import numpy as np

KINDS = {"frequency": "frequency grid=3", "time": "time"}


def write(path, plotname, columns, binary=True, title="* towgain test case"):
    """columns: {vector name: values}, the scale first. Complex values make a complex plot."""
    names = list(columns)
    data = np.array([np.asarray(columns[name]) for name in names])
    is_complex = np.iscomplexobj(data)
    points = data.shape[1]
    lines = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  1970", "Command: towgain test case",
             f"Plotname: {plotname}", f"Flags: {'complex' if is_complex else 'real'}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    for index, name in enumerate(names):
        kind = KINDS.get(name, "current" if name.startswith("i(") else "voltage")
        lines.append(f"\t{index}\t{name}\t{kind}")
    head = "\n".join(lines) + "\n"
    if binary:
        body = data.T.astype(complex if is_complex else float)
        if is_complex:
            body = np.stack([body.real, body.imag], axis=-1)
        blob = head.encode() + b"Binary:\n" + body.astype("<f8").tobytes()
    else:
        rows = []
        for point in range(points):
            for index in range(len(names)):
                value = data[index, point]
                text = f"{value.real:.15e},{value.imag:.15e}" if is_complex else f"{value.real:.15e}"
                rows.append(f" {point}\t{text}" if index == 0 else f"\t{text}")
            rows.append("")
        blob = (head + "Values:\n" + "\n".join(rows) + "\n").encode()
    with open(path, "wb") as file:
        file.write(blob)
    return path
