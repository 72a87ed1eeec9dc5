Design review
=============

This is the project's one review table. Each row is a failing case that a reading of the plan or of the code found, with its severity, the fix or the reason there is none yet, and the test or run that now covers it. Where the part is not built yet, the row names its line in ``signoff/pending``.

The rows come from four sources.

- R1 to R11 come from "Design review of the architecture", where three readers of the plan backed each finding with short ngspice or Python probes.
- C1 to C5 come from a reading of the first release's code, and D1 to D5 from one more reading of the changed plan with the requirements, both in "Design review of the architecture", section "Review of the changes after the first release".
- P1 and P2 came from a second reading of the plan and the specification, without simulation.
- P3 to P7 come from "Design review of the architecture", section "Review of the plan for paths and wires".
- F1 to F21 came up while cells were built, each from the probe or test named in its row.
- S1 to S7 came from one reading of the plan for stages and the multi-stage kinds beside the specification, backed by the reader's own ngspice runs of the kit netlists where the row says so.
- K1 to K5 came from a reading of the bench, the stage passes and their tests once the multi-stage kinds were built, with the figures of the issue that asked for their repair.
- Q1 to Q9 came from one reading of the plan for the path search beside the specification, backed by the reader's own OpenSTA, Yosys and ngspice runs where the row says so.
- W1 to W15 came from one reading of the plan for wires beside the specification, backed by the reader's own OpenSTA, OpenROAD and ngspice runs where the row says so. W16 to W20 came up while wires were built, each from the probe or test named in its row.
- G1 to G8 came from one reading of the plan to start the load axis below the kit's grid, beside the specification, backed by the reader's own ngspice, OpenSTA and build runs where the row says so.
- C6 to C13 came from one reading of the plan to run a cell as one stage wherever its passes come back to an older pass, beside the specification, backed by the reader's own ELogic and ngspice runs where the row says so. The reading showed that the passes had not cycled, so the plan was dropped and the rule that ends the passes was mended instead.
- E1 to E3 came from one reading of the code for everyday netlists once it was built, each backed by the reader's probe.
- N1 came from a filed issue, with OpenSTA and ngspice runs of the adder and the parity tree.
- T1, T5 and T6 come from "Design review of the architecture", section "Review of paths and wires as built", and V3 and V4 from its section "Review of the plan for playback, histograms and corners". Each row was a netlist that ``novolt path`` refused or timed wrongly.

.. list-table::
   :header-rows: 1
   :widths: 5 8 40 30 30

   * - Id
     - Severity
     - Failing case
     - Fix, or why there is none
     - Test or run that covers it
   * - R1
     - high
     - An input enters a voltage state where the ramp reaches it, so it is held half a step low. INVx1_ASAP7_75t_R at slew 320 ps and 0.72 fF with 10 mV states was 2.8 ps late against ngspice, past the 2 ps floor.
     - A state is entered where the waveform crosses the midpoint between it and the state before. Stored output waveforms follow the same rule.
     - ``tests/test_elogic.py``, INVx1_ASAP7_75t_R at 320 ps and 0.72 fF with 10 mV and 5 mV states against ngspice, and the grid point (320 ps, 0.72 fF) in the list of ``novolt correlate``
   * - R2
     - high
     - INVx1_R driving a 2 um wire. The 65 ohm branch ties the driver node and the far end so tightly that each sits at the other's equilibrium and ELogic-1 never steps.
     - Nodes joined by a wire of more conductance than the node's devices give it are strongly coupled, and the mixed scheme moves them jointly in ELogic-2 (rows W16 to W18).
     - ``test_finding_r2_two_micron_wire_against_ngspice`` in ``tests/test_wire_paths.py``. ELogic is within 0.1% of ngspice on both edges (22.09 against 22.08 ps rising, 22.64 against 22.66 ps falling), and ``test_fifty_micron_wire_against_ngspice`` covers a wire whose resistance moves the arrival past the bound (row W3)
   * - R3
     - medium
     - The SN delay of FAx1 grows about 10.6 ps per fF on CON, so an arc taken with one CON load is wrong in the adder.
     - Arcs into SN are taken with CON carrying only its own cell, and the direct runs load only the measured output. SN gets CON to SN arcs with ``when``, timed on the SN stage with the ramp on CON, for the one CON edge each side state can have.
     - ``tests/test_con_load.py`` loads CON with 5 fF more and compares OpenSTA's SN arrival with ngspice. In ``novolt correlate --paths`` the adder's paths from ci to s[2] run CON of bit 1 into CI of bit 2 and through its CON and SN stages. ELogic is 1.1% and 1.3% fast and OpenSTA, through the CON to SN arc, 2.7% and 3.1% slow against ngspice
   * - R4
     - low
     - The plan put every extracted resistor below 20 ohm. XOR2xp5 has 170 ohm on a gate line and FAx1 70 ohm on a via of CON.
     - Merging is measured per cell, and a cell whose error is too large keeps the resistor as a conductance.
     - ``tests/test_merge.py`` runs the kit and the merged netlist through the one testbench. INVx1, AOI21xp5 and XOR2xp5 are within 1% or 0.3 ps, and XOR2xp5 is built from the merged netlist. FAx1 is not, and stands as pending ``spec:merge-error-fax1``. FAx1 is still built merged, and its unseen points against the kit netlist stand in for the merge error there
   * - R5
     - high
     - Yosys ``abc -liberty`` stops on an internal assertion when the library holds only the study kinds and INVx1.
     - NAND2xp5 and NOR2xp33 join the library, and XOR gates are mapped by techmap.
     - ``tests/test_cases.py`` maps every case with Yosys and checks the kinds and counts of its cells. With a library that lacks XOR2xp5 the parity tree fails to map, and without the XOR techmap it becomes 33 other cells, which the check rejects
   * - R6
     - medium
     - With the ELogic-2 fallback removed, AOI21xp5_R at 200 mV states stalls on the way down after crossing 50%, so a test that asks only for a finite delay passes.
     - A stall is a value. The mixed scheme falls back to ELogic-2, and the coarse-step check asks that every output reaches its rail and that delay and slew stay within 10% or 4 ps of ngspice. At 200 mV the lowest band edge, 0.1 V, lies above the 10% threshold, so no slew can be measured at that step. The test of the finding's own case asks for the rail, and a 70 mV case asks for the slew.
     - ``test_finding_r6_stack_reaches_the_rail`` and ``test_coarse_step_stall_after_the_middle_crossing`` in ``tests/test_mixed.py``, ``novolt correlate --coarse``, and the fault ``tests/faults/no_elogic2_fallback.patch``
   * - R7
     - medium
     - In the non-uniform set {0, 0.2, 0.4, 0.6, 0.7} the INVx1 pull-up needs Vgs = -0.3 V, which is no state.
     - Tables are looked up at voltage differences on the 5 mV sweep.
     - ``tests/test_norton.py``, a stacked device in a non-uniform set against direct ngspice DC points
   * - R8
     - high
     - Halfway between kit grid points, interpolation alone misses by 3.0% (INVx1_R at 240 ps and 4.32 fF, 78.5 ps from ngspice and 76.2 ps from the grid).
     - The error is split, 2% for the engine and 2% for the grid. The build adds slew 120 and 240 ps and refines the grid wherever the lookup misses by more than 2% or 0.8 ps, at axis halfway points and cell centres.
     - Signoff ``arcs`` judges the written table between grid points. ``novolt correlate`` reruns ELogic at the unseen points and never reads the written table, so it judges the engine alone. (240 ps, 4.32 fF) is a point that the build evaluates, so it is no longer in the unseen list.
   * - R9
     - high
     - CI could not finish with a whole-library rebuild for every planted fault.
     - Each fault builds only the cells it needs and names the item it fails or the words the build prints.
     - The two ``[[fault]]`` entries of ``signoff/novolt.toml``, each building INVx1 of the R flavour, and the CI time on a clean clone
   * - R10
     - medium
     - libngspice keeps every plot, and 20 FAx1 transients grew one process to 199 MB.
     - ``destroy all`` after each point, and only measured vectors are saved.
     - ``tests/test_session.py``, 200 points in one session with bounded growth of resident memory
   * - R11
     - medium
     - Input coupling drives nodes past the rails, out of a -0.7 to 0.7 V sweep (INVx1 Y at 0.752 V at slew 5 ps and 0.72 fF).
     - Device sweeps cover -1.0 to 1.0 V, states run from -0.15 to 0.85 V, and a lookup outside the tables raises.
     - ``tests/test_norton.py``, where a lookup outside the sweep raises, and the grid point (5 ps, 0.72 fF) in the list of ``novolt correlate``
   * - C1
     - high
     - Small-signal G_N took only the Vds slope where the node is a device's netlist source. AOI21xp5_R, M2 (drain VSS, gate B, source Y), Y at 0.5 V and B high gave 216.0 uS where the current into Y moves by 21.6 uS per volt, which put the equilibrium of Y at 0.183 V.
     - A device adds gm + gds to G_N where the node is its source, and gds where it is the drain. The same M2 case now gives 21.564 uS, against 21.562 uS from ngspice.
     - ``test_conductance_against_slope_of_table_current`` and ``test_source_conductance_against_ngspice`` in ``tests/test_elogic.py``. AOI21xp5_ASAP7_75t_R now meets every unseen and grid point and is in the library.
   * - C2
     - medium
     - The engine solved the band's RC network exactly and had no first-order step, and its hand test sat where the rules differ by 0.08%.
     - Both step rules are built and named, and ``novolt arc --rule`` chooses one. The library stays on the exponential rule until the state-step curve measures both.
     - ``test_near_rail_step_by_rule`` (a 3-fin R nmos pulling 100 fF from 0.02 V, 49.09 ps first-order against 56.38 ps exponential) and ``test_fanout_adjustment_keeps_charge_by_rule``. The curve is pending ``spec:state-step-curve`` and ``spec:step-rule-choice``
   * - C3
     - medium
     - The header of the flipped-sign patch said that signoff ``arcs`` catches it. The build refuses the stalled falling arc before any table is written, and the rising arc moves by 1.48 ps, inside the 2 ps floor.
     - The header names the build's refusal with the words ``stalls at slew``.
     - The flipped-sign ``[[fault]]`` entry of ``signoff/novolt.toml``
   * - C4
     - medium
     - Refinement judged only axis halfway points, never cell centres. INVx1_L cell_fall at 200 ps and 8.64 fF interpolated to 65.27 ps against 66.61 ps from ELogic (2.02%), and no point was added. The tested ``bilinear`` and ``refine`` were unused.
     - Refinement in ``liberty/table.py`` judges halfway points and cell centres with the one bilinear lookup. INVx1_L gains load 8.64 fF and now gives 66.25 ps there.
     - ``test_build_adds_points_for_a_centre_miss_just_past_the_share`` and ``test_build_leaves_a_centre_miss_just_inside_the_share`` in ``tests/test_characterise.py``, and the ``test_refine_*`` tests in ``tests/test_liberty.py``
   * - C5
     - medium
     - (240 ps, 4.32 fF) was a point that refinement evaluates, and two more "unseen" points were grid corners.
     - Unseen points sit one third of an interval on a log scale, off every slew and load that the build evaluates. The two corners stay as grid points under the same bound.
     - ``test_unseen_points_off_every_slew_and_load_the_build_evaluated`` in ``tests/test_characterise.py``, on the record each build keeps
   * - D1
     - high
     - With the flip placed in the first-order formula only, a library built with the exponential rule does not change, and under the first-order rule a negative step clamped to zero drops Y from 0.3 V to 0 at once with no stall.
     - The flip sits in ``Engine.node_current``, which forms I_N - V_N G_N for both rules and for the step decision. The DC solve sums table currents, so it does not pass through that function.
     - The flipped-sign ``[[fault]]`` entry. On scratch copies the patched build stopped with ``stalls at slew`` under each rule.
   * - D2
     - high
     - Unseen points at one third of a log interval alone put the slowest at 264 ps and the lightest at 0.91 fF, so the measured AOI21xp5 misses near 290 ps and 1.1 fF drop out of the gate.
     - Slew 291 ps, two thirds through the last interval, is taken at 0.907 and 1.14 fF, and the R1 and R11 corners are judged against the same bound.
     - The point list of ``novolt correlate``. The AOI21xp5 L and SL rows of ``signoff/pending`` name misses at 291 ps.
   * - D3
     - medium
     - One numpy lookup over four devices takes 23 us against 2.3 us for four scalar lookups, so arrays per event would make the engine slower.
     - Precompute per stage, step many arc points together, or use a compiled kernel, chosen by ``novolt bench``.
     - Not built yet. Pending ``spec:speed-ratio``
   * - D4
     - medium
     - The budgets named one step and one arc set while AOI21xp5 passed only at 5 mV, and centre probes raise refinement to 221 points per 9 by 7 table.
     - Budgets are stated at the library's step and rule.
     - The build log gives points and ELogic runs per cell (221 points for INVx1_R, 289 for AOI21xp5_R), and the CI time. The curve's own budget waits for ``spec:state-step-curve``
   * - D5
     - medium
     - A G_N defined as minus the slope for both models makes the line-through-origin model the same as the small-signal one.
     - The line-through-origin G_N is the Id / Vds chord at either terminal, with I of the device 0.
     - ``test_models_differ_at_saturated_point`` in ``tests/test_elogic.py`` (137.2 uS against 21.6 uS at a source node)
   * - P1
     - medium
     - The path search keeps one arrival per node, so an earlier arrival on the other edge, or an earlier one with a much slower slew, is dropped and the slowest path can be lost. The result also depends on the order of the search.
     - Arrivals are kept per node and edge. A new arrival is dropped only when a stored one on that edge is no earlier and has a slew at least as slow.
     - The search tests of ``tests/test_paths.py``, with the case of 200 ps rising and 198 ps falling into a NOR2xp33 in both orders of visiting, and the slew case
   * - P2
     - medium
     - ngspice runs only the path that ELogic chose. If ELogic underestimates the truly slowest path, all three comparisons can pass while OpenSTA is compared with a path it did not report.
     - ngspice also runs the path that OpenSTA reports, under the vector that pins it, and OpenSTA is compared with that run. ELogic's slowest arrival is compared with the slower of the two ngspice results.
     - ``novolt correlate --paths`` and ``build/reports/paths.md``, which give both ngspice runs of each endpoint and edge. In 5 of the 12 rows the two vectors differ, by up to 0.83 ps
   * - P3
     - high
     - From "Design review of the architecture". Without a clock ``report_checks -path_delay max`` finds no path. Without ``set_wire_load_model`` OpenSTA gives a wire capacitance of 0.00 fF, and ``report_checks`` prints only the worst endpoint.
     - The Tcl template of ``novolt.correlate.sta`` uses ``-unconstrained`` and asks for each endpoint and edge on its own. It sets ``set_wire_load_model -name novolt_estimate``, and before any path it checks every net's wire capacitance from ``report_net`` and its branch resistance from the Elmore delay against the branches of ``novolt.wires`` (row W1).
     - ``tests/test_sta.py``, where "No paths found", a missing field and an unparsed line each fail, and the ``report_net`` tests of ``tests/test_wires.py`` and ``tests/test_sta.py`` on the fanout-3 net of the fanout case
   * - P4
     - high
     - From "Design review of the architecture". Pins and edges do not fix a path's delay, since side states change it, and 16 side-state sets sensitise the adder's carry path.
     - Every path carries its side states. ELogic's vector comes from them, and OpenSTA's path is timed under ``set_case_analysis`` of each vector that sensitises its pins and edges, keeping the slowest.
     - The vector test of ``tests/test_paths.py``, which evaluates the adder under the vector of its slowest co arrival, and ``novolt correlate --paths``
   * - P5
     - high
     - From "Design review of the architecture". A whole search of the adder costs at least 48 FAx1 visits, so 20 times one ngspice run cannot hold for it.
     - The 20-times budget holds for ELogic on one reported path, and the whole search has its own budget. A step is reused where its instance, input waveform and the rests around it repeat.
     - ``novolt bench``: the adder's search takes 7.94 s against 30 s and the parity tree's 2.39 s against 10 s. The slowest paths give 31.7, 30.8 and 24.9 against 20, but the fanout case gives 4.6, pending ``spec:path-speed``. No step of those searches repeated, and reuse across instances of one cell is not built, pending ``spec:path-reuse``
   * - P6
     - high
     - From "Design review of the architecture". Several FAx1 copies in one transient share one time step, so one transient of many copies is slower than separate runs.
     - Dropped from the plan. The direct runs of the gate stay one cell each.
     - The correlation time on two cores, pending ``spec:correlation-budget``
   * - P7
     - medium
     - From "Design review of the architecture". INVx1_R into three INVx1_R at 0.72 fF: OpenSTA is 8.8% to 10.7% slow against ngspice, since a pin capacitance taken as charge over the whole swing loads the driver's 50% crossing with Miller charge that has not flowed yet.
     - The fanout case is judged by ELogic against ngspice only, and the report gives OpenSTA's figures beside it with the reason.
     - The fanout rows of ``build/reports/paths.md``. ELogic is 0.5% fast on both edges, and OpenSTA 9.2% and 9.8% slow
   * - F1
     - high
     - The OSDI model's own ``ids`` output is the channel current in its forward orientation, whatever the sign of Vds. Tables built from it gave a pmos that never turned off, and INVx1 at slew 320 ps ran 400% late.
     - The sweep takes the drain current from the Vds source.
     - ``tests/test_norton.py`` compares the tables with direct operating points on both signs of Vds
   * - F2
     - high
     - A quantised input began the run at its last state instead of its first, so delays at slew 5 ps came out 10 to 16% early.
     - Inputs start at their first state.
     - ``tests/test_elogic.py`` checks the start state of the midpoint rule
   * - F3
     - medium
     - A stack node and the output trade steps at the same instant when each sits on a band edge, and the run never ends.
     - A step back over the edge just crossed needs 1% more of a band and never happens at the instant of the crossing, under both schemes. A node that bounces six times rests under ELogic-1 alone and goes to ELogic-2 under the mixed scheme (F13). The method note gives the case that needs each guard.
     - Every arc of the build and of ``novolt correlate`` settles within the event limit
   * - F4
     - high
     - ELogic-1 at 10 mV states lags in the slow, high-gain part of an AOI21xp5 edge, where the stack node and the output hold each other.
     - The mixed scheme at 5 mV. ELogic-2 moves the output with the stack node, and AOI21xp5 meets the gate in all three flavours (worst share 0.37).
     - ``novolt correlate``
   * - F5
     - low
     - The drain current of the tables holds about 0.13 pA of drain leakage to body and gate, which ELogic hands to the source node, so a node held only by leakage climbs past VDD.
     - None yet.
     - The expected failure ``test_leakage_held_node_stays_below_vdd`` in ``tests/test_elogic.py``, pending ``spec:drain-leakage-to-source``
   * - F6
     - medium
     - On the one testbench of the direct runs, the merged XOR2xp5 with B falling and the AOI21xp5 that keeps resistors above 2 ohm with A1 falling start their operating point on a singular matrix, even with a 1 Tohm shunt, and the session counts that as a failed run.
     - The merge runs add ``noopiter`` to the shunt, so the operating point starts with gmin stepping. Their delays agree with runs that converged without it to 1e-3 ps.
     - ``tests/test_merge.py``
   * - F7
     - low
     - ``measure_arc`` reported an output that had not settled, but was still within 2% of its starting rail, as one that does not switch.
     - The message names both causes, an arc that does not switch and a run that stops before the output leaves its rail.
     - ``test_unsettled_output_raises`` in ``tests/test_merge.py``
   * - F8
     - medium
     - Under the first-order rule a node that rests inside its band kept the current it had when last examined and drifted through its equilibrium. NAND2xp5 A to Y and AOI21xp5 A2 to Y at 10 mV then ran past 200000 events at every point tried.
     - The first-order charge stops at the node's equilibrium, as the exponential relaxation does by itself. The stop never changes a scheduled step, whose band edge lies before the equilibrium.
     - ``test_first_order_settles_on_stacks`` in ``tests/test_elogic.py``, eight arcs under each scheme that settle within 2000 events
   * - F9
     - low
     - The one-third points of the unseen list lie close to values that refinement adds in some cells, 0.55 to 0.83% away (INVx1_L load 7.26 fF against 7.2 fF, AOI21xp5_R 0.907 fF against 0.9 fF).
     - None. The gate reruns ELogic at each point and never reads the table, so a nearby evaluated point does not help it. The test asks only that no point is shared.
     - ``test_unseen_points_off_every_slew_and_load_the_build_evaluated``
   * - F10
     - medium
     - The kit netlist of NAND2xp5_ASAP7_75t_L holds N_B_3, a node tied only by capacitors. With A falling and B high the direct run's operating point is a singular matrix, and 24 of its unseen-point runs failed.
     - Every direct run carries ``.option rshunt=1e12``, which gives each node a path to ground.
     - ``test_capacitor_only_node_runs_with_the_shunt`` in ``tests/test_direct.py``
   * - F11
     - high
     - A first ELogic-2 moved N and its strongly coupled nodes as one group and cancelled their own events. A floating pmos stack node of OAI22xp33_ASAP7_75t_R then took Y into a group whose step lasted 1.6 ns, and A1 rising at 5 ps gave cell_fall 1649 ps against 10.6 ps from ngspice.
     - ELogic-2 solves only for the time of N. The other members are unknowns of that solve and keep their own ELogic-1 motion and events.
     - ``novolt correlate`` on OAI22xp33 at 5 ps and 6.3 ps
   * - F12
     - medium
     - The ELogic-2 step search started from a sixteenth of a guess that was zero when the node sat on its band edge, and never widened. AOI21xp5_L at 10 mV hung with A2 rising at 6.3 ps.
     - The search starts no lower than an attosecond.
     - ``test_step_search_starts_above_zero`` in ``tests/test_mixed.py``
   * - F13
     - high
     - Under the mixed scheme the bounce rest stopped both Y and the stack node of OAI22xp33_ASAP7_75t_R at 0.07 V (B2 rising at 91.6 ps and 3.63 fF, 70 mV). Without the rest the stack node crossed its lowest band edge 5465 times in one run at 10 mV (291 ps, 0.907 fF).
     - A bouncing node goes to ELogic-2 under the mixed scheme, which steps it only the way the joint equilibrium lies. ELogic-1 alone keeps the rest.
     - ``test_coarse_step_stall_after_the_middle_crossing`` and ``novolt correlate --coarse``, whose OAI22xp33_R runs all reach their rails
   * - F14
     - high
     - At 10 mV the mixed scheme meets the unseen-point gate on every cell but MAJIxp5_ASAP7_75t_L, whose rise slew with A falling at the R1 corner is at 1.00 of the bound, while AOI21xp5_L is at 0.99 and OAI22xp33 at 0.96 to 0.97.
     - The library runs at 5 mV, where the worst share over the 18 cells is 0.82.
     - ``novolt correlate`` at the library's step
   * - F15
     - medium
     - At 70 mV, the paper's 10-state set scaled to 0.7 V, the mixed scheme misses 10% or 4 ps on 7 of the 56 runs of the coarse-step list, up to 2.84 times that bound on the AOI21xp5_L rise slew at 291 ps and 0.907 fF.
     - The coarse-step check runs at 28 mV, the coarsest step of the curve where the mixed scheme meets that bound (worst 0.84 of it).
     - ``novolt correlate --coarse``
   * - F16
     - high
     - The direct bench loaded every output with the table's load. CI rising into SN of FAx1_R with A high and B low then gave 80.17 ps from ngspice against 48.19 ps from ELogic at 20 ps and 2.88 fF, because 2.88 fF on CON delays SN (finding R3). Signoff also tries the other outputs unloaded before a table fails.
     - The bench loads only the measured output, as the build characterises it.
     - ``test_the_bench_loads_only_the_measured_output`` and ``test_sum_waits_for_con_and_meets_ngspice`` in ``tests/test_chain.py``
   * - F17
     - high
     - Run stage by stage once, BUFx4_R's output stage gives its driver no Miller charge. At 20 ps and 2.88 fF the rise slew came out 11.19 ps against 14.04 ps from ngspice, and at 320 ps and 0.72 fF the passes swing for ten passes (cell_fall 82.13, 102.35, 85.16, 99.93, 87.45, 88.06, 88.04, 88.01, 88.03 and 88.03 ps against 88.02 ps).
     - Stages run again in passes with the waveforms of the last pass until the crossings between stages settle within 0.2 ps, a tenth of the gate's floor, at most 24 passes.
     - ``test_bufx4_needs_more_than_one_pass_and_then_meets_ngspice`` in ``tests/test_chain.py``, which also asks that the first pass's slew misses ngspice, and BUFx4 in ``novolt correlate``
   * - F18
     - medium
     - In six FAx1_R points the passes took turns between two answers, SN's 90% crossing 0.05 to 0.11 ps apart, and the build stopped after 16 passes.
     - A pass ends the run when its crossings come back within 0.05 ps of any earlier pass.
     - The FAx1 build, which evaluates each of those points
   * - F19
     - high
     - The SN stage of FAx1_R has a floating stack pair, N_M5_d and N_M6_d, held only by leakage with A high and B low. Run to its last event, CI falling at 5 ps took 65,000 events and 20 s, as the pair crawled for about 900 ns after SN had switched, and the settling run before some arcs passed 200,000 events.
     - A stage's run ends once the inputs are done and each output sits at the state of its rest after the edge. The settling run ends at the switch-level values of the outputs.
     - ``test_a_run_that_watches_the_output_stops_once_it_has_switched`` in ``tests/test_chain.py``
   * - F20
     - medium
     - With CON held low and A high, B and CI low, the Newton solve of the SN stage never ended. A cap on the whole step let the floating pair's large steps starve N_M18_d, whose residual stayed at 1.1 nA.
     - The Newton solve is gone. The rest is a pseudo-transient continuation on the bilinear currents, in which each direction takes its own step, from the values of switch-level evaluation.
     - ``test_sum_stage_rests_with_con_held_against_its_cell`` in ``tests/test_chain.py``, and ``tests/test_rest.py`` against ngspice's operating point
   * - F21
     - medium
     - Pytest's default absolute tolerance of 1e-12 hid up to 1 ps in times of 5 to 50 ps. With it removed, the ELogic-2 hand test compares Y's first crossing at 3.826 ps with a solve of Y's first ELogic-2 step at 4.261 ps, while M crosses first at 3.133 ps. The engine before the kernel gives the same 3.826 ps.
     - The hand test now solves the event it compares, M's first ELogic-2 step from the start states, starting each node where it lies on the charge line of its band. Engine and solve agree at 3.13336 ps.
     - ``test_elogic2_step_against_a_direct_trapezoidal_solve`` in ``tests/test_mixed.py``
   * - S1
     - high
     - Measured in ngspice by the reader. A stop rule of "the output has left its state and sits at a rail" ends a run at a coupling dip. NOR2xp33_R, A falling, B low, 5 ps, 0.72 fF, 10 mV states: Y dips to -25.2 mV and enters its 0 V state again at 16.87 ps, while its 50% crossing is at 28.0 ps.
     - Runs end at the state of the rest after the edge, which for Y is VDD.
     - ``test_an_output_back_at_its_rail_after_a_dip_is_not_taken_as_switched`` at 0.72, 1.44 and 2.88 fF in ``tests/test_chain.py``. It was not run against the older rule, which was replaced before the test was written
   * - S2
     - high
     - Argued, with the reader's measured coupling. Cutting BUFx4 into stages keeps its strongly coupled internal node and output out of one ELogic-2 solve, and 0.05 ps may not be met at coarse steps, where an arc then fails instead of giving a value.
     - Passes with the repeat test of F18. We measured the coupling share of the driving node to the whole driven stage with every node at half VDD: BUFx4 0.31, XOR2xp5 0.30 and FAx1 0.40. A 25% rule would join every two-stage cell into one, FAx1 and its CON to SN arcs included, while the chain meets the gate. A run that does not settle fails, and the build refuses the cell, which then stands on the pending list with its error.
     - BUFx4 in ``novolt correlate`` at the library's step. Not run at 10, 70 or 200 mV, since the state-step curve and the coarse-step list hold one-stage arcs only
   * - S3
     - medium
     - Measured by the reader. Paths run each stage once, so a driver loses its fanout's Miller charge. INVx1_R into three INVx1_R at 0.72 fF, A falling at 5 ps: the driver's slew was 14.32 ps against 22.83 ps.
     - A step of the path search runs the stages of the instance it enters and of the instances that instance drives in passes, as a cell's stages run, until the crossings between them settle within 0.2 ps.
     - The fanout test of ``tests/test_paths.py`` at S3's own point, and the fanout rows of ``novolt correlate --paths`` at 20 ps, where ELogic is 0.5% fast against ngspice on both edges
   * - S4
     - medium
     - Argued from OpenSTA's source. ``sta_cond_default_arcs_enabled`` is on by default, so under case analysis OpenSTA still takes the arc without ``when``, the slowest side state, and the 5 fF test would check that arc and not the state's own. CON to SN delay moves 18% with the side state.
     - The test turns the default arcs off. The arc without ``when`` holds the delay of the slowest side state of each edge and the largest transition of those states.
     - ``tests/test_con_load.py``, and ``test_slowest_side_state_in_both_orders`` and ``test_largest_transition_even_where_the_slowest_state_is_sharp`` in ``tests/test_characterise.py``
   * - S5
     - medium
     - Argued. A median ratio per kind hides the slow points that take many passes, BUFx4 had no budget row, and the cold compile of the kernel was not counted.
     - ``novolt bench`` prints every point's ratio and the least per kind, BUFx4 has two points held to the two-stage ratio of 20, and the cold compile (about 20 s per process) lies inside the measured CI time.
     - ``novolt bench`` and the CI time on two cores. The two-stage kinds miss 20 (XOR2xp5 8.2, FAx1 11.6, BUFx4 7.7 at the median), pending ``spec:speed-ratio``
   * - S6
     - low
     - Argued. The Newton solve's residual is led by driven nodes, so a floating pair can rest far from ngspice's operating point with a small residual.
     - The rest is solved until no node moves by 1 uV, whatever its residual. Against ngspice 17 floating nodes moved nearer it, by up to 0.37 V, and the nodes more than 5 mV off fell from 42 to 34 of 1134. Eight driven nodes of R cells still lie 6 to 11 mV high, from the drain leakage that the tables hand to the source.
     - ``tests/test_rest.py``, with the eight as expected failures. Pending ``spec:rest-against-ngspice``
   * - S7
     - low
     - Argued. The kernel's root search replaces ``scipy.optimize.brentq``, and a linear solve per trial step replaces the modes, with no reference test.
     - The kernel's search follows brentq's method and tolerances.
     - ``tests/test_mixed.py`` compares the kernel's search with brentq on the same systems, and the ELogic-2 step with a direct solve (F21)
   * - K1
     - high
     - ``novolt bench`` made one untimed arc call before its timed repeats, which filled the rest memo, so every timed ELogic repeat skipped its settling run and Newton solve while every ngspice run solved its own operating point. Timed fairly, the ratio roughly halves (INVx1 A rising at 20 ps and 2.88 fF, 22.0 against 11.1).
     - Each timed repeat forgets the rests first. The bench gives a cold ratio per point and a table ratio per kind, one arc's whole 9 by 7 table with the rest reused, and its last line is the least cold ratio.
     - ``test_every_cold_repeat_solves_its_own_rest`` and ``test_a_table_run_solves_its_rest_once`` in ``tests/test_bench.py``
   * - K2
     - medium
     - With ``MOST_PASSES`` at 1, every two-stage arc raises, since the first pass has nothing to compare with, so the one-pass half of the BUFx4 test said nothing about Miller charge.
     - The test keeps the first pass's Y waveform and asks that its rise slew misses ngspice and lies below it. XOR2xp5_R, B falling with A high, at 320 ps and 46.08 fF, must return with ``MOST_PASSES`` at 2.
     - ``test_bufx4_needs_more_than_one_pass_and_then_meets_ngspice`` and ``test_xor_settles_in_two_passes_where_it_can`` in ``tests/test_chain.py``
   * - K3
     - low
     - The pass counts in the timer's comments, the method note and row F17 were low. BUFx4 at 320 ps and 0.72 fF takes ten passes, not six, and 70 of 240 XOR2xp5_R points took four to six.
     - Corrected, with the measured passes per kind in the method note.
     - The method note, section "Stages"
   * - K4
     - medium
     - The fixture that failed a run whose one ELogic-2 step search took more than 1000 evaluations could not fire. The kernel caps a search at about 123, and undoing the F12 repair would hang inside the kernel.
     - The fixture is gone. The F12 test runs the search's own source, counts its evaluations and fails past 130.
     - ``test_step_search_starts_above_zero`` in ``tests/test_mixed.py``
   * - K5
     - low
     - A CON to SN arc ran the SN stage twice for nothing. FAx1_R, CON rising with A low, B high and CI low, at 20 ps and 2.88 fF, took 710 events twice and gave 29.60 ps both times.
     - The passes end after one where no stage that ran feeds another stage that ran.
     - ``test_a_stage_that_feeds_no_stage_that_ran_runs_once`` in ``tests/test_chain.py``, which counts ``Engine.simulate`` calls
   * - Q1
     - high
     - Probed by the reader. The false path from a to y has no vector, so ngspice cannot run ELogic's path, and under s=1 OpenSTA finds no path from a at all, which the OpenSTA check counts as a failure.
     - The false path is checked on its own. Without case values the search must report it and no vector may sensitise it, and under s=1 the search must drop it. The comparisons of that case run under s=1 from b. Anywhere else a path with no vector fails the comparison.
     - ``false_path_checks`` in ``novolt correlate --paths``, and the case-analysis tests of ``tests/test_paths.py``
   * - Q2
     - high
     - Probed by the reader. Verilog read without the library gives Yosys JSON with no pin directions and positional pins named $1, $2.
     - Verilog is read after ``read_liberty -lib`` of the written library, with ``hierarchy -check``.
     - ``read_design`` in ``novolt.paths``, and the netlist error tests of ``tests/test_paths.py``
   * - Q3
     - high
     - Argued. The plan left out the R3 adder path, the speed budgets, the two hand checks, the gate tests, the error cases, the help's defaults and the pending and review changes.
     - Each is built or listed, as the rows R3, P1 to P7 and S3 say.
     - This table and ``signoff/pending``
   * - Q4
     - medium
     - Probed by the reader. OpenSTA warns 1212 seven times for the CON to SN arcs when it reads the library, and its path report steps from CON straight to SN with no input pin between them.
     - The warnings come while the library is read, before the first report, and the parser reads only the reports. A step from an output pin to an output pin of one cell is parsed as the CON to SN arc.
     - The adder's s[2] rows of ``build/reports/paths.md``, whose OpenSTA paths run bit2/CON to bit2/SN. Warnings outside the reports are not checked, which stands as the row ``novolt:liberty:tt/opensta``
   * - Q5
     - medium
     - Probed by the reader. Taken as a 0 to 100% time instead of 10% to 90%, a 20 ps slew moves INVx1's delay at 0.72 fF by about 11%.
     - ELogic, the ngspice path runs and OpenSTA all take the slew between the library's thresholds, 10% and 90% with derate 1.
     - The inverter chain test of ``tests/test_paths.py`` against two cell arcs, and ``tests/test_sta.py`` against the hand lookups, and ``test_the_ramp_takes_the_slew_between_the_library_thresholds`` in ``tests/test_path_spice.py``
   * - Q6
     - medium
     - Probed by the reader. The levels at which the driven instances are held are not in the path, the vector or the reuse key, and they move an INVx1 driver by up to 0.36 ps.
     - Each path entry records them as ``held``, the vector search prefers a vector that gives them, and a step is reused only where the rests of all its stages' sources repeat.
     - ``vector_pair`` in ``novolt.paths``. Where no vector gives the held levels, ngspice runs a vector that differs from what ELogic timed, and no test covers that case
   * - Q7
     - low
     - Argued. Passes that never settle would hang the search.
     - The passes stop at 24, as a cell's do, and the step then fails with a one-line error.
     - ``test_passes_that_do_not_settle_end_the_search_in_one_line`` in ``tests/test_paths.py``
   * - Q8
     - low
     - Argued. A cap on the vectors tried would read as a false path.
     - Past 16 free inputs the vector search fails with an error instead.
     - ``test_the_vector_search_stops_past_its_free_inputs`` in ``tests/test_paths.py``, at 16 and 17 free inputs
   * - Q9
     - low
     - Argued. The plan did not say what each 10% is taken of, which crossing ngspice measures, or what a case that contradicts another does.
     - Errors are taken of ngspice, and of OpenSTA for ELogic against OpenSTA. ngspice takes the last crossing in the final direction. A case that contradicts the level the other cases give a net is an error.
     - ``Row.errors`` in ``novolt.correlate.path_compare`` and the gate and case tests of ``tests/test_paths.py``
   * - W1
     - high
     - Probed by the reader. OpenSTA 3.1.0's ``report_net`` prints pin, wire and total capacitance and no resistance, so a check of the resistance from it cannot run.
     - The resistance is taken from ``sta::find_elmore`` of each load, which gives R / n times (C / n plus the pin capacitance), after ``sta::find_delays``. The capacitance is read from ``report_net`` at full precision.
     - The ``report_net`` and Elmore test of ``tests/test_wires.py`` on the fanout-3 net (0.159509 fF and 29.7396 ohm, both as from the file and the length row), and the same check in every OpenSTA run of ``novolt correlate --paths``
   * - W2
     - high
     - Argued, with a linear model of the reader's own. On the wire-load branches (11.7 ohm at fanout 1, 9.9 ohm at fanout 3) a driver's own equilibrium lies well inside its band, and a far end's is the driver's state, so ELogic-1 never steps, and a joint step that moves only one node loses the charge of the others.
     - A wire-tied group moves as one. Rows W16 to W18 give how.
     - ``tests/test_wire_paths.py`` and the twelve comparisons of ``novolt correlate --paths`` in the wire-load form
   * - W3
     - high
     - Probed by the reader. The R2 case cannot tell a wire from none. Its 2 um wire moves ngspice by 1.71 to 1.86 ps, inside the 2 ps floor, and taking out the resistance moves the far end by 0.02 ps.
     - A 50 um wire (1615.8 ohm, 8.666 fF) joins the R2 case. There the resistance moves the arrival past the bound.
     - ``test_fifty_micron_wire_against_ngspice`` in ``tests/test_wire_paths.py``, which also checks that ngspice with the same capacitance at the driver lies past the bound. ELogic is within 0.1% of ngspice on both edges
   * - W4
     - medium
     - Probed by the reader. ``read_spef`` is silent on a net with a load missing and on a wrong unit, and Yosys names with a raw ``$`` fail. Nets missing from the SPEF fall back to the wire-load model.
     - The SPEF writer escapes every name, and the SPEF run checks every net's wire capacitance and branch resistance against the branches, as the wire-load run does, so a net that fell back or lost a load fails.
     - ``tests/test_spef.py``, which reads every case's SPEF in OpenSTA and fails on any error or warning from ``read_spef`` on
   * - W5
     - medium
     - Probed by the reader. The SPEF of the balanced tree gives OpenSTA the same parasitic as the wire-load model, so the SPEF row cannot split OpenSTA's error into a wire-load part and a table part as the specification hoped. The two differ only at output ports, by R / n times the port load.
     - The SPEF row stands beside the comparisons and is not judged. Its arrivals lie 0.01 to 0.02 ps after the wire-load ones, so on these cases OpenSTA's error comes from its tables and delay calculation and not from how it builds the wire.
     - ``build/reports/paths.md`` and the SPEF against wire-load test of ``tests/test_spef.py``
   * - W6
     - medium
     - Probed by the reader. OpenSTA and OpenROAD keep float32, so the file's 1.73323e-10 F/m reads back as 1.73322994845293e-10.
     - Values from OpenSTA and OpenROAD are compared at a relative 1e-6, the resolution of their storage.
     - ``tests/test_wires.py``
   * - W7
     - medium
     - Probed by the reader. OpenROAD reads setRC.tcl in the units of the first Liberty it reads, and without one it stops with ORD-0013.
     - The OpenROAD reading loads our written R library first, whose units are kilohm and femtofarad.
     - The OpenROAD test of ``tests/test_wires.py``
   * - W8
     - medium
     - Probed by the reader. Below the first row OpenSTA follows the slope down to zero, so a net with no load gets 0.2081 um of wire.
     - ``WireLoad.length`` reads the rows as OpenSTA does. A net that drives nothing keeps one branch in ``wires.branches`` with no load and no resistance, and its 0.036 fF sits at the driver in ELogic, ngspice and SPEF, where OpenSTA's balanced tree puts it (row T6).
     - The length tests and ``test_a_net_that_drives_nothing_has_one_branch_of_fanout_0`` of ``tests/test_wires.py``, and OpenSTA's ``report_net`` of such a net in ``tests/test_sta.py``
   * - W9
     - medium
     - Argued. The capacitance fault changes no arc and stops no build, so an ``arcs`` item or a build refusal cannot catch it.
     - Its ``[[fault]]`` entry runs the wire tests with ``command`` and names their failure in ``says``.
     - signoff's ``faults`` check
   * - W10
     - medium
     - Argued. The plan listed no test of the reader's failures, and "no new warning" must be judged against the seven warnings 1212 that each library already gives.
     - One test per failure of the reader, each just past its limit. signoff's ``liberty`` check gives the same seven warnings per library as before, which stand as ``novolt:liberty:tt/opensta``.
     - ``tests/test_wires.py``
   * - W11
     - medium
     - Argued. Every driven net becomes a joint group in ELogic-2 with n more nodes, and nothing measured the cost.
     - ``novolt bench`` times the search and the slowest path of each case with wires.
     - The path lines of ``novolt bench``. The path ratios fell below the budget of 20, which stands as ``spec:path-speed``
   * - W12
     - low
     - Probed by the reader. ``tree_type`` acts only after ``set_operating_conditions``, and OpenSTA builds the balanced tree without it.
     - The library states ``tree_type : balanced_tree`` for readers that take it, and no OpenSTA run sets other operating conditions.
     - none
   * - W13
     - low
     - Probed by the reader. Under the wire-load model OpenSTA's Elmore delay to an output port leaves out the port's ``set_load``.
     - The branch resistance is checked on instance loads only.
     - The ``report_net`` check of ``novolt.correlate.sta``
   * - W14
     - low
     - Probed by the reader. The half perimeter under-counts a net's tree. Over random pins the rectilinear spanning tree is 1.17 times it at four pins and 1.52 times at nine.
     - The README calls the rows a lower bound, and the fit to routed nets stays planned.
     - ``spec:wire-load-fit``
   * - W15
     - low
     - Argued. Via resistance is kilohm per cut, not per micron, and the file holds M1 to M7 and V1 to V8.
     - The reader keeps vias apart from layers and needs only what the file holds.
     - ``tests/test_wires.py``
   * - W16
     - high
     - Probed on INVx1_R into a 2 um wire. ELogic-1 takes a node's current from its neighbour's state, up to half a state off its charge. Through a 65 ohm wire that error, 37 uA at 5 mV states, passes the device current, and the driver came out 1.0 ps fast.
     - Under the mixed scheme a node whose wires to free nodes carry more conductance than its devices goes straight to ELogic-2, which takes every member from its charge.
     - ``test_wire_coupling_just_either_side_of_the_device_conductance`` in ``tests/test_mixed.py`` and the R2 tests of ``tests/test_wire_paths.py``
   * - W17
     - high
     - Probed on the parity tree. A joint step moved only the node that scheduled it, so the far end kept the charge the joint motion gave it, and the pair paid for it twice. A 0.05 um wire slowed an XOR2xp5 output by 2.1 ps.
     - The node's wire partners follow their own rows of the same joint system until its next event, and each gets an event where it crosses a state on the way. A far end following its driver keeps that motion, and its crossing does not make the driver solve again.
     - The parity rows of ``build/reports/paths.md`` and the R2 tests of ``tests/test_wire_paths.py``
   * - W18
     - high
     - Probed on the fanout case. A wire's own time constant is a few femtoseconds, far below a step, and there the trapezoidal rule turns an offset between the wire's ends into the opposite offset. The passes of the fanout case then swung by 1 ps and did not settle in 24.
     - A joint group with a wire takes backward Euler, whose error on the slow motion is negligible at a few millivolts a step. Groups without a wire keep the trapezoidal rule.
     - ``test_backward_euler_lets_a_stiff_offset_die_away`` in ``tests/test_mixed.py``, against the hand values on the stiff mode
   * - W19
     - medium
     - Probed on a far wire end. Its own current is nothing at its state, so the step search began a sixteenth of a far too long guess, where the joint motion was already past the goal, and the search reported no crossing.
     - The search narrows its first step while the goal is already passed there, down to an attosecond.
     - ``test_step_search_narrows_where_the_goal_is_already_passed`` in ``tests/test_mixed.py``. With this change and rows W16 to W18 the build's 76,541 table entries moved by 0.05% or less at the 99th percentile and by at most 1.2%, at two entries
   * - W20
     - medium
     - Probed on INVx1_R into wires of 1 to 5 nm (0.03 to 0.16 ohm). The joint group stalls or its passes do not settle.
     - No fix yet. Such a wire is far below any length the wire-load model gives (0.21 um and up) and fails with a one-line error, not a wrong figure.
     - ``test_a_wire_of_a_few_nanometres_is_timed`` in ``tests/test_wire_paths.py``, a strict expected failure
   * - T1
     - high
     - A case value on an internal net did not stop the search. ``novolt path tests/cases/false_path.v --top false_path --from a --edge rise --case u=1 --no-wires`` reported ``y`` falling at 36.17 ps through ``u``, which is held at 1. Only side inputs that contradicted a case were dropped, and a held output still switched.
     - A side state under which a held output would leave its level before or after the edge is not run, so a held output never switches, and an FAx1 whose CON is held still times SN under the states that keep CON at its level. The stage that drives a held net is given the held level as its waveform and is not run either, so a held net drives nothing, as ``set_case_analysis`` on its driver pin does in OpenSTA. Case values are carried forward only.
     - ``test_a_path_through_a_held_net_reaches_no_output``, ``test_a_held_internal_net_gives_no_side_state``, ``test_a_held_internal_net_drives_nothing`` and ``test_a_held_carry_lets_the_sum_switch_only_where_the_carry_keeps_its_level`` in ``tests/test_paths.py``, and the ``mixed_carry`` rows of ``build/reports/paths.md``, where the held net ``carry`` moves the slowest path to ``y``
   * - T5
     - high
     - ``novolt path`` refused a design that mixes flavours. INVx1_ASAP7_75t_R driving INVx1_ASAP7_75t_L gave "mixes the flavours L, R; a design holds one".
     - Each device of the flat circuit takes the tables of its own cell's flavour, and ``Cells`` refuses a kit cell whose device models are of another flavour. The engine already looked a table up per device. The ngspice deck takes each instance's own subcircuit and OpenSTA reads the libraries of every flavour in the design. The three libraries write one ``wire_load`` group, the timers take that of the first flavour in the order R, L, SL, and libraries that disagree on it are refused.
     - ``test_an_r_inverter_drives_an_l_inverter`` and ``test_each_device_takes_the_tables_of_its_own_flavour`` in ``tests/test_paths.py``, ``test_two_flavours_against_ngspice`` in ``tests/test_wire_paths.py``, and the ``mixed_carry`` rows of ``build/reports/paths.md``
   * - T6
     - high
     - A net that drives nothing stopped the search. INVx1_R driving two INVx1_R, one of whose outputs goes nowhere, gave "no chain from a source reaches u3/M0, u3/M1", and so did an FAx1 whose SN is unused.
     - A net that drives nothing is a port of the flat circuit, so its stage is traced to it, and it carries the wire of fanout 0 at the driver (row W8). Its arrival is reported as an endpoint and the search goes on from nothing. An output pin with no net at all gets a node named ``INSTANCE/PIN`` and no wire, as OpenSTA sees no net there.
     - ``test_an_output_that_drives_nothing_is_timed``, ``test_a_full_adder_sum_that_drives_nothing_is_timed`` and ``test_an_open_full_adder_sum_is_timed_at_its_pin`` in ``tests/test_paths.py``, and the unread sum of the ``mixed_carry`` case
   * - V3
     - high
     - Mapped RTL ties pins to constants, and ``novolt path`` stopped with "pin CI of bit0 is tied to the constant '1'", since the library has no tie cell. ``abc -liberty`` given the three libraries mapped every gate to L, so a mixed path cannot come out of mapping.
     - A pin tied to ``1'b0`` or ``1'b1`` sits on a constant net that the case values hold. The flat circuit ties it to the supply of its level, the ngspice deck to VSS or VDD, and OpenSTA reads the constant from the netlist. The ``mixed_carry`` script sets flavours per instance after mapping, in a threshold swap step, and its test checks each instance's flavour.
     - ``test_a_nand_with_a_pin_tied_high_inverts_the_other`` in ``tests/test_paths.py``, ``test_the_threshold_swap_sets_each_instance_flavour`` in ``tests/test_cases.py``, and the ``mixed_carry`` rows of ``build/reports/paths.md``
   * - V4
     - high
     - ``false_path.v`` compared with ``u = 0`` held and the start at ``s``. ``u = 0`` needs ``s = 1`` throughout, so no vector exists and the comparison failed, while the search timed straight through the held ``u`` (36.32 ps).
     - A compared case that holds an internal net also names input levels, and ``paths.check_produced`` checks by switch-level evaluation that they give the net its level. All three timers take those levels. A start that the case values hold is refused by name, by the search and by the comparisons.
     - ``test_a_held_internal_net_needs_input_levels_that_produce_it`` and ``test_a_comparison_case_is_checked_before_any_run`` in ``tests/test_paths.py``
   * - G1
     - high
     - Probed by the reader on FAx1_R. The new load point makes one arc's transition miss by 2.15 times the grid's share between 40 and 80 ps at 0.045 fF, so refinement adds a 60 ps slew row to every arc of the cell, 10 by 9 points against 9 by 7. Its ELogic runs rose from 9,282 to 13,566 and its build time by 47%, and the other kinds by 15% to 31%.
     - We take the cost at one corner now. The whole build took 424 s on six cores against 296 s before, 43% more. The FAx1 speed-ups of the issue on build speed (stage reuse, arcs spread over the workers) come before the other corners, and an index axis per arc, so that one arc's miss does not add a row to every arc of its cell, would remove the rest.
     - The build times of ``.ci/run``, given in the README
   * - G2
     - medium
     - Probed by the reader. No check that the plan named judged the written table at the light loads that failed. The unseen-point gate compares ELogic with ngspice and not the lookup OpenSTA makes, the kit's tables give no reference below 0.72 fF, and signoff's ``arcs`` check judges one grid point and one point between grid points per table, which falls in the new interval about one time in eight.
     - Refinement bounds the lookup against ELogic within 2% and the unseen-point gate bounds ELogic against ngspice, now with two points in the new interval. The ``z`` row of the ``mixed_carry`` path comparison runs OpenSTA on the written table at 0.063 fF against ngspice. A check of our own of the written lookup against ngspice at light loads is not built.
     - ``novolt correlate`` at (12.6 ps, 0.113 fF) and (264 ps, 0.113 fF), and the ``mixed_carry`` rows of ``build/reports/paths.md``
   * - G3
     - medium
     - Probed by the reader. Most nets in the new interval drive one small pin. INVx1_R into the A pin of NOR2xp33_R is 3.9% to 8.4% faster than the same driver into a lumped 0.33 fF at 5, 22.8 and 120 ps input slew, so OpenSTA stays slow on such stages, as in finding P7.
     - No fix. Pin capacitance is charge over the whole swing, as signoff measures it. The new point removes the extrapolation on these stages (INVx1_R at 22.8 ps and 0.3825 fF went from 3.5% slow to 1.3% fast) but not the Miller charge that has not flowed at the driver's 50% crossing.
     - The ``mixed_carry`` rows of ``build/reports/paths.md``, where OpenSTA lies 7% to 8% after ngspice
   * - G4
     - medium
     - Probed by the reader. The direct runs cap the step at R C / 200 over the whole run. For INVx1_R at 320 ps and 0.045 fF that is 17,400 steps against 9,200 at 0.72 fF, 0.74 to 1.03 s a run against 0.30 s. The step check samples only 0.72 and 46.08 fF, so the cap was never measured at light loads.
     - No fix in this change. The two new unseen points are the gate's costliest, on a gate already past its budget (``spec:correlation-budget``). The stop and step of the direct runs are the subject of the issue on build speed.
     - The time of ``novolt correlate`` in ``.ci/run``
   * - G5
     - medium
     - Probed by the reader. OAI22xp33_SL has the library's first negative delays, ten entries at 240 to 320 ps at the lightest loads. B2 rising to Y when ``!A1 & A2 & !B1`` is -8.33 ps from ELogic and -8.47 ps from ngspice. ``novolt curve`` takes a share of ngspice's delay with no floor.
     - The delays are kept, since ngspice gives them too. The unseen-point gate and signoff take the larger of 5% and 2 ps, so a small or negative delay is judged against 2 ps. How ``abc -liberty`` reads a negative delay is not probed.
     - The signoff ``arcs`` check and ``novolt correlate``
   * - G6
     - low
     - Probed by the reader. The gate's corner points stay at 0.72 fF, while the light corners of the table move to 0.045 fF, where overshoot grows. INVx1_R's output peaks at 0.795 V against 0.754 V at 0.72 fF, and NOR2xp33_R dips to -0.087 V at 0 fF, within the states' range of -0.15 to 0.85 V.
     - No change. The corners that findings R1 and R11 name stay where those findings found them, and the new interval is judged at its two unseen points.
     - none
   * - G7
     - low
     - Probed by the reader. The Verilog ``specify`` delays come from the middle index of each table, and with the new column that middle moves from 5.76 to 2.88 fF on most cells but not on BUFx4_R, which gained no refinement column.
     - No change. signoff asks only that each ``specify`` delay lies within its table's range, and it does.
     - signoff's ``liberty`` check
   * - G8
     - low
     - Probed by the reader. The kit gives no reference below 0.72 fF. Its own INVx1_R table, carried down to 0.063 fF, gives 8.64 ps where ngspice gives 7.37 ps.
     - The README says that the column below the kit's grid has no kit reference.
     - none
   * - C6
     - high
     - Probed by the reader. The passes ended at any pass within 0.2 ps of an older one. BUFx4_L, A rising at 240 ps and 0.045 fF, met pass 4 at pass 6 by chance and stopped at 55.71 ps against 46.25 ps from ngspice, with its first stage's output crossing 50% three times. With more passes it settles on the pass before at pass 13, at 46.23 ps. Over 252 BUFx4 points at 120 to 320 ps and 0.045 to 0.72 fF, 48 met an older pass by chance, and all settled within 13 to 19 passes.
     - The passes end at a pass within 0.2 ps of the one before, or where two passes in a row are each back at the pass two before, which a node stepping to and fro between two states gives and a chance meeting does not.
     - ``test_passes_that_meet_an_older_pass_once_go_on`` and ``test_only_a_steady_alternation_or_the_pass_before_ends_the_passes`` in ``tests/test_chain.py``
   * - C7
     - medium
     - Probed by the reader. With the rule of row C6 mended, no BUFx4, XOR2xp5_L or FAx1_L point reached the whole-cell run, which would also have written whole-cell figures into a library that is written from the stage chains.
     - The whole-cell run was dropped from the plan.
     - none
   * - C8
     - medium
     - Probed by the reader. A joint stage built from the whole cell skips any stage that holds a node with a given waveform, so every CON to SN arc of FAx1_L failed with the joint run forced, and a path region holding a held net would have failed too.
     - Dropped with the plan (row C7).
     - none
   * - C9
     - none
     - Probed by the reader. Where the chain settles, the whole-cell run differs from it by at most 0.3% in delay on BUFx4_L, 1.3% on XOR2xp5_L and 1.9% on FAx1_L, and it failed at no point.
     - Nothing to fix.
     - none
   * - C10
     - low
     - Probed by the reader. After a fallback the pass count read 1, so no record showed it, and a probe line printed to the terminal.
     - Dropped with the plan (row C7).
     - none
   * - C11
     - low
     - Probed by the reader. Without the chance meetings, settled points need up to 19 passes (BUFx4_SL A falling at 280 to 320 ps and 0.045 fF) against the cap of 24, and the new light-load column is where passes grow.
     - No change yet. A blend of the last two passes between stages might cut passes and is not tried.
     - The build, which stops with an error on a point that needs more than 24 passes
   * - C12
     - low
     - Probed by the reader. A cycle of period three would never meet the pass before, and later passes moved at most 0.34 ps after the first settle at all 252 points. The comparison takes last crossings only, so a change in an earlier glitch of a node between stages is not seen (argued).
     - No change. Each node's first 50% crossing could join the comparison.
     - none
   * - C13
     - medium
     - Argued by the reader. Merging a path region into one stage would let a stall anywhere in it hold up the whole region.
     - Dropped with the plan (row C7). The path search ends its passes by the rule of row C6.
     - none
   * - E1
     - medium
     - Probed by the reader. A case on the net that FAx1's CON drives stopped the whole search. The side states left a held output out of the outputs that switch, but still ran states that would move it, and SN, whose stage takes CON as an input, then did not switch. ``--case c1=1`` on ``tests/cases/fax1_con_held.v`` gave "u1/SN does not rise at s:port when A rises with !B & CI".
     - A side state under which a held output would leave its level before or after the edge is not run.
     - ``test_a_held_carry_lets_the_sum_switch_only_where_the_carry_keeps_its_level`` in ``tests/test_paths.py``, at both levels of the held carry
   * - E2
     - low
     - Probed by the reader. A design with no instance gave an empty result without wires, where a search that cannot run must fail.
     - ``PathTimer`` refuses a design with no instance.
     - ``test_a_design_without_instances_fails`` in ``tests/test_paths.py``
   * - E3
     - low
     - Probed by the reader. An output port that RTL ties to a constant, as ``assign z = 1'b0`` gives, is refused with "port z is tied to the constant 0, so no path starts or ends there".
     - No change. No path ends at such a port, and the README says that it is refused.
     - ``test_an_unknown_level_or_a_constant_port_fails`` in ``tests/test_paths.py``
   * - N1
     - high
     - OpenSTA charged a rising XOR2xp5 or FAx1 SN input a falling input's delay through the ``non_unate`` arc without ``when``: adder a[0] to s[0] +35%.
     - Such pairs carry their conditional arcs alone.
     - edge pairs in ``novolt correlate --paths``
