# ----------------------------------------------------------------------
#  longest.py              Width bound of arc files by Bellman-Ford
# ----------------------------------------------------------------------

import pathlib
import re
import sys

import numpy as np
from scipy.sparse import csr_array
from scipy.sparse.csgraph import NegativeCycleError, bellman_ford

FIELDS     = {"cell": 4, "node": 10, "arc": 5, "end": 3}
NODE_KINDS = ("left", "right", "symbol", "hwire", "vwire")
ARC_KINDS  = ("simple", "connection", "boundary", "dual")
BOUNDARY   = {0: "left", 1: "right"}
INTEGER    = re.compile(r"-?[0-9]+")


class ArcFileError(Exception):
    pass


# ----------------------------------------------------------------------
#  Reading and checks
# ----------------------------------------------------------------------

def integer(path, number, text, what):
    if not INTEGER.fullmatch(text):
        raise ArcFileError(f"{path}:{number}: {what} '{text}' is not an integer")
    return int(text)


def read_arcs(path):
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise ArcFileError(f"{path}: cannot read ({error.strerror})")
    except UnicodeDecodeError:
        raise ArcFileError(f"{path}: not a text file")

    name = None
    nodes = {}
    arcs = []
    end = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        record = fields[0]
        if record not in FIELDS:
            raise ArcFileError(f"{path}:{number}: unknown record '{record}'")
        if len(fields) != FIELDS[record]:
            raise ArcFileError(f"{path}:{number}: {record} needs {FIELDS[record]} fields, has {len(fields)}")
        if end is not None:
            raise ArcFileError(f"{path}:{number}: {record} after the end line")

        if record == "cell":
            if name is not None:
                raise ArcFileError(f"{path}:{number}: second cell line")
            for what, value in zip(("width", "height"), fields[2:]):
                integer(path, number, value, what)
            name = fields[1]

        elif record == "node":
            identifier = integer(path, number, fields[1], "node id")
            kind, group = fields[2], fields[3]
            if kind not in NODE_KINDS:
                raise ArcFileError(f"{path}:{number}: unknown node kind '{kind}'")
            if group != "-":
                integer(path, number, group, "group")
            for what, value in zip(("x1", "y1", "x2", "y2"), fields[6:]):
                integer(path, number, value, what)
            if identifier in nodes:
                raise ArcFileError(f"{path}:{number}: node {identifier} already given on line {nodes[identifier][1]}")
            nodes[identifier] = (kind, number)

        elif record == "arc":
            source = integer(path, number, fields[1], "from node")
            target = integer(path, number, fields[2], "to node")
            weight = integer(path, number, fields[3], "weight")
            if fields[4] not in ARC_KINDS:
                raise ArcFileError(f"{path}:{number}: unknown arc kind '{fields[4]}'")
            arcs.append((source, target, weight, number))

        else:
            end = (integer(path, number, fields[1], "node count"),
                   integer(path, number, fields[2], "arc count"), number)

    if end is None:
        raise ArcFileError(f"{path}: no end line")
    node_count, arc_count, end_line = end
    if name is None:
        raise ArcFileError(f"{path}: no cell line")
    if len(nodes) != node_count:
        raise ArcFileError(f"{path}:{end_line}: end gives {node_count} nodes, file has {len(nodes)}")
    if len(arcs) != arc_count:
        raise ArcFileError(f"{path}:{end_line}: end gives {arc_count} arcs, file has {len(arcs)}")
    if node_count < 2:
        raise ArcFileError(f"{path}:{end_line}: a cell needs at least the left and right nodes 0 and 1")
    missing = sorted(set(range(node_count)) - set(nodes))
    if missing:
        raise ArcFileError(f"{path}:{end_line}: node {missing[0]} missing, ids must run 0 to {node_count - 1}")

    for identifier, (kind, number) in nodes.items():
        expected = BOUNDARY.get(identifier)
        if expected and kind != expected:
            raise ArcFileError(f"{path}:{number}: node {identifier} must be {expected}, is {kind}")
        if not expected and kind in BOUNDARY.values():
            raise ArcFileError(f"{path}:{number}: node {identifier} has boundary kind {kind}")
    for source, target, weight, number in arcs:
        for node in (source, target):
            if node not in nodes:
                raise ArcFileError(f"{path}:{number}: arc to unknown node {node}")

    return name, node_count, arcs


# ----------------------------------------------------------------------
#  Longest path
# ----------------------------------------------------------------------

def longest_path(path, node_count, arcs):
    merged = {}
    for source, target, weight, _ in arcs:
        key = (source, target)
        merged[key] = max(weight, merged.get(key, weight))

    pairs = sorted(merged)
    sources = np.array([source for source, _ in pairs], dtype=np.int64)
    targets = np.array([target for _, target in pairs], dtype=np.int64)
    negated = np.array([-merged[pair] for pair in pairs], dtype=np.float64)
    starts = np.zeros(node_count + 1, dtype=np.int64)
    np.cumsum(np.bincount(sources, minlength=node_count), out=starts[1:])

    # Build the CSR arrays directly and never pass a dense matrix, because
    # csgraph reads a dense zero as no edge and a zero-weight arc would vanish.
    graph = csr_array((negated, targets, starts), shape=(node_count, node_count))

    try:
        distance = bellman_ford(graph, directed=True, indices=0)
    except NegativeCycleError:
        raise ArcFileError(f"{path}: positive cycle reachable from the left node")
    if np.isinf(distance[1]):
        raise ArcFileError(f"{path}: right node 1 cannot be reached from the left node 0")
    return int(round(-distance[1]))


# ----------------------------------------------------------------------
#  Command
# ----------------------------------------------------------------------

def main(arguments):
    if not arguments:
        print("usage: longest.py FILE.arcs ...", file=sys.stderr)
        return 2

    results = []
    problems = []
    for argument in arguments:
        path = pathlib.Path(argument)
        try:
            name, node_count, arcs = read_arcs(path)
            results.append(f"bound  {name}  {longest_path(path, node_count, arcs)}")
        except ArcFileError as error:
            problems.append(str(error))

    if problems:
        print("\n".join(problems), file=sys.stderr)
        return 2
    print("\n".join(results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
