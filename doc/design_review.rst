Design review
=============

The plan was reviewed before design work, from the requirements and the plan alone, by working concrete cases through it by hand. A second set of cases was later read from the plan and the specification, a third from the drawn, extracted cell with its model, logic and documents, and a fourth (rows 41 to 43, with rows 28 to 30) from the plan revised for the pad-ring site, and a fifth (rows 46 to 52) from the requirements, the plan and the change to a bounded, force-aware driver, with small ngspice runs of its own on an approximate driver. Rows 44 and 45 follow findings from the plan's forced-clamp section. Rows 53 to 66 are the findings 46 to 59 of the review of the cell on the pad-ring site and of the plan for the esd variant, in that order. Each finding below is listed with the case that fails, its severity, the fix in the design or the reason for none, and the run in this repository that covers it. A fix that is not built yet names its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Self-test at slow_cold on a good cell. Comparing the synchronised GATE_N at the end of an 80 ns force window reads a value sampled 40 ns after FORCE rose, while the status path takes up to 73 ns, so a good pad reads as stuck off.
     - serious
     - The controller compares two cycles after release, when the synchroniser holds the value sampled at the end of the window. FORCE to GATE_N falling is budgeted at 60 ns at slow_cold.
     - ``force_on`` prints ``status_delay_ns`` at every corner. ``make selftest-bench`` passes a pad model with a 70 ns status latency, and ``selftest_cosim`` prints ``cosim_status_delay_ns`` and passes at every corner.
   * - 2
     - Pad capacitance at the slow corner with two 0.40 pF diodes reaches 0.82 to 0.84 pF, because the reverse-biased diode keeps about 0.6 of its zero-bias value, junctions gain about 10% at 125 C and a bond pad stacked to Metal3 adds about 68 fF.
     - serious
     - Each diode is at most 0.35 pF at zero bias and 27 C, the budgets are set at 125 C, and the bond pad uses TopMetal1 as its lowest metal.
     - ``pad_cap`` prints both bias ends at every corner.
   * - 3
     - A probe on the clamp inside the cell does not survive extraction, because ngspice probes reach top-level instances only and extraction renumbers devices. The supply current is no substitute, since the rail capacitance alone draws about 0.7 mA in a 1 ns edge.
     - serious
     - The clamp sources come out on their own port VSS_CLAMP, which every bench returns to ground through a 0 V source.
     - ``ramp`` and ``step`` read the clamp current at VSS_CLAMP, in ``signoff/haclamp_cell.toml`` on the extracted whole cell at every corner.
   * - 4
     - A good cell's excess and standby currents are 1e-7 to 1e-3 of their limits, which the sign-off command refuses as a probable unit error.
     - serious
     - ``clamp_excess_ua``, ``static_leakage_ua`` and ``supply_current_ua`` are listed as printed in their benches, and static leakage is its own figure.
     - A whole ``signoff run`` with no unit refusal.
   * - 5
     - The 0.3 V/ns step edge lifts the gate through Cgd, and about 130 uA of displacement current leaves through the clamp source for about 1 ns, over the 100 uA limit with the channel off.
     - serious
     - The figure is the VSS_CLAMP current less its static value, averaged over a sliding 10 ns window.
     - ``tests/test_clamp_current.py`` (a 130 uA, 1 ns spike reads 13 uA, a 150 uA, 300 ns plateau reads 150 uA) and ``step`` at every corner.
   * - 6
     - Extraction is capacitance only, so the 0.3 V rail budget never reaches a bench, and a 4.9 V peak would pass while silicon adds about 0.4 V at 125 C.
     - serious
     - Both clamp buses are the kit's Rparasitic in the benches, counted by ``layout/draw.py`` from the drawn rails into ``tb/bus_resistance_base.spice`` and ``tb/bus_resistance_wide.spice``.
     - ``vdd_pulse`` prints ``bus_drop_v`` and the project row ``bus_drop`` holds it to the counted resistance times the plateau current within 2%.
   * - 7
     - FORCE_HV stuck high. With VDDC at 0 both shifter pull-downs are off, and a lost core supply or a clock stopped mid-window leaves the latch high, so the clamp draws about 1 A from a stiff supply with no end.
     - serious
     - A one-shot in the driver ends any force 150 to 400 ns after FORCE_HV rises. The shifter is sized to power up low.
     - ``ramp`` runs from both preset shifter states. ``force_on`` holds FORCE high and prints ``force_window_ns``. ``force_loss`` drops VDDC 40 ns into the window (row ``force_loss_off``), and ``make selftest-bench`` stops the clock 30 ns into a window for 2 us.
   * - 8
     - Under 1 A into the pad, the transmission gate's drain junctions carry much of the current, because PSP gives them no series resistance and a linear current above IMAX. The pad peak then depends on how the gate is netlisted, and the PMOS oxide sees the whole pad voltage.
     - serious
     - The transmission gate is written as drawn, one instance per device type. ``pad_pulse`` prints ``pad_peak_v``, ``core_peak_v``, ``diode_share`` and ``oxide_peak_v``.
     - ``pad_pulse`` at every corner. At 1.00 A the PMOS oxide of the extracted whole cell sees 106 to 114 V, and ``pad_split`` puts 0.34 of the pad current in the pad diodes at typical on the extracted leaves (0.68 on the schematic).
   * - 9
     - The kit's antenna diode models have a series resistance that scales inversely with area, so a P+ diode within its capacitance share has at least about 165 ohm, and 7 V at 1 A would need about 1e5 um2 of diode.
     - serious
     - None in the design. The diodes are sized for the capacitance row first, and the pad peak row stays pending with its best figure until the analysis and three recorded attempts are entered.
     - ``pad_pulse`` at every corner, and the attempts in ``doc/failures.md``.
   * - 10
     - At the fast corner a stage 1 skewed toward its NMOS trips early and holds the gate for about 117 ns against a 105 ns flat top.
     - minor
     - Stage 1 is balanced, with its trip point at least a third of VDD.
     - ``vdd_pulse`` at every corner (``gate_margin_v``). The 400 ns pulse that prints the release time is not built (``pulse_release_time``).
   * - 11
     - The self-test release at fast and hot, 3.0 V, presents the detector with a droop of 0.24 V or more, beyond what the step row exercises.
     - minor
     - Covered by a crossing run outside CI.
     - ``make crossings`` runs ``step_release``, a 0.4 V release step at ff, 3.0 V and 125 C, into ``crossings/results.md``.
   * - 12
     - The transmission gate at its capacitance budget has about 0.15 to 0.3 kohm, near the kit's secondary ESD resistor, so noise and bandwidth are not free.
     - minor
     - The datasheet reports the gate's on-resistance over 0 to 3.3 V and its noise.
     - ``pad_cap`` prints ``tgate_ron_max_ohm``, and ``tgate_noise`` estimates the noise at CORE from .noise on the extracted whole cell.
   * - 13
     - A 3000 um clamp at the fast process and 125 C may leak about 30 uA.
     - note
     - The hot standby row is a stretch row, and the clamp length is the lever.
     - ``standby`` prints the hot figure at every corner.
   * - 14
     - The level_up pull-down has only 1.08 V of gate drive at slow_cold, about 20 uA/um against the PMOS's 180 uA/um.
     - note
     - The pull-downs are about ten times the pull-ups' W/L.
     - ``force_on`` and ``selftest_cosim`` at slow_cold, and the ``force_flip`` row of ``block_level_up`` in ``signoff/blocks.toml``.
   * - 15
     - The binding rows are judged on a hand-wired schematic top, while each drawn leaf block carries only a row of its own. A drawn PAD wire that adds 0.15 pF, or a shorted GATE wire, would pass every check.
     - serious
     - The layout script will assemble and wire the whole cell, and a configuration of kind analog will run DRC, LVS and every binding row on its extracted netlist.
     - ``signoff/haclamp_cell.toml`` runs DRC, LVS and every binding row on the extracted whole cell drawn by ``layout/draw.py``.
   * - 16
     - A pad peak under 7 V can pass through the transmission gate's PSP junctions (about 10 ohm per instance above IMAX) while the 165 ohm pad diodes carry about 1% of the current. The real gate would fail.
     - serious
     - The project row ``pad_diode_share`` requires the pad diodes to carry at least 95% of the pad current, so the pad peak is not counted as met without it.
     - ``pad_split`` at every corner in ``signoff/haclamp.toml``.
   * - 17
     - The pad bench fed 57 V through 50 ohm and delivered about 0.2 A, so its 47 V figure belonged to a smaller stress than the row names.
     - serious
     - The source was raised to 250 V through 50 ohm, and later the bench reads the pad at 1.00 A between 140 V and 300 V runs. The project row ``pad_current`` holds the higher run's flat-top current at 1 A or more. ``pulse_current`` does the same for the VDD pulse.
     - ``pad_pulse`` and ``vdd_pulse`` at every corner in both configurations.
   * - 18
     - The kit's Rparasitic in the top cell's schematic cannot be matched by any layout, and only the VDD half of the clamp path was counted.
     - serious
     - Both buses are Rparasitic elements in the benches, one in the VDD feed and one in the VSS_CLAMP return, and peak VDD is read at the feed node upstream of both.
     - The LVS match of ``signoff/haclamp_cell.toml``, and the ``bus_drop`` row at every corner.
   * - 19
     - A deck that reads a device by name (``@d.xdut.xpad...``) fails on an extracted netlist, which renumbers devices, and the error voids the run.
     - serious
     - No whole-cell deck reads a device. ``pad_split`` wires the leaf blocks with an ammeter on each PAD pin, and runs only in ``signoff/haclamp.toml``, where the leaves are cells. GATE, RC, FORCE_HV and FORCE_HV_B carry labels in the top cell.
     - ``pad_pulse``, ``force_on`` and ``ramp`` on the extracted whole cell at every corner.
   * - 20
     - A circuit fault written only into a schematic moves no figure, because a drawn block is simulated from its extracted netlist.
     - serious
     - The circuit fault ``detector_cap_tenth`` changes the detector capacitor in both ``cells/detector.spice`` and ``layout/detector.py`` and is built by ``make layout``.
     - The ``faults`` check of ``signoff/haclamp_cell.toml``, where it fails ``vdd_peak``.
   * - 21
     - A guard-ring fault that sets the spacing parameter below its minimum stops the build, which is no catch.
     - serious
     - The layout fault ``ring_from_centre`` places the ring from the diode's centre, which the parameter check cannot see. ``layout/check_rules.py`` measures the drawn spacing from the polygons.
     - The ``faults`` check of ``signoff/haclamp_cell.toml``. ``ring_outer_edge`` (the ring's width taken off the spacing) passes the kit's DRC and fails the row ``guard_ring_variant`` in both variants. ``ring_from_centre`` fails the kit's DRC in the base variant. In the wide variant it passes DRC and stands as a listed miss in ``signoff/pending``, because the rule script's 2.5 um there fails ``guard_ring_variant``, which the fault cannot name.
   * - 22
     - With mismatch the level shifter's power-up state could flip, because only the leakage ratio of its pull-downs sets it.
     - minor
     - The project row ``ramp_off_mismatch`` runs the ramp from both preset states over 10 samples.
     - ``ramp`` with 10 mismatch samples in both configurations.
   * - 23
     - With a stiff supply the force window is shorter than its 150 ns plan (98 ns at fast and 132 ns at typical with a 1 ohm feed in ``block_driver``).
     - minor
     - Kept, and listed as ``one_shot_stiff_supply``. The self-test samples the status 80 ns after FORCE rises, and FORCE to GATE_N takes at most 7 ns on the extracted cell, so the window still covers the sample.
     - ``force_on`` prints ``force_window_ns`` and ``status_delay_ns`` at every corner.
   * - 24
     - The extracted transmission gate is 15 finger instances, each with its own PSP junction limit, so it carries 66% of the pad current and the pad diodes 34%.
     - serious
     - None in the design. The row ``pad_diode_share`` stays open, and the pad figures stand as those of the extracted netlist.
     - ``pad_split`` at every corner in ``signoff/haclamp.toml``.
   * - 25
     - On the extracted cell the 300 mV step drives about 0.37 mA for 1 ns through the 1.23 pF of wiring between the clamp's two buses, and that current leaves through VSS_CLAMP.
     - minor
     - None. The sliding 10 ns mean reads it as 37 uA, within the 100 uA row, and the clamp channel stays off.
     - ``step`` on the extracted whole cell at every corner.
   * - 26
     - With VDDC at 0 V both pull-downs of level_up are off, and the pair can rest part-way: FORCE_HV read 1.38 to 1.55 V at the end of the whole-cell ramp from the high preset, and VDD then drew about 218 uA through the one-shot's input inverter. After VDDC was lost in a force window, VDD drew 22 uA for as long as VDDC stayed off.
     - serious
     - level_up carries two always-on weak keepers: four 0.3/30 um NMOS in series from FORCE_HV to VSS with their gates at VDD, and one 0.3/30 um PMOS from FORCE_HV_B to VDD with its gate at VSS. The PMOS lets the pair fall low when VDDC is lost while FORCE is high, which the NMOS alone cannot. The pair overpowers both at slow_cold, and they draw current only while FORCE is high.
     - ``core_off`` runs four cases at every corner (VDD ramped with VDDC at 0 V from both shifter states, and VDDC dropped with VDD held from FORCE low and high) under the rows ``core_off_current`` (1 uA at typical) and ``core_off_current_corners`` (10 uA). ``force_loss`` prints the settled VDD current under ``force_loss_current`` and ``force_loss_current_corners``.
   * - 27
     - With VDD at the specification's 3.0 V and the pad at 3.3 V the P+ diode is forward-biased by 0.3 V, and the extracted whole cell read 0.838 pF at slow.
     - serious
     - The P+ diode is ten stripes of 0.78 x 32 um (0.23 pF at zero bias and 27 C) and the N+ diode 30 x 8 um (0.23 pF), with the bond pad's 99 fF added in the pad benches. The pad voltage at 1 A of each geometry is recorded beside the three earlier attempts in ``doc/failures.md``.
     - ``pad_cap`` sweeps the pad a second time with VDD at the corner's supply, under the row ``pad_cap_supply`` at every corner in all three configurations.
   * - 28
     - The N+ diode's VSS return runs through a 1 um Metal3 line, 6 Via3 cuts and a 1.5 um Metal4 riser (about 5 ohm), so 1 A puts about 167 mA through each cut. The P+ diode lands on VDD through one 1 um ring strip. Capacitance-only extraction cannot see either.
     - serious
     - Every conductor and cut array from the pad strip through each diode and the transmission gate to its rail, and both clamp buses at the cell's edges, is sized for 2 A: at most 1.5e7 A/cm2 in metal by the kit's thicknesses, and the same density over each cut's drawn area. The N+ diode's P+ ring and the P+ diode's tie ring are 2.5 um wide with Via1 to Via2 (and up to TopMetal1 for the tie ring) along three sides. The drawing counts each path's resistance into ``tb/bus_resistance_VARIANT.spice``, and ``pad_pulse`` puts ``rpad_vdd`` in series with its source, because with VDD floating the P+ diode's current reaches the clamp without crossing a port.
     - ``layout/check_rules.py`` measures the drawn widths and counts the drawn cuts of each recorded path: rows ``pad_path_current_density`` (1.36e7 A/cm2) and ``pad_path_cut_current`` (0.86 of the rule, base; 0.82, wide) in ``signoff/haclamp_cell.toml``, which also prints each path's drop at 1 A; ``pad_pulse`` at every corner.
   * - 29
     - The transmission gate's NMOS drain on PAD lies 0.93 um from the PMOS n-well with one substrate tie, the same lateral npn that the N+ diode's ring spacing guards. The rule script measures the nearest n-well edge only, so a ring with one side deleted still reads 6.0 um.
     - serious
     - The transmission gate's NMOS sits in a closed P+ ring at VSS inside a closed n-well ring at the variant's spacing (6 um base, 12 um wide), and its PMOS in its own closed n-well ring. The rule script finds every N+ area connected to PAD from the drawing, measures its spacing to the nearest n-well and checks for a closed P+ ring with contacts on every side and a closed n-well ring with ties on every side.
     - Rows ``guard_ring_spacing``, ``guard_ring_variant`` and ``pad_rings_closed`` (0 open of 4 areas, both variants); rule-script tests with each side of either ring removed; the planted fault ``ring_side_missing``, which the row ``pad_rings_closed`` catches in both variants.
   * - 30
     - The cell is 189 x 285 um with its bond pad inside, against the kit's 80 x 180 um pad cells, and VDDC reaches no edge, so it cannot sit in the kit's pad ring.
     - serious
     - The cell is 158 x 180 um on the kit's site sg13g2_ioSite, PAD on the outer edge at the kit's pin position with the flow's bond pad outboard, CORE, FORCE and GATE_N on the inner edge, and every rail copied from the kit's filler LEF layer by layer, with a core ground port VSSC. The drawing writes the cell's LEF. The clamp array's width sets the cell's; the 80 um aim is not reached.
     - The ``lef`` check of ``signoff/haclamp_cell.toml`` against the kit's site; the row ``abut_row`` in ``signoff/blocks.toml`` (kit fillers and two cells, one mirrored), DRC clean and LVS matched with four distinct supply nets and VSS_CLAMP apart.
   * - 31
     - The 1 A pulse and each HBM step peak within the first nanosecond of the edge, so the model agreement row holds the plateau and not the overshoot that sets every HBM figure, and the HBM sweep uses one rise time.
     - serious
     - The clamp_model bench also runs the transistor cell and the model on a 1 A HBM step with a 2 ns rise (1.5 kohm, 100 pF, 1.49 uH), and prints both overshoots. The model's rail capacitance is fitted on 0.1, 0.5 and 2 ns edges with a slow branch, and its clamp carries the drain-voltage shift above 3 V that impact ionisation gives the kit's device. ``make hbm`` runs at 2 ns and 10 ns rise and records the worse, against the charging voltage and the peak current, failures included.
     - The row ``model_hbm_agreement`` beside ``model_agreement`` in ``signoff/haclamp.toml`` at every corner; ``model/hbm_results.md``; ``tests/test_hbm.py``.
   * - 32
     - The datasheet's only ESD figure was a model HBM peak, PAD was not marked unrated though it misses its row, and CDM, latch-up and the other pad modes were absent.
     - serious
     - The datasheet has an ESD ratings and coverage table, one row for each pin pair and stress, with "not rated" wherever nothing was run.
     - Reading ``doc/datasheet.md``.
   * - 33
     - With VDD fed through 1 ohm the one-shot window is 98 ns at fast and 132 ns at typical, and the forced clamp draws over 1 A for the whole window.
     - serious
     - During a force the clamp gate is driven by its own pull-up, a PMOS switch and a 9 um rppd into a diode-connected replica of one 10 um clamp finger, so the clamp draws about 300 times the resistor's current. Stage 3 is held off by its split stage 2. The one-shot's delayed-copy inverter is balanced, so the window no longer leans on the sag of the 10 ohm feed.
     - ``force_on`` runs two cells, on 3.3 V through 10 ohm and on the corner supply through 1 ohm: rows ``force_current``, ``force_current_stiff``, ``force_window`` and ``force_window_stiff`` at every corner in both configurations and at the crossings.
   * - 34
     - On the extracted cell the step's raw excess is about 420 uA at the edge, displacement current through the clamp's wiring, and the 10 ns mean shows only 37 uA of it.
     - minor
     - ``step`` prints the raw peak (``clamp_excess_peak_ua``) and the clamp gate's peak (``gate_peak_v``) beside the mean.
     - The rows ``step_gate_peak`` (at most 0.1 V at every corner) and ``step_gate_peak_mismatch`` (10 samples).
   * - 35
     - The pad bench on the extracted cell delivered 1.65 to 1.72 A, so the recorded pad voltage belonged to more than 1 A.
     - minor
     - ``pad_pulse`` runs 140 V and 300 V through 50 ohm and interpolates the pad voltage, the core voltage and the oxide voltage linearly in delivered current to 1.00 A. The deck stops with an error if the two currents do not bracket 1 A.
     - ``pad_pulse`` at every corner, with ``pad_current`` holding the higher amplitude's current at 1 A or more.
   * - 36
     - On a fresh clone ``make``, the README's main command, failed, because the main bench needs the drawn leaves and nothing drew them.
     - minor
     - The main target draws the layout first.
     - The README's two commands on a fresh clone.
   * - 37
     - This table called runs that exist "later parts", and had no rows for the model, the HBM sweep or the flow.
     - minor
     - Each row names its run, or the key of the part not built.
     - Reading this table.
   * - 38
     - The logic bench's pad model ends the gate when FORCE falls, where the cell's one-shot holds it 205 to 331 ns. Start during a test is untested, gate_n is timed with an input delay although it is asynchronous, and the model's clamp current is 75 pA at zero drain voltage.
     - minor
     - The driver already ended its pulse when FORCE_HV fell, so the case as written was mistaken: the gate ends at the earlier of FORCE_HV falling and the window's end. The pad model now does the same after a level-shift delay. A bench case raises start in the force window and in the wait. ``flow/constraint.sdc`` declares gate_n asynchronous with a false path, and the flow's timing check accepts only its synchroniser flop as unconstrained. The model's clamp current carries a factor tanh(VDS/2Vt).
     - ``selftest_bench`` (0 failures), ``selftest_flow``, the planted fault ``sample_early``, and the model test for zero current at zero drain voltage.
   * - 39
     - A wide variant held only to the base minimum passes while it stays at 6 um, and one configuration name for both variants lets the second run empty the first's folder.
     - minor
     - ``layout/check_rules.py`` holds each variant to its own minimum (5 um base, 12 um wide), and the whole-cell configuration runs as ``haclamp_cell-base`` and ``haclamp_cell-wide``.
     - The row ``guard_ring_variant`` in both runs, and both ring faults, which fail it in either variant.
   * - 40
     - With two variants the whole-cell runs alone took about 140 CPU minutes, over what a 2-core machine can run in CI's two hours.
     - minor
     - The benches stop once their figures are read and hold their time steps no finer than the figures need, each change recorded beside the ``tran`` line with the figures it moved.
     - ``.ci/run`` prints its elapsed and CPU time.
   * - 41
     - The kit's core rails change places between Metal3 and Metal4 (the kit's filler LEF), so rails drawn on every layer short VDDC to the core ground through each neighbour while DRC passes, and the stock flow's ring keeps iovss and the core vss apart.
     - serious
     - ``layout/rails.py`` copies every rail rectangle from the kit's LEF layer by layer, Metal4 fingers join each core rail's Metal3 to its upper layers inside the cell, and the level shifters' core-side sources use the new port VSSC, which taps no substrate.
     - The row ``abut_row`` in ``signoff/blocks.toml``: LVS of the row against ``cells/abut_row.spice`` with four distinct supply nets.
   * - 42
     - The bond pad leaves the cell, and the kit's bondpad model is empty, so no bench would see the pad's capacitance.
     - serious
     - The pad benches add the flow's bondpad_70x70 as a fixed 98.8 fF capacitor (``tb/bondpad.spice``, from the kit's Magic extraction data for Metal2 to substrate). The N+ diode was cut to 0.23 pF and the rails keep their lower metals off the pad plates, so that the pad capacitance stays within 0.8 pF.
     - ``pad_cap`` at every corner on both variants: ``pad_cap_supply`` 0.778 pF (base) and 0.792 pF (wide) at slow.
   * - 43
     - With VDD floating, the pad path's metal resistance inside net VDD cannot be placed from a bench.
     - minor
     - ``pad_pulse`` puts the counted ``rpad_vdd`` in series with its source and reads the pad upstream of it; the rule script prints each path's drop at 1 A.
     - ``pad_pulse`` at every corner; the rule script's ``pad_path_drop_v_*`` figures.
   * - 44
     - A 1 A pulse on a powered rail inside a force window. The bounded gate saturates the clamp near 0.25 A at slow, and a balanced stage 1 trips only once VDD is about twice RC, so stage 3 would never take over.
     - serious
     - The force enters through its bounded pull-up, which stage 3 overrides. During the force pulse the strong NMOS of stage 1 is switched out, so stage 1 trips about 1 V above RC, and a latch holds N1 high until the pulse ends.
     - ``force_pulse`` (corner supply through a sourcing-only 1 ohm feed, FORCE raised 50 ns before the pulse): rows ``force_pulse_peak``, ``force_pulse_gate_hold`` and ``force_pulse_ripple`` at every corner in both configurations and at the crossings.
   * - 45
     - The release after a force is a step for the detector. RC droops with VDD during the window, up to about 0.8 V at fast with the longest window, above stage 1's PMOS threshold.
     - minor
     - The raised trip point and the latch end with the force pulse, so the release meets a balanced stage 1, which trips only about VDD/2 above RC.
     - The row ``force_release`` (highest GATE from 20 ns after the window to 1 us, either feed) at every corner and at the crossings fast_hot, fast_wcs and slow_bcs.
   * - 46
     - A pulse on a powered rail with the clamp idle. The first bounded driver kept stage 1's trip raised at all times, and a review of that change still found VDD at 5.42 V at fast with 3.6 V on the rail. With the trip raised only during a force, the balanced stage 1 lets VDD reach 6.76 V and stay near 6.3 V over the flat top at typical (the ``force_pulse`` deck with its FORCE stimulus held at 0 V, schematic).
     - serious
     - None in this design. The specification's pulse enters an unpowered rail, where stage 1 sees the whole of VDD. A trip point raised at all times leaked on the power-up ramp (row 48), so the powered-rail case is left to a later trigger and stated as not rated in the datasheet.
     - The datasheet's ESD coverage table.
   * - 47
     - Over a pulse inside a force the loop through stage 1, stage 3 and the clamp rang at about 400 MHz with VDD swinging 4.22 to 4.83 V at fast, while ``gate_hold`` passed on the lowest gate.
     - serious
     - The latch on N1 during the force pulse.
     - The row ``force_pulse_ripple`` (peak-to-peak VDD over the flat top, at most 0.5 V) at every corner.
   * - 48
     - The 100 us ramp at ff, 125 C, 3.6 V. A stage 1 skewed for good holds N1 high below about 0.5 V, and the weak NOR leaves the force switch on, so the clamp drew 121 to 401 uA.
     - serious
     - The trip is raised only during a force, and the force pull-up has a series enable from the inverted pulse.
     - ``ramp`` at every corner and at the crossings fast_hot and fast_wcs (``ramp_off``).
   * - 49
     - The force bounds depend on how the clamp is netlisted (the kit's multi-finger device kinks above 2.9 V of drain at ff and -40 C), on the switch's resistance, and on the return bus under the clamp but not the replica.
     - minor
     - The bounds are judged on the extracted whole cell with the counted buses, with the switch drawn as it is.
     - ``force_current`` and ``force_current_stiff`` in ``signoff/haclamp_cell.toml`` at every corner, both variants.
   * - 50
     - The weak NOR pull-ups only delay the end of a force, and the clamp's current still falls within a few nanoseconds.
     - minor
     - No bound on the fall is specified. The window rows read GATE at half its forced level to its last fall, so the delay is inside the 150 to 400 ns.
     - ``force_window`` and ``force_window_stiff``.
   * - 51
     - The first statement of the change gave the raised trip as 0.6 to 0.7 of VDD, where its sizes give 0.68 to 0.83, and said that a high trip only lengthens the hold.
     - minor
     - The driver's comments give the trip as a voltage above RC during a force, and the plan's balanced stage 1 holds outside a force.
     - Reading ``cells/driver.spice``.
   * - 52
     - The plan runs ``force_pulse`` at slow only and the fast and hot crossing at 3.0 V only, which miss the new worst cases.
     - serious
     - ``force_pulse`` and ``force_on`` run at every corner and at the crossings, which include ff at 125 C and 3.6 V (fast_wcs).
     - ``crossings/results.md``.
   * - 53
     - The models configuration's extracted pad_diodes leaf left the N+ diode on a plate of its own, because only the blocks configuration declared the leaf's two PAD plates joined. The extracted-leaves figures (pad_cap, pad_diode_share, pad_peak) were those of a cell without its N+ diode.
     - serious
     - ``signoff/haclamp.toml`` declares PAD joined for the leaf. The leaves now read pad_cap 0.579 pF at slow, pad_diode_share 0.31 and pad_peak 111 V at typical, and the README, the datasheet and ``signoff/pending`` carry those figures.
     - The ``pad_netlist`` bench and its row ``pad_diodes_on_pad`` fail unless both diodes sit on PAD in the netlist that the pad benches run.
   * - 54
     - The N+ diode's VSS return was counted only to its ring's Via2. From the ring's Metal3 the current rose through 3 um windows every 20 um, whose edge cuts ran at 1.47 times the cut rule at 2 A (base) and 1.66 times in the wide variant.
     - serious
     - The diode's P+ ring is stacked from Metal2 to TopMetal1, and every stress path is solved through the drawn rail layers and cuts to both side edges (a resistive solve on a 0.5 um grid in ``layout/rails.py``). Each path records every cut array that carries at least 1% of its current and the busiest rail section on each metal.
     - ``pad_path_current_density`` and ``pad_path_cut_current`` in ``layout_rules``, whose log lists the rail sections and windows with their shares. The busiest rail window of the N+ diode's return now runs at 0.74 of the cut rule.
   * - 55
     - Over the transmission gate the outer VSS rail narrowed to a 2.5 um sliver of Metal3 to Metal5 without TopMetal1, and the gate's path claimed 2 A through cuts that were never counted.
     - serious
     - The gate's n-well ring rises only under its strap, so the rail runs whole over the gate. The gate's paths record their share of the stress as the circuit gives it: 0.69 and 0.61 of 2 A beside the antenna diodes, whose drain wiring cannot carry it (see ``doc/failures.md``), and at most 1% beside the ESD diodes.
     - ``layout_rules``. Both rows are met on esd and stand in ``signoff/pending`` for base and wide.
   * - 56
     - In the stock flow's ring the cell gets a bond pad only if its instance is named like sg13g2_IOPad*, the LEF read before the kit's names an unknown site, no Verilog view exists, and the pins VDD and VSS match the platform's core-supply patterns.
     - serious
     - The top cell's labels, LEF pins and Verilog view carry the kit's pad-cell names (pad, core, iovdd, iovss, vdd, vss, force, gate_n) and iovss_clamp for the clamp return, which no pattern of the flow matches. ``layout/lef.py`` writes the Verilog view beside the LEF. The ring example names each Haclamp instance sg13g2_IOPad_*, lists the kit's I/O LEF before the cell's, and reads the view as a black box in synthesis; the datasheet's integration section gives each of these.
     - ``make ring`` (in CI): ``flow/ring_check.py`` on the placed database holds both Haclamp cells bonded and each supply pin on the ring net of its kit name, and two planted cases (an unbonded instance name, the clamp return moved off IOVSS) fail it. ``tests/test_verilog_view.py`` compiles the view with the self-test controller in Icarus and Yosys. signoff's LEF check on every variant.
   * - 57
     - The kit's pad cells carry FEOL guard bands across the ring that stop at both edges of this cell.
     - minor
     - ``layout/bands.py`` draws the kit's five bands in both side strips at the kit's heights and ties each to its rail stub (iovdd, iovss, iovdd, vdd), except the P+ band at 157 um, which the cell leaves open as the kit's fillers do, because a tie to VSSC would join VSSC to VSS through the substrate. The drawing refuses a band that does not reach its own rail. A second row puts the kit's analog pad beside the cell.
     - The rows ``abut_row`` and ``abut_row_pad`` in ``signoff/blocks.toml``, DRC clean and LVS matched with every band on one net across each joint and no floating well; DRC and LVS of every variant in ``signoff/haclamp_cell.toml``.
   * - 58
     - The ramp bench's high preset never latched the level shifter high, because the keepers held FORCE_HV_B up, so both power-up states ran from the low state.
     - minor
     - Each preset pushes one node up and pulls the other down through a sink that fades out near 0 V. ``core_off`` presets the same way.
     - ``ramp`` and ``core_off`` print FORCE_HV and FORCE_HV_B at the end of the preset and of the ramp, at every corner.
   * - 59
     - The keepers' comment claimed their current stays within the core-off budget with the pair high, while with FORCE held high both conduct. force_loss read a FORCE_HV tail that had not settled, and force_on stopped early enough that a restart would read as a normal window.
     - minor
     - The comment and the datasheet give the keeper current with FORCE high at every corner (1.03 to 3.10 uA, extracted leaves). force_loss reads its current 9 to 10 us after FORCE rises, and force_on holds GATE low from the window's end to the run's end.
     - ``standby`` (force_high_vdd_current_ua), ``force_loss`` and ``force_on`` (``force_release``) at every corner.
   * - 60
     - The wide variant's pad_cap_supply read 0.792 pF at slow, 8 fF under the row, and no bench offsets VSSC from VSS.
     - minor
     - No margin was gained on wide, whose rings set its wiring. The esd variant's wiring is counted as extracted, 268 fF at PAD after a second drawing, and its pad_cap_supply (0.853 pF at slow, with the guard bands) stands in ``signoff/pending``. The VSSC offset is not run.
     - ``pad_cap`` on every variant; ``signoff/pending`` (haclamp_cell-esd:spec:pad_cap_supply, vssc_offset).
   * - 61
     - Magic has no extraction device for the kit's ESD diodes, so signoff asks for the project's own extracted netlist, and the rule script counted only dantenna, so an esd netlist without its diodes would have passed it.
     - serious
     - ``make layout`` builds the esd cell's and the esd block's own netlists with ``layout/extract_own.py``: signoff's extraction of the GDS with the ESD devices' diffusions, wells and contacts cleared, and the ESD diodes that the kit's KLayout deck finds, on their nets. The rule script counts diodevdd and diodevss by kind.
     - The esd whole-cell run (pex, LVS through the kit's deck) and ``layout_rules`` (pad_diodes_matched).
   * - 62
     - The kit's diodevss_4kv draws its N+ PAD emitters 2.88 um from its own n-well ring at VDD, with no spacing parameter.
     - serious
     - The ring rows measure every N+ area on PAD in every variant, so guard_ring_spacing reads 2.88 um on esd and stands in ``signoff/pending`` for esd with that reason.
     - ``layout_rules`` on esd.
   * - 63
     - pad_pulse's fixed 140 and 300 V would deliver 2.7 and 5.9 A into the esd cell, so its figure would be void.
     - serious
     - Each variant has its own amplitudes (``tb/pad_stress_VARIANT.spice``): 50 and 62 V on esd, 140 and 300 V on base and wide, for every mode.
     - ``pad_pulse``, ``pad_ns``, ``pad_pd`` and ``pad_nd`` on every variant, each void unless its two runs bracket 1 A.
   * - 64
     - Two diodevss_4kv in NS at 2 A would run their fixed PCell cuts and fingers at 1.3 times the rules.
     - serious
     - Three of each diode. The rule script counts each PCell's Via1 on PAD and its Metal2 fingers at a third of 2 A.
     - ``pad_path_cut_current`` (0.855) and ``pad_path_current_density`` on esd.
   * - 65
     - Three whole-cell runs in sequence bring CI near 38 minutes and over 200 CPU minutes before the new benches.
     - serious
     - The sign-off runs go side by side, each on a share of the cores by its weight (the esd whole cell and the models run take the largest), force_loss runs at a 1 ns step, and a fault's build draws only its variant.
     - CI's printed time, in the last CI run of the README's results.
   * - 66
     - The kit's fillers carry no metal between the two wide iovss rails, so the ND current returns through the ring to the nearest kit cell that joins them, which a 0 V source hides.
     - minor
     - ``pad_nd`` returns VSS_CLAMP to VSS through the counted bus and a stated ring return of 0.15 ohm (``tb/ring_return.spice``: an sg13g2_IOPadIn one site away, its straps and 158 um of each rail). Of the kit's cells only sg13g2_IOPadIOVss, sg13g2_IOPadVss and sg13g2_IOPadIn join the two rails; the analog pad does not.
     - ``pad_nd`` on every variant; the row ``abut_row_pad``, whose LVS keeps VSS_CLAMP a net of its own beside the analog pad; ``make ring``, which finds the kit cells that join the two rails in the example ring from the kit's GDS and fails if there are none.
