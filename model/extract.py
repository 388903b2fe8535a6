# Clamp model parameter extraction

import math

import numpy as np
from scipy.optimize import brentq, least_squares, minimize

# currents of the I-V table, in amperes
TABLE_CURRENTS = (1e-4, 1e-3, 3e-3, 1e-2, 3e-2, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.25, 1.5, 2.0)

# drain voltages of the drain shift table, and the diode current whose gate voltage it is read at
SHIFT_VOLTAGES = (3.0, 3.5, 4.0, 4.5, 5.0, 5.5, 6.0, 6.5, 7.0)
SHIFT_CURRENT = 0.1

# HBM tester network
HBM_OHMS = 1.5e3
HBM_FARADS = 100e-12

# fixed shapes of the model, kept equal to model/clamp.va
HINGE_ROUNDING = 5e-3
DELAY_SWITCH_WIDTH = 0.05


class ExtractionError(ValueError):
    pass


def read_table(path, columns):
    """Scale and named columns of an ngspice wrdata file written with wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except FileNotFoundError:
        raise ExtractionError(f"{path}: file not found, so its block run did not finish") from None
    if len(lines) < 3:
        raise ExtractionError(f"{path}: {max(len(lines) - 1, 0)} data rows, at least 2 are needed")
    header, rows = lines[0], lines[1:]
    for name in columns:
        if name not in header:
            raise ExtractionError(f"{path}: no column {name!r} in header {' '.join(header)!r}")

    # Convert to numbers
    for number, row in enumerate(rows, start=2):
        if len(row) != len(header):
            raise ExtractionError(
                f"{path}: line {number} has {len(row)} fields, header has {len(header)}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ExtractionError(f"{path}: non-numeric value in the data rows") from None
    if not np.all(np.isfinite(table)):
        raise ExtractionError(f"{path}: NaN or infinite value in the data")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ExtractionError(f"{path}: the scale column {header[0]} does not rise throughout")
    return [table[:, 0]] + [table[:, header.index(name)] for name in columns]


def crossing(x, y, level, rising):
    """First x where y crosses level in the given direction, linearly interpolated."""
    above = y >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    if not index.size:
        direction = "rise" if rising else "fall"
        raise ExtractionError(f"the waveform does not {direction} through {level:.4g}")
    k = index[0]
    return float(x[k] + (level - y[k]) * (x[k + 1] - x[k]) / (y[k + 1] - y[k]))


def detector_rc(time, supply, rc, current):
    """Resistance and capacitance of the detector from its rise after a supply step."""
    final = supply[-1]
    if final <= 0:
        raise ExtractionError("the supply does not step up")

    # Fit the time constant from 10% to 80% of the final supply
    # Check the current only there, because a short RC settles and its current falls to
    # the solver's noise, either side of zero, long before the run ends.
    window = (rc > 0.1 * final) & (rc < 0.8 * final) & (supply > 0.99 * final)
    if np.count_nonzero(window) < 5:
        raise ExtractionError("too few points between 10% and 80% of the supply to fit RC")
    if np.any(current[window] <= 0):
        raise ExtractionError("the detector current is not positive while RC charges")
    slope, _ = np.polyfit(time[window], np.log(1 - rc[window] / final), 1)
    if slope >= 0:
        raise ExtractionError("RC does not approach the supply")
    tau = -1 / slope

    # Take the resistance from the charging current over the same window
    resistance = float(np.median((supply[window] - rc[window]) / current[window]))
    return resistance, tau / resistance


def trip_point(rc, gate, supply):
    """Stage 1 trip as a share of the supply, and the width of the chain's transfer in volts."""
    if gate[0] < 0.9 * supply or gate[-1] > 0.1 * supply:
        raise ExtractionError("GATE does not swing from the supply to VSS over the RC sweep")
    trip = crossing(rc, gate, 0.5 * supply, rising=False)
    start = crossing(rc, gate, 0.9 * supply, rising=False)
    stop = crossing(rc, gate, 0.1 * supply, rising=False)
    return trip / supply, (stop - start) / (2 * math.atanh(0.8))


def iv_table(current, voltage, currents=TABLE_CURRENTS):
    """Drain voltage at each table current, from a sweep with the gate at the drain."""
    order = np.argsort(current)
    current, voltage = current[order], voltage[order]
    if np.any(np.diff(current) <= 0) or np.any(np.diff(voltage) <= 0):
        raise ExtractionError("the clamp I-V sweep is not monotonic")
    positive = current > 0
    if currents[0] < current[positive][0] or currents[-1] > current[-1] * (1 + 1e-9):
        raise ExtractionError(
            f"the sweep covers {current[positive][0]:.3g} to {current[-1]:.3g} A, "
            f"the table needs {currents[0]:.3g} to {currents[-1]:.3g} A")
    points = np.interp(np.log(currents), np.log(current[positive]), voltage[positive])
    return check_table(points, currents)


def check_table(voltages, currents):
    """The table as (volts, amperes) pairs, refused unless both columns rise."""
    voltages = [float(v) for v in voltages]
    currents = [float(i) for i in currents]
    if len(voltages) != len(TABLE_CURRENTS) or len(currents) != len(TABLE_CURRENTS):
        raise ExtractionError(
            f"the I-V table has {len(voltages)} voltages and {len(currents)} currents, "
            f"the model takes {len(TABLE_CURRENTS)}")
    if not all(math.isfinite(v) for v in voltages + currents):
        raise ExtractionError("the I-V table has a missing point")
    if currents[0] <= 0 or any(b <= a for a, b in zip(currents, currents[1:])):
        raise ExtractionError("the I-V table currents do not rise")
    if voltages[0] <= 0 or any(b <= a for a, b in zip(voltages, voltages[1:])):
        raise ExtractionError("the I-V table voltages do not rise")
    return list(zip(voltages, currents))


def table_voltage(table, current):
    """Gate voltage that draws the given current in the table, log-interpolated."""
    voltages, currents = zip(*table)
    return np.interp(np.log(current), np.log(currents), voltages)


def table_current(table, voltage):
    """Current that the table draws at the given gate voltage, log-interpolated."""
    voltages, currents = zip(*table)
    return np.exp(np.interp(voltage, voltages, np.log(currents)))


def dibl(table, gate, current, drain):
    """Share of the drain voltage above the gate that acts as gate drive in saturation."""
    window = (current > 1e-3) & (current < 0.1) & (gate < 0.5 * drain)
    if np.count_nonzero(window) < 3:
        raise ExtractionError("too few saturation points between 1 mA and 100 mA")
    equivalent = table_voltage(table, current[window])
    share = float(np.median((equivalent - gate[window]) / (drain - gate[window])))
    if not 0 <= share < 0.5:
        raise ExtractionError(f"saturation current gives a DIBL share of {share:.3g}")
    return share


def drain_shift(table, gate, drain, current, dibl, voltages=SHIFT_VOLTAGES):
    """Gate shift that the drain adds above DIBL at each table voltage, from a drain sweep at
    a fixed gate voltage, counted from the first table voltage."""
    drain = np.asarray(drain, dtype=float)
    current = np.asarray(current, dtype=float)
    if drain[0] > gate or drain[-1] < voltages[-1]:
        raise ExtractionError(
            f"the drain sweep covers {drain[0]:.3g} to {drain[-1]:.3g} V, the shift table needs "
            f"{gate:.3g} to {voltages[-1]:.3g} V")
    reading = np.interp(voltages, drain, current)
    low, high = table[0][1], table[-1][1]
    if reading.min() < low or reading.max() > high:
        raise ExtractionError(
            f"the drain sweep draws {reading.min():.3g} to {reading.max():.3g} A, outside the "
            f"I-V table's {low:.3g} to {high:.3g} A")
    shift = np.array([table_voltage(table, amperes) for amperes in reading]) - gate
    shift -= dibl * (np.asarray(voltages) - gate)
    return [float(value) for value in shift - shift[0]]


def charge_capacitance(time, voltage, current, low, high):
    """Charge drawn between two voltages of a ramp, over their difference."""
    start = crossing(time, voltage, low, rising=True) if low > voltage[0] else time[0]
    stop = crossing(time, voltage, high, rising=True)
    window = (time >= start) & (time <= stop)
    charge = np.trapezoid(current[window], time[window])
    return float(charge / (voltage[window][-1] - voltage[window][0]))


def slow_branch(time, voltage, tau):
    """Current per farad into a capacitor behind a resistance, for the given time constant,
    by backward Euler on the given time points."""
    behind = 0.0
    current = np.zeros_like(voltage)
    for k in range(1, len(time)):
        step = time[k] - time[k - 1]
        behind = (behind + step / tau * voltage[k]) / (1 + step / tau)
        current[k] = (voltage[k] - behind) / tau
    return current


def rail_capacitance(edges):
    """Direct rail capacitance, and the capacitance and resistance of a slow branch beside
    it, that fit the rail current on every supply edge, each edge a (time, voltage, current)."""
    if not edges:
        raise ExtractionError("no rail edges to fit")

    def misfit(point):
        direct, slow, tau = point[0] * 1e-12, point[1] * 1e-12, point[2] * 1e-9
        return np.concatenate([
            (direct * np.gradient(voltage, time) + slow * slow_branch(time, voltage, tau)
             - current) / np.max(np.abs(current))
            for time, voltage, current in edges])

    result = least_squares(misfit, [1.0, 0.5, 0.2], bounds=([0, 0, 1e-3], [100, 100, 100]))
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > 0.15:
        raise ExtractionError(f"the rail fit misses the rail current by {rms:.0%} rms of its peak")
    direct, slow, tau = result.x[0] * 1e-12, result.x[1] * 1e-12, result.x[2] * 1e-9
    return direct, slow, tau / max(slow, 1e-18), rms


def gate_capacitance(time, gate, current, gate_drain):
    """Gate capacitance off and in inversion, and the gate voltage between the two."""
    slope = np.gradient(gate, time)
    ramp = slope > 0.5 * np.median(slope[slope > 0])
    capacitance = np.where(ramp, current / np.where(ramp, slope, 1.0), np.nan)
    voltage = gate[ramp]
    capacitance = capacitance[ramp]
    if voltage.size < 10 or voltage[0] > 0.1 or voltage[-1] < 1.5:
        raise ExtractionError("the gate ramp does not cover 0.1 to 1.5 V")

    # Read off, in inversion and half way
    off = float(np.median(capacitance[voltage < 0.3])) - gate_drain
    on = float(np.median(capacitance[(voltage > 1.2) & (voltage < 1.5)])) - gate_drain
    if not 0 < off < on:
        raise ExtractionError(f"gate capacitance off {off:.3g} F and on {on:.3g} F do not rise")
    middle = crossing(voltage, capacitance - gate_drain, 0.5 * (off + on), rising=True)
    return off, on, middle


def hinge(x):
    return 0.5 * (x + math.sqrt(x * x + HINGE_ROUNDING ** 2))


def gate_response(time, supply, driver, caps, trip):
    """GATE of the model's driver on a supply edge with RC at VSS and the clamp drain on
    the supply, by backward Euler on the given time points."""
    tau_delay, r_drive, v_turn_on = driver
    c_gd, c_off, c_on, v_inversion = caps
    trip_fraction, trip_width = trip
    gate = np.zeros_like(time)
    delay = 0.0
    for k in range(1, len(time)):
        step = time[k] - time[k - 1]
        on = 0.5 * (1 + math.tanh(trip_fraction * supply[k] / trip_width))
        delay = (delay + step / tau_delay * on * supply[k]) / (1 + step / tau_delay)
        up = 0.5 * (1 + math.tanh((delay - v_turn_on) / DELAY_SWITCH_WIDTH))

        # Solve the gate node's charge balance by Newton
        previous = gate[k - 1]
        charge_before = (c_off * previous + (c_on - c_off) * hinge(previous - v_inversion)
                         + c_gd * (previous - supply[k - 1]))
        value = previous
        for _ in range(30):
            over = value - v_inversion
            charge = c_off * value + (c_on - c_off) * hinge(over) + c_gd * (value - supply[k])
            slope = 0.5 * (1 + over / math.sqrt(over * over + HINGE_ROUNDING ** 2))
            capacitance = c_off + (c_on - c_off) * slope + c_gd
            drive = (up * (supply[k] - value) - (1 - on) * value) / r_drive
            residual = charge - charge_before - step * drive
            change = residual / (capacitance + step * (up + 1 - on) / r_drive)
            value -= change
            if abs(change) < 1e-7:
                break
        gate[k] = value
    return gate


def edge_window(time, supply, gate, top=1.5):
    """The part of a supply edge from its start until GATE reaches the top voltage."""
    final = supply[-1]
    start = crossing(time, supply, 0.02 * final, rising=True)
    stop = crossing(time, gate, top, rising=True)
    window = (time >= start - 0.1e-9) & (time <= stop)
    if np.count_nonzero(window) < 20:
        raise ExtractionError("too few points on the supply edge to fit the driver")
    return time[window], supply[window], gate[window]


def driver_delay(edges, caps, trip):
    """Delay time constant, output resistance and turn-on voltage that fit GATE on every
    supply edge, each taken until GATE reaches 1.5 V, where the clamp is well on."""
    edges = [edge_window(*edge) for edge in edges]

    def error(point):
        driver = (math.exp(point[0]), math.exp(point[1]), point[2])
        return float(np.mean([np.mean((gate_response(t, s, driver, caps, trip) - g) ** 2)
                              for t, s, g in edges]))

    # Start from the best of a coarse grid, then refine
    grid = [(error([math.log(tau), math.log(resistance), turn_on]), tau, resistance, turn_on)
            for tau in (0.1e-9, 0.3e-9, 1e-9)
            for resistance in (20.0, 80.0)
            for turn_on in (1.0, 1.5)]
    _, tau, resistance, turn_on = min(grid)
    result = minimize(error, [math.log(tau), math.log(resistance), turn_on],
                      method="Nelder-Mead",
                      options={"xatol": 1e-3, "fatol": 1e-8, "maxiter": 600})
    rms = math.sqrt(result.fun)
    if rms > 0.05:
        raise ExtractionError(f"the driver fit misses GATE by {rms * 1e3:.0f} mV rms")
    return math.exp(result.x[0]), math.exp(result.x[1]), float(result.x[2]), rms


def peak(values):
    """Largest value of a waveform."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ExtractionError("no finite values to take a peak from")
    return float(values.max())


def error_pct(model, reference):
    """Magnitude of the model's error against the reference, in percent."""
    if reference <= 0:
        raise ExtractionError(f"reference peak {reference:.4g} V is not positive")
    return abs(model / reference - 1) * 100


def worst(results):
    """Name and value of the largest figure in a mapping."""
    if not results:
        raise ExtractionError("no results to compare")
    name = max(results, key=lambda key: results[key])
    return name, results[name]


def model_card(name, parameters):
    """The .model line of the Verilog-A clamp, one parameter a line."""
    lines = [f".model {name} clamp"]
    lines += [f"+ {key}={value:.6g}" for key, value in parameters.items()]
    return "\n".join(lines) + "\n"


def hbm_roots(henries, ohms=HBM_OHMS, farads=HBM_FARADS):
    """Both decay rates of the HBM network discharging into a short."""
    damping = ohms / (2 * henries)
    natural = 1 / math.sqrt(henries * farads)
    if damping <= natural:
        raise ExtractionError(f"{henries:.3g} H rings in the HBM network")
    spread = math.sqrt(damping * damping - natural * natural)
    return -damping + spread, -damping - spread


def hbm_short_current(time, henries, ohms=HBM_OHMS, farads=HBM_FARADS):
    """Current of the HBM network into a short, per volt of charge."""
    slow, fast = hbm_roots(henries, ohms, farads)
    return (np.exp(slow * np.asarray(time)) - np.exp(fast * np.asarray(time))) / (
        henries * (slow - fast))


def hbm_peak(henries, ohms=HBM_OHMS, farads=HBM_FARADS):
    """Time and size of the HBM network's peak current into a short, per volt of charge."""
    slow, fast = hbm_roots(henries, ohms, farads)
    moment = math.log(fast / slow) / (slow - fast)
    return moment, float(hbm_short_current(moment, henries, ohms, farads))


def hbm_rise(henries, ohms=HBM_OHMS, farads=HBM_FARADS):
    """10% to 90% rise of the HBM network's current into a short."""
    moment, top = hbm_peak(henries, ohms, farads)

    def level(share):
        return brentq(lambda t: hbm_short_current(t, henries, ohms, farads) - share * top,
                      0.0, moment)
    return level(0.9) - level(0.1)


def hbm_inductance(rise, ohms=HBM_OHMS, farads=HBM_FARADS):
    """Series inductance that gives the HBM network the given rise into a short."""
    low, high = 1e-9, 0.2 * ohms * ohms * farads
    if not hbm_rise(low, ohms, farads) < rise < hbm_rise(high, ohms, farads):
        raise ExtractionError(f"no series inductance gives a {rise * 1e9:.3g} ns rise")
    return brentq(lambda henries: hbm_rise(henries, ohms, farads) - rise, low, high,
                  xtol=1e-12)


def hbm_charge(amperes, henries, ohms=HBM_OHMS, farads=HBM_FARADS):
    """Charging voltage that gives the HBM network the given peak current into a short."""
    if amperes <= 0:
        raise ExtractionError(f"HBM step of {amperes:.3g} A is not positive")
    return amperes / hbm_peak(henries, ohms, farads)[1]


def rise_time(time, current):
    """10% to 90% rise of a waveform to its peak."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    top = peak(current)
    if top <= 0:
        raise ExtractionError("the waveform has no positive peak to rise to")
    before = slice(0, int(np.argmax(current)) + 1)
    if current[0] >= 0.1 * top:
        raise ExtractionError("the waveform starts above 10% of its peak")
    return (crossing(time[before], current[before], 0.9 * top, rising=True)
            - crossing(time[before], current[before], 0.1 * top, rising=True))


def overshoot(time, voltage, start, stop):
    """Peak of a waveform above its mean between two times, and that mean."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 3:
        raise ExtractionError(
            f"too few points from {start * 1e9:g} to {stop * 1e9:g} ns to read a plateau")
    plateau = float(np.mean(voltage[window]))
    return peak(voltage) - plateau, plateau


def worse_rise(rows):
    """For each HBM step, the row of the rise time that gave the higher peak."""
    if not rows:
        raise ExtractionError("no HBM rows to compare")
    steps = {}
    for row in rows:
        steps.setdefault(row["step"], []).append(row)
    rises = sorted({row["rise"] for row in rows})
    worse = []
    for step in sorted(steps):
        found = sorted(row["rise"] for row in steps[step])
        if found != rises:
            raise ExtractionError(f"the {step:g} A HBM step has rise times {found}, not {rises}")
        worse.append(max(steps[step], key=lambda row: row["peak"]))
    return worse
