// Haclamp rail clamp model

`include "constants.vams"
`include "disciplines.vams"

// Keep these two widths equal to HINGE_ROUNDING and DELAY_SWITCH_WIDTH in model/extract.py,
// whose driver fit runs the same gate equations.
`define ROUNDING 5e-3
`define SWITCH_WIDTH 0.05

// smooth max(x, 0) and min(a, b)
`define HINGE(x) (0.5*((x) + sqrt((x)*(x) + `ROUNDING*`ROUNDING)))
`define SMIN(a, b) ((a) - `HINGE((a) - (b)))

// log slope of one I-V segment
`define SLOPE(ia, va, ib, vb) (ln((ib)/(ia))/((vb) - (va)))

// drain shift at one voltage, flat below the first point and linear past the last
`define DRAIN_SHIFT(v) (x1 + t1*`HINGE((v) - vx1) + (t2 - t1)*`HINGE((v) - vx2) \
    + (t3 - t2)*`HINGE((v) - vx3) + (t4 - t3)*`HINGE((v) - vx4) + (t5 - t4)*`HINGE((v) - vx5) \
    + (t6 - t5)*`HINGE((v) - vx6) + (t7 - t6)*`HINGE((v) - vx7) + (t8 - t7)*`HINGE((v) - vx8))

module clamp(vdd, vss, vss_clamp);
    inout vdd, vss, vss_clamp;
    electrical vdd, vss, vss_clamp;
    electrical rc, delay, gate, slow;

    // detector
    parameter real r_det = 500e3 from (0:inf);
    parameter real c_det = 2e-12 from (0:inf);

    // driver
    parameter real trip_fraction = 0.5 from (0:1);
    parameter real trip_width = 0.03 from (0:inf);
    parameter real tau_delay = 0.4e-9 from (0:inf);
    parameter real v_turn_on = 1.5 from (0:inf);
    parameter real r_drive = 50 from (0:inf);

    // rail capacitance, part of it behind a resistance
    parameter real c_rail = 2e-12 from [0:inf);
    parameter real c_rail_slow = 0.0 from [0:inf);
    parameter real r_rail_slow = 200 from (0:inf);

    // clamp capacitances
    parameter real c_gd = 0.7e-12 from [0:inf);
    parameter real c_gate_off = 3e-12 from (0:inf);
    parameter real c_gate_on = 6e-12 from (0:inf);
    parameter real v_inversion = 0.7 from (0:inf);

    // clamp I-V with the gate at the drain, rising in both columns
    parameter real dibl = 0.0 from [0:1);
    parameter real v01 = 0.50, i01 = 1e-4;
    parameter real v02 = 0.60, i02 = 1e-3;
    parameter real v03 = 0.70, i03 = 3e-3;
    parameter real v04 = 0.80, i04 = 1e-2;
    parameter real v05 = 0.90, i05 = 3e-2;
    parameter real v06 = 1.15, i06 = 0.1;
    parameter real v07 = 1.35, i07 = 0.2;
    parameter real v08 = 1.60, i08 = 0.35;
    parameter real v09 = 1.85, i09 = 0.5;
    parameter real v10 = 2.20, i10 = 0.75;
    parameter real v11 = 2.55, i11 = 1.0;
    parameter real v12 = 2.90, i12 = 1.25;
    parameter real v13 = 3.25, i13 = 1.5;
    parameter real v14 = 3.90, i14 = 2.0;

    // gate shift that the drain adds above DIBL, rising with the drain voltage
    parameter real vx1 = 3.0, x1 = 0.0;
    parameter real vx2 = 3.5, x2 = 0.0;
    parameter real vx3 = 4.0, x3 = 0.0;
    parameter real vx4 = 4.5, x4 = 0.0;
    parameter real vx5 = 5.0, x5 = 0.0;
    parameter real vx6 = 5.5, x6 = 0.0;
    parameter real vx7 = 6.0, x7 = 0.0;
    parameter real vx8 = 6.5, x8 = 0.0;
    parameter real vx9 = 7.0, x9 = 0.0;

    real on, up, vds, vg, veff, lnid;
    real s01, s02, s03, s04, s05, s06, s07, s08, s09, s10, s11, s12, s13;
    real t1, t2, t3, t4, t5, t6, t7, t8;

    analog begin
        // detector RC
        I(vdd, rc) <+ V(vdd, rc)/r_det;
        I(rc, vss) <+ c_det*ddt(V(rc, vss));

        // stage 1 trip, a fixed share of VDD
        on = 0.5*(1 + tanh((trip_fraction*V(vdd, vss) - V(rc, vss))/trip_width));

        // driver delay, a unit-conductance RC that follows stage 1
        I(delay, vss) <+ V(delay, vss) - on*V(vdd, vss) + tau_delay*ddt(V(delay, vss));

        // Pull GATE up once the delay node passes the turn-on voltage, and down as soon as
        // stage 1 trips. On a fast edge the delay node lags VDD, so until it catches up only
        // the clamp's gate-drain capacitance lifts GATE.
        up = 0.5*(1 + tanh((V(delay, vss) - v_turn_on)/`SWITCH_WIDTH));
        I(vdd, gate) <+ up*V(vdd, gate)/r_drive;
        I(gate, vss) <+ (1 - on)*V(gate, vss)/r_drive;

        // gate charge, with the channel charge added above the inversion voltage
        I(vdd, gate) <+ c_gd*ddt(V(vdd, gate));
        I(gate, vss_clamp) <+ ddt(c_gate_off*V(gate, vss_clamp)
            + (c_gate_on - c_gate_off)*`HINGE(V(gate, vss_clamp) - v_inversion));

        // Charge the rail capacitance, the slow part through its resistance. The slow part
        // is mostly the driver's own nodes, which its stages charge through their devices.
        I(vdd, vss) <+ c_rail*ddt(V(vdd, vss));
        I(vdd, slow) <+ c_rail_slow*ddt(V(vdd, slow));
        I(slow, vss) <+ V(slow, vss)/r_rail_slow;

        // The table is the saturation current at a gate voltage equal to its drain voltage,
        // so a gate below the drain reads the table at the gate voltage, raised by DIBL and
        // by the drain shift, which impact ionisation sets above about 4 V.
        vds = V(vdd, vss_clamp);
        vg = `SMIN(V(gate, vss_clamp), vds);
        t1 = (x2 - x1)/(vx2 - vx1);
        t2 = (x3 - x2)/(vx3 - vx2);
        t3 = (x4 - x3)/(vx4 - vx3);
        t4 = (x5 - x4)/(vx5 - vx4);
        t5 = (x6 - x5)/(vx6 - vx5);
        t6 = (x7 - x6)/(vx7 - vx6);
        t7 = (x8 - x7)/(vx8 - vx7);
        t8 = (x9 - x8)/(vx9 - vx8);
        veff = vg + dibl*(vds - vg) + `DRAIN_SHIFT(vds) - `DRAIN_SHIFT(vg);

        // clamp current, piecewise linear in log current
        s01 = `SLOPE(i01, v01, i02, v02);
        s02 = `SLOPE(i02, v02, i03, v03);
        s03 = `SLOPE(i03, v03, i04, v04);
        s04 = `SLOPE(i04, v04, i05, v05);
        s05 = `SLOPE(i05, v05, i06, v06);
        s06 = `SLOPE(i06, v06, i07, v07);
        s07 = `SLOPE(i07, v07, i08, v08);
        s08 = `SLOPE(i08, v08, i09, v09);
        s09 = `SLOPE(i09, v09, i10, v10);
        s10 = `SLOPE(i10, v10, i11, v11);
        s11 = `SLOPE(i11, v11, i12, v12);
        s12 = `SLOPE(i12, v12, i13, v13);
        s13 = `SLOPE(i13, v13, i14, v14);
        lnid = ln(i01) + s01*(veff - v01)
            + (s02 - s01)*`HINGE(veff - v02)
            + (s03 - s02)*`HINGE(veff - v03)
            + (s04 - s03)*`HINGE(veff - v04)
            + (s05 - s04)*`HINGE(veff - v05)
            + (s06 - s05)*`HINGE(veff - v06)
            + (s07 - s06)*`HINGE(veff - v07)
            + (s08 - s07)*`HINGE(veff - v08)
            + (s09 - s08)*`HINGE(veff - v09)
            + (s10 - s09)*`HINGE(veff - v10)
            + (s11 - s10)*`HINGE(veff - v11)
            + (s12 - s11)*`HINGE(veff - v12)
            + (s13 - s12)*`HINGE(veff - v13);
        // Scale by the drain's thermal factor so that no current flows without a drain voltage
        I(vdd, vss_clamp) <+ limexp(lnid)*tanh(vds/(2*$vt));
    end
endmodule
