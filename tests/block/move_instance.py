# ----------------------------------------------------------------------
#  move_instance.py        Planted case: one instance moved in x
# ----------------------------------------------------------------------

# Runs under openroad -python: IN.odb OUT.odb MASTER DX. The first
# instance of MASTER by name moves DX database units to the right, and
# its name is printed.

import sys

import odb


def main(arguments):
    source, target, master, dx = arguments
    db = odb.dbDatabase.create()
    odb.read_db(db, source)
    block = db.getChip().getBlock()
    insts = sorted((inst for inst in block.getInsts() if inst.getMaster().getName() == master),
                   key=lambda inst: inst.getName())
    if not insts:
        print(f"move_instance: no instance of {master}", file=sys.stderr)
        return 2
    inst = insts[0]
    print(inst.getName())
    x, y = inst.getLocation()
    inst.setLocation(x + int(dx), y)
    odb.write_db(db, target)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
