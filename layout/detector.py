# Transient detector

import kit

RING = 1.0
WIDTH = 57.0
HEIGHT = 60.0

RESISTOR_X = 2.5
RESISTOR_Y = 6.0
CAPACITOR_X = 18.1
CAPACITOR_Y = 7.0

LANDING_LOW = 2.0
LANDING_HIGH = 3.6

# sizes as in the schematic
RESISTOR = {"w": "0.5u", "l": "48.5u", "b": "19"}
CAPACITOR = {"w": "36u", "l": "36u"}


def draw(layout):
    cell = layout.create_cell("detector")

    # place the resistor and the capacitor
    resistor = kit.pcell(layout, "rppd", **RESISTOR)
    capacitor = kit.pcell(layout, "cmim", **CAPACITOR)
    kit.place(cell, resistor, RESISTOR_X, RESISTOR_Y)
    kit.place(cell, capacitor, CAPACITOR_X, CAPACITOR_Y)

    # tie the substrate around the block
    kit.tap_ring(cell, "ptap1", 0.0, 0.0, WIDTH, HEIGHT, RING)

    # bring both resistor ends down to landings, VDD on the left and RC on the right
    ends = sorted(kit.shapes_um(resistor, "Metal1"))
    boxes = []
    for x1, _, x2, y2 in ends:
        kit.rect(cell, "Metal1", RESISTOR_X + x1, LANDING_LOW, RESISTOR_X + x2, RESISTOR_Y + y2)
        middle = RESISTOR_X + (x1 + x2) / 2
        boxes.append((middle - 0.8, LANDING_LOW, middle + 0.8, LANDING_HIGH))
        kit.via1_pad(cell, *boxes[-1])
    vdd_box, rc_box = boxes

    # lift RC to the top plate beside the capacitor
    top_stack = (CAPACITOR_X + 2.0, LANDING_LOW, CAPACITOR_X + 5.0, LANDING_LOW + 3.0)
    kit.via_stack(cell, *top_stack, "Metal2", "TopMetal1")
    kit.rect(cell, "Metal2", rc_box[0], LANDING_LOW, top_stack[2], LANDING_HIGH)
    kit.rect(cell, "TopMetal1", top_stack[0], top_stack[1], top_stack[2], CAPACITOR_Y + 1.0)

    # drop the bottom plate to the ring
    plate_right = CAPACITOR_X + kit.bbox_um(capacitor, "Metal5")[2]
    bottom_stack = (plate_right - 6.6, LANDING_LOW, plate_right - 3.6, LANDING_LOW + 3.0)
    kit.via_stack(cell, *bottom_stack, "Metal1", "Metal5")
    kit.rect(cell, "Metal5", bottom_stack[0], bottom_stack[1], bottom_stack[2], CAPACITOR_Y)
    kit.rect(cell, "Metal1", bottom_stack[0], 0.5, bottom_stack[2], bottom_stack[3])

    # land VSS on the ring, clear of the capacitor
    vss_box = (7.0, 0.4, 8.6, 2.0)
    kit.via1_pad(cell, *vss_box)

    # label the landings
    ports = {"VDD": ("Metal2", vdd_box), "RC": ("Metal2", rc_box), "VSS": ("Metal2", vss_box)}
    kit.label_ports(cell, ports)
    return cell, ports
