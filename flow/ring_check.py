# Pad ring check

import argparse
import re
import sys
from pathlib import Path

import odb

CELL = "haclamp"
BOND = "bondpad_70x70"
KIT_LIBRARY = "sg13g2_io"

# Ring pin of the kit that each supply pin of the cell must share a net with
SUPPLIES = {"iovdd": "iovdd", "iovss": "iovss", "iovss_clamp": "iovss", "vdd": "vdd", "vss": "vss"}

PLANTS = ["clamp_return_off"]


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(1)


def ring_nets(block):
    """Return the one net that each ring pin of the kit's cells is on."""
    found = {pin: set() for pin in set(SUPPLIES.values())}
    for inst in block.getInsts():
        if inst.getMaster().getLib().getName() != KIT_LIBRARY:
            continue
        for pin in found:
            iterm = inst.findITerm(pin)
            if iterm is not None:
                net = iterm.getNet()
                found[pin].add(net.getName() if net is not None else None)
    nets = {}
    for pin, names in found.items():
        if len(names) != 1 or None in names:
            fail(f"the kit's {pin} pins are not on one net: {sorted(str(name) for name in names)}")
        name = names.pop()
        if name != pin.upper():
            fail(f"the kit's {pin} pins are on {name}, not {pin.upper()}")
        nets[pin] = name
    return nets


def covers(bond, pin):
    """True when the bond pad's box touches the pin's box along the pin's whole length."""
    across_x = min(bond.xMax(), pin.xMax()) - max(bond.xMin(), pin.xMin())
    across_y = min(bond.yMax(), pin.yMax()) - max(bond.yMin(), pin.yMin())
    if across_x < 0 or across_y < 0:
        return False
    return max(across_x, across_y) >= max(pin.dx(), pin.dy())


def plant(block, name, cells):
    # Move the first cell's clamp return onto a net of its own
    if name == "clamp_return_off":
        iterm = cells[0].findITerm("iovss_clamp")
        net = odb.dbNet.create(block, "VSS_CLAMP_OPEN")
        iterm.disconnect()
        iterm.connect(net)
    print(f"planted {name} on {cells[0].getName()}", flush=True)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("database", help="placed database (2_floorplan.odb)")
    parser.add_argument("--cells", type=int, required=True, help="Haclamp instances the ring must hold")
    parser.add_argument("--plant", choices=PLANTS, help="fault to plant in the database before the check")
    args = parser.parse_args()

    # Read the placed database
    path = Path(args.database)
    if not path.is_file():
        fail(f"no database {path}")
    database = odb.dbDatabase.create()
    odb.read_db(database, str(path))
    chip = database.getChip()
    if chip is None or chip.getBlock() is None:
        fail(f"{path} holds no design")
    block = chip.getBlock()
    micron = block.getDbUnitsPerMicron()

    # Count the kit's cells in the ring
    masters = {}
    for inst in block.getInsts():
        master = inst.getMaster()
        if master.getLib().getName() == KIT_LIBRARY:
            masters[master.getName()] = masters.get(master.getName(), 0) + 1
    for name, count in sorted(masters.items()):
        print(f"kit cell {name} {count}", flush=True)

    # Find the cells and the bond pads
    cells = sorted((inst for inst in block.getInsts() if inst.getMaster().getName() == CELL),
                   key=lambda inst: inst.getName())
    bonds = [inst for inst in block.getInsts() if inst.getMaster().getName() == BOND]
    print(f"{path.name}: {len(cells)} {CELL} and {len(bonds)} {BOND} instances", flush=True)
    if len(cells) != args.cells:
        fail(f"expected {args.cells} {CELL} instances, found {len(cells)}")
    if args.plant:
        plant(block, args.plant, cells)
    nets = ring_nets(block)

    # Name the pins that a global connection rule joins
    rules = [(rule.getPinPattern(), rule.getNet().getName()) for rule in block.getGlobalConnects()]
    for pin_name in SUPPLIES:
        joined = [net for pattern, net in rules if re.fullmatch(pattern, pin_name)]
        how = f"global connection to {', '.join(joined)}" if joined else "no global connection, abutment only"
        print(f"rule for {pin_name}: {how}", flush=True)

    faults = []
    for cell in cells:
        name = cell.getName()
        x, y = cell.getLocation()
        print(f"cell {name} {cell.getOrient()} at ({x / micron:.1f}, {y / micron:.1f}) um", flush=True)
        if not cell.isFixed():
            faults.append(f"{name} is not placed in the ring")

        # Look for the bond pad over the pad pin
        pad = cell.findITerm("pad")
        pad_net = pad.getNet()
        pin = pad.getBBox()
        over = [bond for bond in bonds if covers(bond.findITerm("pad").getBBox(), pin)]
        if not over:
            faults.append(f"{name} has no {BOND} over its pad pin")
        for bond in over:
            bond_net = bond.findITerm("pad").getNet()
            if pad_net is None or bond_net is None or bond_net.getName() != pad_net.getName():
                faults.append(f"{bond.getName()} is not on the net of {name}/pad")
            else:
                print(f"  pad: {bond.getName()} on {pad_net.getName()}", flush=True)

        # Hold each supply pin on its ring net
        for pin_name, ring_pin in SUPPLIES.items():
            net = cell.findITerm(pin_name).getNet()
            found = net.getName() if net is not None else "no net"
            if found != nets[ring_pin]:
                faults.append(f"{name}/{pin_name} is on {found}, not on the ring net {nets[ring_pin]}")
            else:
                print(f"  {pin_name}: {found}", flush=True)

    for fault in faults:
        print(f"fault: {fault}", flush=True)
    print(f"ring_cells = {len(cells)}")
    print(f"ring_faults = {len(faults)}", flush=True)
    sys.exit(1 if faults else 0)


if __name__ == "__main__":
    main()
