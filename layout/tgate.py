# Pad-to-core transmission gate

import kit

NMOS = (5.0, 0.45, 5)
PMOS = (15.0, 0.4, 10)

# NMOS N+ to the PMOS n-well (NW.d1, 0.62 um), with room for the PAD landing
PMOS_X = 6.0
TIE_BOTTOM, TIE_TOP = -3.0, 4.0


def draw(layout, variant="base"):
    cell = layout.create_cell("tgate")
    nmos, n_geometry = kit.mos(layout, "nmosHV", *NMOS)
    pmos, p_geometry = kit.mos(layout, "pmosHV", *PMOS)
    ptap_x, ntap_x = kit.cmos_pair(cell, nmos, pmos, PMOS_X, TIE_BOTTOM, TIE_TOP)

    # PAD on the even strips of both devices
    n_even, p_even = n_geometry["even"], p_geometry["even"]
    kit.rect(cell, "Metal1", n_even[2] - 0.1, n_even[1], PMOS_X + p_even[0] + 0.1, n_even[3])
    pad_landing = (4.2, -2.6, 5.2, -1.6)
    kit.rect(cell, "Metal1", pad_landing[0], pad_landing[1], pad_landing[2], n_even[3])
    kit.via1_pad(cell, *pad_landing)

    # CORE on the odd strips
    n_odd, p_odd = n_geometry["odd"], p_geometry["odd"]
    kit.rect(cell, "Metal2", n_odd[2] - 0.1, n_odd[1], PMOS_X + p_odd[0] + 0.1, n_odd[3])
    core_landing = (8.0, -2.6, 9.0, -1.6)
    kit.rect(cell, "Metal2", core_landing[0], core_landing[1], core_landing[2], n_odd[3])

    # NMOS gate to VDD over the PMOS on Metal2
    n_gate = n_geometry["gate"]
    kit.via1_pad(cell, n_gate[2] - 0.4, n_gate[1] - 0.02, n_gate[2], n_gate[3] + 0.02)
    rail_vdd = (n_gate[2] - 0.4, 2.6, ntap_x + 1.0, 2.9)
    kit.rect(cell, "Metal2", n_gate[2] - 0.4, n_gate[1], n_gate[2], rail_vdd[3])
    kit.rect(cell, "Metal2", *rail_vdd)
    vdd_landing = (ntap_x, 2.6, ntap_x + 1.0, 3.8)
    kit.via1_pad(cell, *vdd_landing)

    # PMOS gate to VSS over the NMOS on Metal1
    p_gate = p_geometry["gate"]
    gate_x = PMOS_X + p_gate[0]
    kit.rect(cell, "Metal1", gate_x, p_gate[1], gate_x + 0.3, 3.6)
    kit.rect(cell, "Metal1", ptap_x + 0.21, 3.3, gate_x + 0.3, 3.6)
    vss_landing = (ptap_x, 1.9, ptap_x + 1.0, 2.9)
    kit.via1_pad(cell, *vss_landing)

    ports = {"PAD": ("Metal2", pad_landing), "CORE": ("Metal2", core_landing),
             "VDD": ("Metal2", vdd_landing), "VSS": ("Metal2", vss_landing)}
    kit.label_ports(cell, ports)
    return cell, ports
