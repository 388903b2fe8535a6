# Clamp gate status level shifter

import kit

NMOS = (4.0, 0.45, 1)
PMOS = (2.0, 0.4, 1)
PMOS_X = 3.5
TIE_BOTTOM, TIE_TOP = -3.0, 6.0
VSSC_LANDING = (-0.6, -2.6, 0.4, -1.6)


def draw(layout):
    cell = layout.create_cell("level_down")
    nmos, n_geometry = kit.mos(layout, "nmosHV", *NMOS)
    pmos, p_geometry = kit.mos(layout, "pmosHV", *PMOS)
    ptap_x, ntap_x = kit.cmos_pair(cell, nmos, pmos, PMOS_X, TIE_BOTTOM, TIE_TOP)

    # NMOS source down to the core ground landing
    # Draw no tie on VSSC. Extraction makes every substrate tie one net, so a VSSC tie would
    # short VSSC to VSS.
    n_even, p_even = n_geometry["even"], p_geometry["even"]
    kit.rect(cell, "Metal1", n_even[0], VSSC_LANDING[3], n_even[2], n_even[3])
    kit.via1_pad(cell, *VSSC_LANDING)

    # PMOS source to its tie
    kit.rect(cell, "Metal1", PMOS_X + p_even[0], p_even[1], ntap_x + 0.79, p_even[3])

    # drains to GATE_N
    n_odd, p_odd = n_geometry["odd"], p_geometry["odd"]
    kit.rect(cell, "Metal2", n_odd[0], n_odd[1], PMOS_X + p_odd[2], n_odd[3])
    out_landing = (1.6, -2.6, 2.6, -1.6)
    kit.rect(cell, "Metal2", out_landing[0], out_landing[1], out_landing[2], n_odd[3])

    # gates to GATE on Metal2
    n_gate, p_gate = n_geometry["gate"], p_geometry["gate"]
    kit.via1_pad(cell, n_gate[0], n_gate[1] - 0.02, n_gate[0] + 0.4, n_gate[3] + 0.02)
    p_left = PMOS_X + p_gate[0]
    kit.via1_pad(cell, p_left, p_gate[1] - 0.02, p_left + 0.4, p_gate[3] + 0.02)
    in_landing = (1.6, 4.8, 2.6, 5.8)
    kit.rect(cell, "Metal2", n_gate[0], n_gate[1], n_gate[0] + 0.4, in_landing[1] + 0.3)
    kit.rect(cell, "Metal2", p_left, p_gate[1], p_left + 0.4, in_landing[1] + 0.3)
    kit.rect(cell, "Metal2", n_gate[0], in_landing[1], p_left + 0.4, in_landing[1] + 0.3)
    kit.rect(cell, "Metal2", *in_landing)

    # supply landings on the ties
    vss_landing = (ptap_x, 4.6, ptap_x + 1.0, 5.6)
    vddc_landing = (ntap_x, TIE_BOTTOM, ntap_x + 1.0, TIE_BOTTOM + 1.0)
    kit.via1_pad(cell, *vss_landing)
    kit.via1_pad(cell, *vddc_landing)

    ports = {"VDDC": ("Metal2", vddc_landing), "VSSC": ("Metal2", VSSC_LANDING),
             "VSS": ("Metal2", vss_landing), "GATE": ("Metal2", in_landing),
             "GATE_N": ("Metal2", out_landing)}
    kit.label_ports(cell, ports)
    return cell, ports
