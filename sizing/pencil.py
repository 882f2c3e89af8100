import math
import os
import re
import sys

os.environ['OPENBLAS_NUM_THREADS'] = '1'
os.environ['OMP_NUM_THREADS'] = '1'
import numpy as np

# worst relative error allowed against the ac sweep, and the step between the points checked
limit = 1e-3
stride = 20

entry = re.compile(r'Row:\s*(\d+)\s+Col:\s*(\d+)\s+Value:\s*(\S+)$')


def fail(message):
    sys.exit(f'pencil: {message}')


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        fail(f'{where}: {text!r} is not a number')
    if not math.isfinite(value):
        fail(f'{where}: {text!r} is not a finite number')
    return value


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        fail(f'cannot read {path}: {error.strerror}')


def read_log(path):
    lines = read_lines(path)

    # mdump under klu prints column by column, so a falling column starts the next dump
    dumps = []
    for index, line in enumerate(lines):
        if 'Row:' not in line:
            continue
        match = entry.search(line.rstrip())
        if not match:
            fail(f'{path} line {index + 1}: garbled matrix entry')
        row, column = int(match[1]), int(match[2])
        value = number(match[3], f'{path} line {index + 1}')
        if row < 1 or column < 1:
            fail(f'{path} line {index + 1}: row and column count from 1')
        if not dumps or column < dumps[-1][-1][1]:
            dumps.append([])
        dumps[-1].append((row, column, value))

    # ngspice numbers the netlist nodes first, in the order of the table, and leaves
    # internal nodes out of it, so only the names before the first '#' are counted
    nodes = None
    for index in range(len(lines) - 1):
        if lines[index].split() == ['Node', 'Voltage'] and lines[index + 1].split() == ['----', '-------']:
            nodes = {}
            for line in lines[index + 2:]:
                fields = line.split()
                if not fields or '#' in fields[0]:
                    break
                if len(fields) != 2 or fields[0] in nodes:
                    fail(f'{path}: garbled node table line {line!r}')
                nodes[fields[0]] = len(nodes)
            break
    return dumps, nodes


def read_ac(path):
    lines = read_lines(path)
    rows = []
    for index, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != 3:
            fail(f'{path} line {index}: expected frequency, real and imaginary part')
        rows.append([number(field, f'{path} line {index}') for field in fields])
    if not rows:
        fail(f'{path} holds no sweep points')
    data = np.array(rows)
    if np.any(data[:, 0] <= 0):
        fail(f'{path}: a frequency is not positive')
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def dense(triples, size):
    matrix = np.zeros((size, size))
    for row, column, value in triples:
        matrix[row - 1, column - 1] += value
    return matrix


def main():
    if len(sys.argv) != 4:
        fail('usage: python3 sizing/pencil.py LOG AC_FILE TOP_HZ')
    log, ac_file = sys.argv[1], sys.argv[2]
    top = number(sys.argv[3], 'TOP_HZ')
    if top <= 0:
        fail(f'TOP_HZ is {top:g}, not positive')

    dumps, nodes = read_log(log)
    if len(dumps) != 2:
        fail(f'{log}: found {len(dumps)} matrix dumps, expected 2 (op, then tran)')
    if [triple[:2] for triple in dumps[0]] != [triple[:2] for triple in dumps[1]]:
        fail(f'{log}: the two matrix dumps hold different entries')
    if nodes is None:
        fail(f'{log} holds no node table')
    for name in ('in', 'out', 'nag'):
        if name not in nodes:
            fail(f'node {name} is not in the node table of {log}')
    node_in, node_out, probe = nodes['in'], nodes['out'], nodes['nag']
    size = max(max(row, column) for row, column, _ in dumps[0])
    if max(nodes.values()) >= size:
        fail(f'{log}: the node table is longer than the {size} x {size} matrix')
    frequency, reference = read_ac(ac_file)

    g = dense(dumps[0], size)
    jacobian = dense(dumps[1], size)
    others = np.delete(np.arange(size), probe)
    if abs(g[probe, probe] - 1) > 1e-6 or np.any(g[probe, others]) or np.any(g[others, probe]):
        fail(f'{log}: node nag is not the isolated 1 ohm probe')
    ag0 = jacobian[probe, probe] - g[probe, probe]
    if not ag0 > 0:
        fail(f'{log}: ag0 is {ag0:g}, not positive')
    c = (jacobian - g) / ag0

    # the source row holds only v(in) = 1, and the ac drive enters there
    unit = np.zeros(size)
    unit[node_in] = 1
    sources = [row for row in range(size) if np.array_equal(g[row], unit) and not np.any(c[row])]
    if len(sources) != 1:
        fail(f'{log}: {len(sources)} source rows hold node in, expected 1')
    drive = np.zeros(size)
    drive[sources[0]] = 1

    worst = 0
    for index in range(0, len(frequency), stride):
        try:
            x = np.linalg.solve(g + 2j * math.pi * frequency[index] * c, drive)
        except np.linalg.LinAlgError:
            fail(f'the pencil is singular at {frequency[index]:g} Hz')
        with np.errstate(divide='ignore', invalid='ignore'):
            error = abs(x[node_out] / x[node_in] - reference[index]) / abs(reference[index])
        if not error <= limit:
            fail(f'the pencil misses the ac sweep by {error:.3e} at {frequency[index]:g} Hz, limit {limit:g}')
        worst = max(worst, error)

    # g + s c is singular at s = -1/lam for every eigenvalue lam of g^-1 c, the probe left out
    try:
        lam = np.linalg.eigvals(np.linalg.solve(g[np.ix_(others, others)], c[np.ix_(others, others)]))
    except np.linalg.LinAlgError:
        fail(f'{log}: the conductance matrix is singular')
    lam = lam[(lam != 0) & (lam.imag >= 0)]
    poles = -1 / lam
    poles = poles[np.abs(poles) <= 2 * math.pi * top]
    for pole in poles[np.argsort(np.abs(poles))]:
        print(f'pole = {pole.real:.9e} {abs(pole.imag):.9e}')
    print(f'ac_error = {worst:.3e}')


main()
