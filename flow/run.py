#!/usr/bin/env python3
# Self-test controller flow

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
STAGES = ["synth", "floorplan", "place", "cts", "route", "finish", "drc"]
CORES = 3

# Put the routing tracks on the cells' pin grid
TRACKS_TCL = """\
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
"""

# Keep 30% of each layer for the detailed router
FASTROUTE_TCL = """\
set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
"""

# The Tcl steps print "figure NAME VALUE" lines, and a missing one fails the run.
RULES_TCL = """\
read_db $::env(FINAL_ODB)

# Check antennas and shapes
puts "figure antenna_nets [check_antennas -report_file $::env(RULES_DIR)/antennas.log]"
drt::check_drc -output_file $::env(RULES_DIR)/final_drc.rpt

# Measure the die and count the cells
set block [ord::get_db_block]
set die [$block getDieArea]
puts "figure die_width_um [ord::dbu_to_microns [$die dx]]"
puts "figure die_height_um [ord::dbu_to_microns [$die dy]]"
set cells 0
set physical 0
foreach inst [$block getInsts] {
  incr cells
  if {[[$inst getMaster] isFiller] || [[$inst getMaster] getType] == "CORE_WELLTAP"} {
    incr physical
  }
}
puts "figure cells [expr {$cells - $physical}]"
puts "figure physical_cells $physical"
"""

TIMING_TCL = """\
read_liberty $::env(CORNER_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_SPEF)

# Count loaded nets without parasitics
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set report [sta::redirect_string_end]
puts $report
set unannotated 0
foreach line [split $report "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} { continue }
  # The clock tree's dummy loads drive no net, so they have nothing to annotate.
  if {[[get_pins $name] net] ne "NULL"} { incr unannotated }
}
puts "figure unannotated_nets $unannotated"

# Count missing delays, clocks and loops
sta::redirect_string_begin
check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock -loops -generated_clocks
set report [sta::redirect_string_end]
puts $report
set warnings [llength [lsearch -all -regexp [split $report "\n"] {\S}]]

# List the unconstrained endpoints
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints
set report [sta::redirect_string_end]
puts $report
set unconstrained {}
foreach line [split $report "\n"] {
  set name [string trim $line]
  if {$name ne "" && ![string match "Warning:*" $name]} { lappend unconstrained $name }
}

# Follow a net through buffers and inverters to the pins that it drives
proc driven_pins {net} {
  set found {}
  foreach pin [get_pins -of_objects $net -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    set master [get_lib_cells -of_objects $cell]
    if {[get_property $master is_buffer] || [get_property $master is_inverter]} {
      set output [get_pins -of_objects $cell -filter "direction == output"]
      set found [concat $found [driven_pins [get_nets -of_objects $output]]]
    } else {
      lappend found [get_full_name $pin]
    }
  }
  return $found
}

# Accept one synchroniser flop behind each asynchronous input
# An asynchronous input that reaches more than one pin, or a pin that some clock still times,
# is not behind a synchroniser and counts as a warning.
set synchronised {}
if {[info exists ::asynchronous_inputs]} {
  foreach port $::asynchronous_inputs {
    set pins [driven_pins [get_nets [get_full_name $port]]]
    puts "asynchronous input [get_full_name $port] reaches [join $pins {, }]"
    if {[llength $pins] != 1 || [lsearch -exact $unconstrained [lindex $pins 0]] < 0} { incr warnings }
    set synchronised [concat $synchronised $pins]
  }
}
foreach name $unconstrained {
  if {[lsearch -exact $synchronised $name] < 0} { incr warnings }
}
puts "figure synchronised_inputs [llength $synchronised]"
puts "figure setup_warnings $warnings"

# Report the worst paths and the electrical limits
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "figure setup_slack_ns [sta::worst_slack -max]"
puts "figure hold_slack_ns [sta::worst_slack -min]"
puts "figure slew_violations [sta::max_slew_violation_count]"
puts "figure capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure fanout_violations [sta::max_fanout_violation_count]"
"""


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(1)


def run(command, log, env, cwd):
    with open(log, "a") as stream:
        stream.write(f"\n$ {' '.join(command)}\n")
        stream.flush()
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=env, cwd=cwd).returncode
    if status != 0:
        fail(f"{command[0]} exited with {status}, see {log.relative_to(ROOT)}")


def figures(log):
    found = {}
    for line in log.read_text().splitlines():
        if line.startswith("figure "):
            parts = line.split()
            if len(parts) != 3:
                fail(f"unparsed figure line in {log.name}: {line}")
            try:
                found[parts[1]] = float(parts[2])
            except ValueError:
                fail(f"unparsed figure line in {log.name}: {line}")
    return found


def need(found, name, log):
    if name not in found:
        fail(f"{log.name} has no figure {name}")
    return found[name]


def klayout_counts(lyrdb):
    # The global density rules hold for the chip's fill, not for a block alone.
    root = ET.parse(lyrdb).getroot()
    density = set()
    categories = root.find("categories")
    if categories is None or len(categories) == 0:
        fail(f"{lyrdb.name} lists no rules")
    for category in categories.findall("category"):
        text = category.findtext("description", "").lower()
        if "density" in text or "coverage ratio" in text:
            density.add(category.findtext("name"))
    rules = 0
    density_items = 0
    for item in root.iter("item"):
        name = item.findtext("category", "").strip("'")
        if name in density:
            density_items += 1
        else:
            rules += 1
    return rules, density_items


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--rtl", default="rtl/selftest.sv", help="controller source, from the project root")
    args = parser.parse_args()

    # Check the tools and inputs
    rtl = (ROOT / args.rtl).resolve()
    if not rtl.is_file():
        fail(f"missing RTL {rtl}")
    flow_home = os.environ.get("FLOW_HOME", "")
    pdk_root = os.environ.get("PDK_ROOT", "")
    if not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the ORFS Makefile")
    stdcell = Path(pdk_root, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "lib")
    libs = {
        "slow": stdcell / "sg13g2_stdcell_slow_1p08V_125C.lib",
        "fast": stdcell / "sg13g2_stdcell_fast_1p32V_m40C.lib",
    }
    for lib in libs.values():
        if not lib.is_file():
            fail(f"missing Liberty {lib}")
    for tool in ["make", "yosys", "openroad", "klayout"]:
        if shutil.which(tool) is None:
            fail(f"missing tool {tool}")
    print(f"RTL {rtl}", flush=True)

    # Start from an empty work folder
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    (WORK / "tracks.tcl").write_text(TRACKS_TCL)
    (WORK / "fastroute.tcl").write_text(FASTROUTE_TCL)
    (WORK / "rules.tcl").write_text(RULES_TCL)
    (WORK / "timing.tcl").write_text(TIMING_TCL)

    # Yosys's abc can hang under a long TMPDIR or a dumb terminal.
    env = dict(os.environ, TMPDIR="/tmp", TERM="xterm")
    make = [
        "make", "-f", f"{flow_home}/Makefile",
        f"DESIGN_CONFIG={ROOT}/flow/config.mk",
        f"WORK_HOME={WORK}",
        f"VERILOG_FILES={rtl}",
        f"NUM_CORES={CORES}",
    ]

    # Run the stock flow stage by stage
    started = time.monotonic()
    flow_log = WORK / "flow.log"
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        run(make + [stage], flow_log, env, WORK)
    print(f"flow: done in {time.monotonic() - started:.0f} s", flush=True)

    # Find the final results
    results = WORK / "results" / "ihp-sg13g2" / "selftest" / "base"
    reports = WORK / "reports" / "ihp-sg13g2" / "selftest" / "base"
    logs = WORK / "logs" / "ihp-sg13g2" / "selftest" / "base"
    odb = results / "6_final.odb"
    spef = results / "6_final.spef"
    for path in [odb, spef, reports / "6_drc.lyrdb", logs / "5_2_route.json"]:
        if not path.is_file():
            fail(f"the flow left no {path.relative_to(ROOT)}")

    # Read the router's final count and the KLayout deck's
    route = json.loads((logs / "5_2_route.json").read_text())
    if "detailedroute__route__drc_errors" not in route:
        fail("5_2_route.json has no detailedroute__route__drc_errors")
    route_drc = int(route["detailedroute__route__drc_errors"])
    klayout_drc, density = klayout_counts(reports / "6_drc.lyrdb")
    print(f"flow: router {route_drc}, KLayout {klayout_drc} and {density} density items", flush=True)

    # Check antennas and DRC again on the final database
    rules_env = dict(env, FINAL_ODB=str(odb), RULES_DIR=str(WORK))
    rules_log = WORK / "rules.log"
    print("rules: antennas and DRC on 6_final.odb", flush=True)
    run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(WORK / "rules.tcl")], rules_log, rules_env, WORK)
    rules = figures(rules_log)
    antenna = int(need(rules, "antenna_nets", rules_log))
    final_report = WORK / "final_drc.rpt"
    if not final_report.is_file():
        fail("check_drc wrote no report")
    final_drc = final_report.read_text().count("violation type:")
    print(f"rules: {final_drc} DRC and {antenna} antenna violations", flush=True)

    # Time the routed design one corner at a time
    setup = []
    hold = []
    electrical = 0
    for corner, lib in libs.items():
        print(f"timing: {corner} corner with the SPEF of the final database", flush=True)
        timing_env = dict(env, CORNER_LIB=str(lib), FINAL_ODB=str(odb), FINAL_SPEF=str(spef),
                          SDC=str(ROOT / "flow" / "constraint.sdc"))
        timing_log = WORK / f"timing_{corner}.log"
        run(["openroad", "-exit", "-no_init", "-threads", str(CORES), str(WORK / "timing.tcl")], timing_log, timing_env, WORK)
        found = figures(timing_log)
        if need(found, "unannotated_nets", timing_log) != 0:
            fail(f"loaded nets without parasitics at the {corner} corner, see {timing_log.relative_to(ROOT)}")
        if need(found, "setup_warnings", timing_log) != 0:
            fail(f"check_setup warns at the {corner} corner, see {timing_log.relative_to(ROOT)}")
        corner_setup = need(found, "setup_slack_ns", timing_log)
        corner_hold = need(found, "hold_slack_ns", timing_log)
        if abs(corner_setup) > 1e6 or abs(corner_hold) > 1e6:
            fail(f"no constrained paths at the {corner} corner")
        counts = [int(need(found, name, timing_log)) for name in ["slew_violations", "capacitance_violations", "fanout_violations"]]
        print(f"timing: {corner} setup {corner_setup:.3f} ns, hold {corner_hold:.3f} ns, "
              f"{counts[0]} slew, {counts[1]} capacitance and {counts[2]} fanout violations", flush=True)
        setup.append(corner_setup)
        hold.append(corner_hold)
        electrical += sum(counts)

    # Report the figures
    print(f"route_drc = {route_drc}")
    print(f"final_drc = {final_drc}")
    print(f"klayout_drc = {klayout_drc}")
    print(f"klayout_density_items = {density}")
    print(f"antenna_nets = {antenna}")
    print(f"electrical_violations = {electrical}")
    print(f"violations = {route_drc + final_drc + klayout_drc + antenna + electrical}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"die_width_um = {need(rules, 'die_width_um', rules_log):.2f}")
    print(f"die_height_um = {need(rules, 'die_height_um', rules_log):.2f}")
    print(f"cells = {int(need(rules, 'cells', rules_log))}")
    print(f"run took {(time.monotonic() - started) / 60:.1f} minutes", flush=True)


if __name__ == "__main__":
    main()
