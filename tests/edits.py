def garble(lines):
    lines[100] = lines[100].replace("e", "x", 1)
    return lines


def cut_last_row(lines):
    lines[-1] = lines[-1][:40]
    return lines


def cut_last_number(lines):
    lines[-1] = lines[-1].rstrip("\n")[:-2]
    return lines


def short_row(lines):
    lines[700] = " ".join(lines[700].split()[:-1]) + "\n"
    return lines


def uneven(lines):
    fields = lines[500].split()
    fields[0] = repr(float(fields[0]) + 1e-13)
    lines[500] = " ".join(fields) + "\n"
    return lines
