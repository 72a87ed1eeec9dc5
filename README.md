# novolt

novolt times ASAP7 logic cells with the Electrical-Logic (ELogic) method and writes what it finds as NLDM Liberty that OpenSTA and Yosys read. The method is the one in "An Accurate Delay Modeling Technique for Switch-Level Timing Verification" by Hwang, Kim and Newton, sections 1 and 2. Each node moves between discrete voltage states, and the time of each step comes from the Norton equivalent of the devices on the node and the charge needed to reach the next state. Every number novolt writes comes from its own ngspice runs.

## Design

Data moves in one direction through six steps, and each step reads only what the step before it wrote.

| Step | What it does |
|---|---|
| kit | reads the ASAP7 kit under `$PDK_ROOT` and the platform under `$FLOW_HOME`, and writes runtime copies of the cell netlists and the header facts of the shipped Liberty |
| tables | sweeps one device per flavour and polarity, and writes Norton and charge tables per fin |
| stages | reads a cell netlist, merges the nodes joined by extracted resistors and groups the devices into stages |
| elogic | steps the nodes of each stage through their voltage states and gives waveforms, delays and slews |
| liberty | writes `build/lib/tt/novolt_{R,L,SL}_tt.lib` and a Verilog model per cell under `build/verilog/` |
| correlate | runs the same cells directly in ngspice at a fixed list of unseen points and reports the errors |

The library holds nine kinds in the R, L and SL flavours at the typical corner (TT, 0.7 V and 25 C), 27 cells. INVx1, NAND2xp5, NOR2xp33, AOI21xp5, OAI22xp33 and MAJIxp5 are one stage each. XOR2xp5, FAx1 and BUFx4 are two, and FAx1's SN also has arcs from CON, so that OpenSTA charges CON's real load through CON (finding R3).

Each input and output pair gets an arc for every side state with `when` where it has more than one, and an arc without `when` that holds the slowest of them. XOR2xp5 from A or B and FAx1's SN from A, B or CI switch with either sense, depending on the state, and those pairs carry their conditional arcs alone, as the kit's XOR2xp5 does. A `non_unate` arc without `when` would serve both input edges, and OpenSTA times it beside the conditional ones, so a rising input would be charged the output delay that only a falling input gives.

Each table starts from the kit's grid of slews 5 to 320 ps and loads 0.72 to 46.08 fF, with slews of 120 and 240 ps and a load of 0.045 fF added, and refinement adds a halfway point wherever bilinear interpolation misses ELogic by more than 2%. Each point is timed from the cell at rest, its operating point with the inputs at their levels before the edge, under a straight input ramp whose 10% to 90% time is the slew. The library declares no driver waveform. Below its first load OpenSTA carries a table on in a straight line, which put INVx1_R into a port with no load, 0.063 fF of wire, 2.2 ps slow against ngspice in the `mixed_carry` path case. So the load axis starts at 0.045 fF, under every net but one that drives nothing (0.036 fF). The kit's tables stop at 0.72 fF, so that column has no kit reference (rows G1 to G8 of `doc/design_review.rst`).

Cells are timed stage by stage, as the paper's section 2 times them in Crystal. `netlist/stages.py` traces chains of devices from a supply to a gate or an output and completes each with the devices channel-connected to it. The engine runs one completed stage at a time, and a stage's output waveforms are the input waveforms of the stages it drives. Each stage carries the gate charge of the stages it drives, and the stages run again in passes until the waveforms between them settle, since the Miller charge of a strong output stage otherwise goes missing (BUFx4's slew came out 20% fast). The library is written from these stage chains, and `novolt correlate` shows the whole cell run as one stage beside them.

ELogic runs the paper's mixed scheme. Each node first tries ELogic-1, and where its own equilibrium holds it in its band but the joint equilibrium with its strongly coupled nodes does not, ELogic-2 solves those nodes together with the trapezoidal rule. ELogic-1 has two step rules. The paper's `first-order` rule holds the node current of the start of a band through the band, and the `exponential` rule solves the band's RC network exactly. The library uses the exponential rule at 5 mV states under the mixed scheme, the cheapest combination of the state-step curve that meets the unseen-point gate on every arc of the six kinds (section "Choice of step, rule and scheme" below). The method note, `doc/method.md`, says how the engine and the stages work.

The engine's event loop runs in a kernel compiled with numba. We chose it with `novolt bench`: a node carries only two to six devices, so numpy arrays per event cost more than they save, stepping many arc points together does not suit an event queue whose events differ from point to point, and we write no C extension of our own. The kernel compiles once per process in about 20 s and is cached next to its source. The rest of each stage before an arc, its DC operating point with the inputs held, is solved in the kernel too, on the same table currents, by a pseudo-transient continuation from the values of switch-level evaluation. All 252 rests of the 27 cells take 0.06 s. `tests/test_rest.py` compares them with ngspice's operating point node by node and writes `build/reports/rest.md`.

## Set-up and use

The package needs Python 3.11 or newer with venv, ngspice's shared library and the ASAP7 kit. Two targets do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make lib` | creates `.venv` if it is missing, installs novolt with its test extra and characterises the library with one job per core |
| `make test` | does the same, then runs pytest, `novolt correlate`, `novolt correlate --coarse`, `novolt correlate --paths`, `novolt curve` and the whole sign-off |

`novolt correlate` runs ELogic and ngspice at a fixed list of points and fails when a figure of a written cell is outside 5% or 2 ps of ngspice, whichever is larger. Its unseen points lie off every slew and load that the build evaluates, and two grid corners (findings R1 and R11) are judged against the same bound. It writes its table to `build/reports/unseen.md`. `novolt build --flavour R --cells INVx1` characterises only the cells it names and keeps the rest of the library from the earlier build. `novolt bench` times ELogic against ngspice on the same arc points (section "Speed").

`novolt correlate --coarse` is the coarse-step check of the mixed scheme. It runs seven stacked arcs at four unseen points with both input edges at 28 mV states and asks that every output reaches its rail and that delay and transition lie within 10% or 4 ps of ngspice. It writes `build/reports/coarse.md`. We wanted 70 mV, the paper's 10-state set scaled to 0.7 V, but there the mixed scheme missed that bound on 7 of the 56 runs, up to 2.84 times it on the AOI21xp5_L rise slew at 291 ps and 0.907 fF. At 28 mV, the paper's 25-state set and the coarsest step of the curve where the mixed scheme meets the bound, its worst run is at 0.84 of it (MAJIxp5_R rise slew with A falling at 291 ps). ELogic-1 alone misses there, which is how the check catches a build without the fallback.

`novolt curve` writes the state-step curve to `build/reports/state-step.md`, and CI prints it. It is a report, not a gate.

Each Verilog model has one specify path per arc and condition: `if` for each conditional arc and `ifnone` for the arc without `when`, where the pair has one. Yosys cannot read `ifnone`, so under `` `ifdef YOSYS `` it gets the same delays under the complement of the conditions. Arcs from CON to SN are timed in the Liberty only, because a module path must start at an input.

`novolt arc` times one arc point and prints it as JSON, for example `novolt arc OAI22xp33_ASAP7_75t_R B2 Y --edge rise --slew 20 --load 1.44 --when 'A1 & !A2 & !B1'`. The `--when` expression is matched against the side states by value, and where several states meet it the slowest is printed. `--rule`, `--scheme` and `--step` choose the step rule, the scheme (`elogic1` or `mixed`) and the state step in mV, and the output counts the run's ELogic-2 calls.

CI runs `.ci/run`, which installs the few tools it needs, runs `make test` and prints the open items.

## Paths

`novolt path NETLIST --top TOP` times a structural netlist over the written library, Yosys JSON or Verilog that it reads through Yosys with the library's cells, and prints JSON. Each instance is expanded into the stages of its kit netlist, merged and traced as a cell is, in one flat circuit of the design, so a net carries the gate charge of the stages it drives from the tables. Inputs take a ramp of `--slew` ps (20 by default, 10% to 90% as the library's thresholds read it) and outputs `--load PORT=FF` (1.44 fF each by default). `--case NET=0|1` holds a net, and `--from PORT --edge rise|fall` starts from one input only. Every net carries the wire of the library's default wire load (section "Wires"), and `--no-wires` leaves them out. For example, `novolt path build/run/paths/adder.json --top adder --from ci --edge rise`.

The search is depth-first from each primary input and edge. A step enters an instance on one pin under one side state, the levels of its other input pins under which some output switches, and runs the instance's stages together with the stages of the instances it drives in passes until the crossings between them settle within 0.2 ps, the tolerance of the cell passes. The driven instances are held at the levels the path already fixes, or else at the first side state of their own arc that lets them switch, so that they give the driver their Miller charge. Only then is the arrival at each load of the output nets stored, at the far end of its wire branch. It is dropped where a stored arrival at that load and edge is no earlier and no sharper, and otherwise the search goes on from it. Each arrival keeps its path, the instances in order with the stages inside each, side states, held levels, passes, delays and slews at the Liberty thresholds. The result is the slowest arrival per endpoint and edge, where an endpoint is an output port or a net that drives nothing.

A design may mix the R, L and SL flavours, as multi-threshold designs do. Each device of the flat circuit takes the tables of its own cell's flavour, and a kit cell whose device models are of another flavour is refused. A net that drives nothing, such as the SN of an FAx1 whose sum nobody reads, is still the output node of its stage. It carries the wire of fanout 0 at its driver, its arrival is reported, and the search goes on from nothing. An output pin with no net at all is timed the same way at a node named `INSTANCE/PIN`, without a wire, since OpenSTA sees no net there. A pin that Yosys ties to `1'b0` or `1'b1` sits on a constant net, which the flat circuit ties to VSS or VDD, so its devices are held off or on. An output port tied to a constant is refused, since no path ends there, and so is a design with no instance.

Case values are carried forward through each cell by the switch-level truth table of its kit netlist, as `set_case_analysis` carries them in OpenSTA, and constants are case values too. A fixed input starts nothing, and `--from` on one is refused by name. A side state that contradicts a fixed net is not run, whether the net is an input of the cell or an output that would leave its held level before or after the edge, and the stage that drives a held net is not run either, so a held net drives nothing. An FAx1 whose CON is held still times SN under the states that keep CON at its level. A case that contradicts the level that other cases or a constant give a net is an error naming both, as are a cell the library lacks, a net with two drivers or none, a combinational loop and a case or load on a net that does not exist.

`novolt correlate --paths` makes the three path comparisons of the cases in `tests/cases/paths.toml`, a 4-bit ripple adder of FAx1, an 8-input parity tree of XOR2xp5, a false-path case, the fanout case of finding S3 and `mixed_carry`, each mapped by Yosys in the run. `mixed_carry` holds what RTL mapped by Yosys holds every day: a carry-in tied to `1'b1`, an FAx1 whose sum nobody reads and an output with no load. Its script sets flavours per instance after mapping, as a threshold swap step would, since `abc -liberty` given the three libraries maps every gate to one flavour. Its comparisons hold the internal net `carry` at 1, which moves the slowest path to `y` from `b` through both full adders to `c` or `d` through the L full adder, an R inverter and the SL gate. A compared case that holds an internal net also names input levels that give the net its level (here `a = 1`), checked by switch-level evaluation, and all three timers take them, since ngspice needs a vector that sets the net. For each endpoint and edge, ELogic's path gives a vector of the other inputs that sensitises it with the same side states. OpenSTA times its own slowest path under `set_case_analysis` of each vector that sensitises its pins and edges, and keeps the slowest. ngspice then runs the mapped netlist at transistor level under both vectors. ELogic is judged against the slower of the two runs, OpenSTA against the run of its own vector and ELogic against OpenSTA, each within 10%, and a miss fails the command. The fanout case judges ELogic alone, with OpenSTA beside it (finding P7). Every net carries the same wire branches in all three timers, OpenSTA's from `set_wire_load_model`, and OpenSTA times each case once more with the branches read as SPEF, which the report shows beside the comparisons. The three libraries write the same `wire_load` group. The timers take that of the design's first flavour in the order R, L, SL, which is also the library OpenSTA reads first and takes the group from, and a design whose libraries disagree on it is refused. The ngspice deck takes each instance from its own flavour's kit netlist and ties constant pins to VSS or VDD. It gives each net its logic level before the edge as a `.nodeset`, a starting point for the operating point, since the L flavour's FAx1 in `mixed_carry` found none by gmin stepping at one vector without it. The false path is checked on its own: the search reports it without case values, no vector sensitises it, and the search drops it under `s=1`. The report is `build/reports/paths.md`, and CI prints it.

These are the comparisons from `novolt correlate --paths`, held to one core on this machine with the library that has the 0.045 fF load column, in the wire-load form, in ps from the start's 50% crossing.

| Case | Start | Endpoint | ELogic | OpenSTA | OpenSTA with SPEF | ngspice, ELogic's vector | ngspice, OpenSTA's vector | ELogic against ngspice | OpenSTA against ngspice | ELogic against OpenSTA |
|---|---|---|---|---|---|---|---|---|---|---|
| adder | ci rise | co rise | 118.21 | 116.48 | 116.50 | 120.08 | 120.59 | -2.0% | -3.4% | +1.5% |
| adder | ci fall | co fall | 121.33 | 119.62 | 119.64 | 123.06 | 123.51 | -1.8% | -3.1% | +1.4% |
| adder | ci fall | s[2] rise | 125.00 | 128.45 | 128.47 | 126.68 | 126.34 | -1.3% | +1.7% | -2.7% |
| adder | ci rise | s[2] fall | 120.55 | 124.29 | 124.31 | 120.87 | 121.79 | -1.0% | +2.1% | -3.0% |
| adder | b[0] fall | s[3] rise | 155.69 | 152.75 | 152.77 | 156.38 | 156.86 | -0.7% | -2.6% | +1.9% |
| adder | b[0] rise | s[3] fall | 148.62 | 147.42 | 147.44 | 150.75 | 151.35 | -1.8% | -2.6% | +0.8% |
| parity | x[1] rise | y rise | 92.18 | 93.22 | 93.24 | 92.87 | 92.97 | -0.9% | +0.3% | -1.1% |
| parity | x[5] rise | y fall | 80.33 | 79.25 | 79.27 | 78.69 | 79.07 | +1.6% | +0.2% | +1.4% |
| false path, s=1 | b rise | y rise | 27.57 | 28.42 | 28.44 | 27.95 | 27.95 | -1.3% | +1.7% | -3.0% |
| false path, s=1 | b fall | y fall | 29.13 | 30.24 | 30.25 | 29.12 | 29.12 | +0.0% | +3.8% | -3.7% |
| fanout | a rise | y0 rise | 23.75 | 25.84 | 25.85 | 23.70 | 23.70 | +0.2% | +9.0%, not judged | -8.1%, not judged |
| fanout | a fall | y0 fall | 25.27 | 27.53 | 27.53 | 25.24 | 25.24 | +0.1% | +9.1%, not judged | -8.2%, not judged |
| mixed_carry, carry=1 | c rise | y rise | 49.03 | 53.74 | 53.75 | 49.82 | 49.82 | -1.6% | +7.9% | -8.8% |
| mixed_carry, carry=1 | d fall | y fall | 50.42 | 54.57 | 54.58 | 50.78 | 50.78 | -0.7% | +7.5% | -7.6% |
| mixed_carry, carry=1 | c rise | z rise | 19.99 | 21.80 | 21.80 | 20.75 | 20.75 | -3.7% | +5.1% | -8.3% |

The paths from ci to s[2] run CON of bit 1 into CI of bit 2 and through its CON and SN stages, where OpenSTA takes the CON to SN arc with CON's real load (finding R3). In the parity rows OpenSTA's path starts at x[0]. OpenSTA with SPEF lies 0.01 to 0.02 ps after OpenSTA with the wire-load model, by R / n times the port load, which the wire-load model leaves out of the wire to an output port (row W5 of the design review). So OpenSTA's error here comes from its tables and delay calculation, not from the wire. In `mixed_carry` OpenSTA lies 7.5% to 7.9% after ngspice through the inverter and the SL gate, stages whose pins are light enough that the Miller charge of finding P7 shows (row G3 of the design review). Before the light-load column its `z` row was 12.6% slow, since OpenSTA carried INVx1_R's table down from 0.72 fF in a straight line to the 0.063 fF of a port with no load.

These comparisons judge only the slowest path that ELogic reports per endpoint and edge, with OpenSTA under the case analysis of its vectors. The edge pairs of a case judge OpenSTA as a user runs it, with no case analysis and its own default for the arcs without `when`. For the adder, a[0] and ci into s[0], and for the parity tree, x[1] and x[5] into y, each with both start edges and both endpoint edges, OpenSTA's slowest path from that start edge to that endpoint edge is set against the slowest ngspice run over the vectors of the other inputs under which the start's edge gives the endpoint's edge. We run one vector for each distinct set of side levels of the instances the edge passes through, the first in counting order, so vectors that differ only in cells off the path run once. A miss past 10% fails the command. The rows below come from `novolt correlate --paths` held to one core.

| Case | Start | Endpoint | OpenSTA | ngspice, slowest | Vectors | OpenSTA against ngspice |
|---|---|---|---|---|---|---|
| adder | a[0] rise | s[0] rise | 36.52 | 36.39 | 2 | +0.4% |
| adder | a[0] rise | s[0] fall | 62.41 | 58.89 | 2 | +6.0% |
| adder | a[0] fall | s[0] rise | 66.96 | 63.89 | 2 | +4.8% |
| adder | a[0] fall | s[0] fall | 43.44 | 42.55 | 2 | +2.1% |
| adder | ci rise | s[0] rise | 37.57 | 36.62 | 2 | +2.6% |
| adder | ci rise | s[0] fall | 61.95 | 58.54 | 2 | +5.8% |
| adder | ci fall | s[0] rise | 65.67 | 62.65 | 2 | +4.8% |
| adder | ci fall | s[0] fall | 43.72 | 41.96 | 2 | +4.2% |
| parity | x[1] rise | y rise | 92.93 | 92.87 | 4 | +0.1% |
| parity | x[1] rise | y fall | 78.96 | 78.97 | 4 | -0.0% |
| parity | x[1] fall | y rise | 84.09 | 83.89 | 4 | +0.2% |
| parity | x[1] fall | y fall | 75.94 | 72.80 | 4 | +4.3% |
| parity | x[5] rise | y rise | 90.90 | 91.86 | 4 | -1.0% |
| parity | x[5] rise | y fall | 78.87 | 78.69 | 4 | +0.2% |
| parity | x[5] fall | y rise | 82.06 | 82.88 | 4 | -1.0% |
| parity | x[5] fall | y fall | 74.77 | 71.20 | 4 | +5.0% |

The comparisons and the edge pairs together took 5 min 29 s on one core, against the specification's 3 minutes on two cores (`spec:correlation-budget`). Most of it is the adder's ngspice runs at 6 to 8 s each, 16 of them for its edge pairs alone. `novolt bench` gives the speed of the search and of one path.

| Case | Search, every input and edge | Budget | ELogic on the slowest path | ngspice on that path | Path ratio |
|---|---|---|---|---|---|
| adder | 17.00 s | 30 s | 508.1 ms | 8.08 s | 15.9 (not met) |
| parity | 5.43 s | 10 s | 111.9 ms | 1.86 s | 16.6 (not met) |
| false path, s=1 | 0.08 s | | 26.7 ms | 0.15 s | 5.8 (not met) |
| fanout | 0.08 s | | 56.2 ms | 0.04 s | 0.7 (not met) |
| mixed_carry, carry=1 | 0.69 s | | 97.6 ms | 1.43 s | 14.6 (not met) |

The `mixed_carry` row comes from the bench's path function run on that case alone, after the case was added, and the other rows from the whole bench before it. Without wires the adder and the parity tree gave 31.7 and 30.8. A driver and the far ends of its wires move as one group in ELogic-2, which on the fanout case's driver takes 14,809 events in 26 ms against 6,700 events in 8 ms without wires (`spec:path-speed`).

The budget of a path is 20 times ngspice and the goal 100. The path runs of ngspice cap the step at 1 ps, since the arc runs' R C / 200 of the adder's least R C, an inverter's, took 72 s for one run and moved its arrivals by at most 0.015 ps.

## Wires

`novolt.wires` reads `set_layer_rc` and `set_wire_rc` from the platform's `setRC.tcl`, in kilohm and femtofarad per micron, which are the units of our Liberty header. A missing file, layer or value, a garbled number, a command it does not know and a `-signal` value that is not positive each stop it with the file, line and text. Wires use the `-signal` pair, 0.0323151 kohm and 0.173323 fF per micron, since M1's capacitance in that file is a placeholder. OpenROAD reads the same file with `source` after the tech LEF and a linked design, and `tests/test_wires.py` checks that it gives the same pair (32315100 ohm/m and 1.733e-10 F/m) and that both agree with the figures typed from the file.

Each library holds one `wire_load` group, `novolt_estimate`, named by `default_wire_load` in `top` mode, with the `-signal` pair per micron and a length in microns for fanouts 1 to 8. We estimate the length of a net of fanout n as the half perimeter of its k = n + 1 pins placed uniformly at random in a square that holds k cells of the library's mean footprint A at utilisation u. The square's side is s = sqrt(k A / u), the expected extent of k uniform points along one side is s (k - 1) / (k + 1), and so L(n) = 2 s (k - 1) / (k + 1). A is the mean LEF area of the nine kinds, 0.09558 um2, and u is 0.65, the core utilisation of the flow's gcd design on this platform. The slope past fanout 8 is L(8) - L(7), 0.1534 um. The half perimeter is a lower bound on a net's tree, which on random pins is 1.17 times it at four pins and 1.52 times at nine (row W14 of the design review).

| Fanout | Length (um) | Wire capacitance (fF) | Wire resistance (ohm) |
|---|---|---|---|
| 1 | 0.3615 | 0.0627 | 11.68 |
| 2 | 0.6642 | 0.1151 | 21.46 |
| 3 | 0.9203 | 0.1595 | 29.74 |
| 4 | 1.1433 | 0.1982 | 36.95 |
| 5 | 1.3419 | 0.2326 | 43.36 |
| 6 | 1.5218 | 0.2638 | 49.18 |
| 7 | 1.6872 | 0.2924 | 54.52 |
| 8 | 1.8406 | 0.3190 | 59.48 |

OpenSTA applies the group only under `set_wire_load_model -name novolt_estimate` (finding P3). It counts every input pin on a net and an output port as loads, interpolates between rows and follows the slope past the last row and below the first, down to zero, so a net with no load still gets 0.2081 um. `wires.branches` gives such a net the same wire as one capacitance at its driver, 0.036 fF with no resistance, where OpenSTA's balanced tree puts it. It hangs each load on its own branch of R / n with C / n at its end (a balanced tree), which `wires.branches` gives for ELogic and ngspice as well. `tests/test_wires.py` checks OpenSTA's wire capacitance from `report_net` and the branch resistance in its Elmore delay on the fanout case against the figures from the file and the length row. The next release fits the rows to routed nets.

The same branches enter ELogic and ngspice. `novolt.paths` joins each load's gate to its net through a conductance of n / R to a far node that carries C / n, and the far nodes are free nodes of the driving stage, which the mixed scheme moves with the driver as one group in ELogic-2 (doc/method.md, section "Wires"). The ngspice path deck gives each branch a resistor and a capacitor, with an output's load at its port's far node. On finding R2, INVx1_R into a 2 um wire into INVx1_R, ELogic is within 0.1% of ngspice, and so it is with a 50 um wire, whose resistance moves ngspice's arrival past the bound (`tests/test_wire_paths.py`). `novolt correlate --paths` also writes each case's branches as SPEF, which OpenSTA reads with no error or warning (`tests/test_spef.py`).

A planted fault, `tests/faults/wire_capacitance_times_1000.patch`, multiplies the capacitance per micron by 1000 where `wires.py` reads it. The path comparisons cannot see it, because all three timers would take the same wrong value, so its `[[fault]]` entry runs the wire tests against the hand value and OpenROAD's reading instead.

## Sign-off

The project needs the `signoff` command. `make test` runs `signoff run signoff/novolt.toml` whole, which judges the written Liberty and Verilog against fresh ngspice runs and the kit's own tables. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on `signoff/pending`, so the release is not signed off yet.

The kind, kit and corner are in `signoff/novolt.limits.toml`, a locked copy that the project does not edit. The Liberty files committed under `lib/` must equal each fresh build within signoff's tolerance. Each planted fault in `tests/faults/` is checked in a copy of the project, and none rebuilds more than INVx1 of the R flavour. Signoff's `arcs` check must catch the SL tables used for an R cell, the build must refuse the stalled arc that a flipped sign in the node current gives, and the coarse-step check must fail once the ELogic-2 fallback is removed. Without the fallback 11 of its 56 runs miss, 5 of them short of their rails. The fourth fault, wire capacitance off by 1000, must fail the wire tests (section "Wires").

## Simulation

We drive libngspice directly through ctypes. InSpice 1.6.3.3, the version the registry serves for Python 3.11, fails to import there because it uses an f-string that needs Python 3.12. Each worker process owns one ngspice session, and every point ends with `destroy all` so that memory does not grow over a long sweep.

## Open items

`signoff/pending` lists every part that is not built yet and every figure that is not met yet, a row each with its reason. CI prints the list and fails when it holds an accuracy row. `doc/design_review.rst` names for each finding of "Design review of the architecture" the test or run that now stands for it, or its pending row.

## Choice of step, rule and scheme

`novolt curve` runs 15 fixed arc points of INVx1, NAND2xp5, AOI21xp5, OAI22xp33 and MAJIxp5 at unseen points under 8 uniform state steps, two graded sets, both step rules and both schemes, and writes `build/reports/state-step.md`. The library takes the cheapest combination that meets the unseen-point gate of `novolt correlate`, with the grid corners of findings R1 and R11, on every arc of the six kinds. On the curve's own points 10 mV with the exponential rule and the mixed scheme already stays within the bound (worst share 0.66), but on the whole gate it misses MAJIxp5_ASAP7_75t_L at the R1 corner (1.00 of the bound, with AOI21xp5_L at 0.99 and OAI22xp33 at 0.96 to 0.97). 5 mV with the exponential rule and the mixed scheme met the gate on the 18 one-stage cells, worst share 0.82, and it meets it on all 27 cells now, worst share 0.95 (BUFx4_SL). These are the lines of the curve for the chosen combination and for the paper's first-order rule beside it, from `novolt curve --jobs 4` on this machine with the ngspice results cached, after the move to the compiled kernel. ELogic times include settling the start state.

| states | rule | scheme | worst share | median share | not settled | ELogic ms | ngspice ms | ELogic-2 calls |
|---|---|---|---|---|---|---|---|---|
| 5 mV | exponential | mixed (library) | 0.38 | 0.07 | 0 | 5.5 | 65.6 | 1934 |
| 5 mV | first-order | mixed | 1.30 | 0.28 | 0 | 5.7 | 65.6 | 2233 |
| 10 mV | exponential | mixed | 0.66 | 0.13 | 0 | 4.5 | 65.6 | 1263 |
| 10 mV | first-order | mixed | 1.69 | 0.46 | 0 | 5.0 | 65.6 | 1335 |

The paper's first-order ELogic-1 under the mixed scheme, the method our users asked about, misses at every step of the curve. Its worst point on the curve at 5 and 10 mV is the delay of MAJIxp5_SL with A rising at 291 ps and 0.907 fF (point P13), and over the whole gate at 5 mV it missed on 13 of the 18 one-stage cells, by up to 2.56 times the bound. The first-order rule was not run on the two-stage kinds. The graded sets, finer near V_inv, beat the uniform sets of the same count on the median in some combinations but not on the worst share, because the worst figures are transitions, which depend on the states near the 10% and 90% thresholds.

## Speed

`novolt bench` runs 20 fixed arc points, two or more of each kind, in one process. Each point gives a cold ratio, the median ngspice time over the median ELogic time of five timed repeats, where every ELogic repeat forgets the rests it found and solves them again, as every ngspice transient solves its own operating point. Each kind also gives a table ratio, its first point's arc over the build's starting grid of 9 slews by 7 loads, with ELogic reusing its rests from point to point as a build does. The budgets hold the cold ratio to at least 10 at every point and at least 20 at the median of FAx1 and of XOR2xp5, and the goal is 50. The last line is the least cold ratio. The bench times ngspice under the cap min(1 ps, slew / 50) that the direct runs took before, not under their present R C / 200 (section "Step control of the direct runs"), because R C / 200 costs ngspice more at light loads and slow slews and would raise the ratio with no change in ELogic.

These are the R cells, from `novolt bench` held to one core with `taskset` while other jobs ran on the machine. The first columns run the release before this one (the settling run and Newton solve before each arc, and passes that settle within 0.05 ps) under the same bench.

| Kind | Cold median, before | Cold least, before | Table, before | Cold median | Cold least | Table |
|---|---|---|---|---|---|---|
| INVx1 | 15.4 | 11.1 | 106 | 31.3 | 23.8 | 108 |
| NAND2xp5 | 20.9 | 13.8 | 128 | 45.1 | 40.2 | 130 |
| NOR2xp33 | 16.7 | 7.1 | 169 | 34.3 | 16.9 | 193 |
| AOI21xp5 | 13.6 | 12.7 | 126 | 51.7 | 34.3 | 131 |
| OAI22xp33 | 7.8 | 7.3 | 164 | 30.1 | 28.7 | 187 |
| MAJIxp5 | 20.1 | 9.1 | 193 | 54.0 | 26.0 | 197 |
| XOR2xp5 | 5.9 | 4.8 | 22.5 | 15.3 | 11.8 | 43.0 |
| FAx1 | 8.0 | 5.6 | 42.0 | 16.6 | 13.6 | 58.1 |
| BUFx4 | 7.5 | 2.3 | 15.2 | 28.3 | 7.0 | 52.6 |

Three changes made the difference. The rest solve in the kernel replaced a settling run of ELogic, which was about half of a cold one-stage point. The state events of a waveform, which a stage takes from its inputs on every pass, moved into the kernel, where a Python loop over the waveform's points had taken more time than the event loop itself. And the passes between stages now end at 0.2 ps, and after one pass where no stage that ran feeds another. The two-stage kinds still miss. XOR2xp5 and FAx1 stay below 20 at the median, and BUFx4 at slew 320 ps and 0.72 fF gives 7.0, because its stages take ten passes to settle there. About 40% of an FAx1 point is ELogic-2 (27.5 ms against 15.9 ms with ELogic-1 alone on A rising into CON at 40 ps and 2.88 fF).

## Passes between stages

The passes of a multi-stage cell end when no crossing between stages lies more than 0.2 ps from where the pass before put it, a tenth of the 2 ps floor of the unseen-point gate. We chose it with a probe script, which we did not keep, over the R flavour's arcs of XOR2xp5, FAx1 and BUFx4 at 4 slews (5 to 320 ps) by 3 loads (0.72 to 46.08 fF), every side state and edge, against passes run to 0.001 ps, and then with `novolt correlate`. The share is of the 5% or 2 ps bound.

| Tolerance | Mean passes, XOR2xp5 | Mean passes, FAx1 | Mean passes, BUFx4 | Worst share against 0.001 ps |
|---|---|---|---|---|
| 0.05 ps | 3.20 | 2.87 | 5.83 | 0.051 |
| 0.1 ps | 3.01 | 2.74 | 5.50 | 0.038 |
| 0.2 ps (library) | 2.86 | 2.67 | 4.92 | 0.038 |
| 0.4 ps | 2.65 | 2.59 | 4.75 | 0.038 |

The table above came from runs that also ended at any earlier pass within the tolerance. That rule let a chance meeting with an older pass end the runs, and BUFx4_L at 240 ps and 0.045 fF stopped at pass 6, 9.5 ps late against ngspice, where it settles at pass 13 (row C6 of `doc/design_review.rst`). Now only two passes in a row, each back at the pass two before, end the runs on an alternation, which is what a node stepping to and fro between two states gives.

With 0.2 ps and the new rest, `novolt correlate --jobs 4` gives every cell the same worst share as the release before, with 0.05 ps and the old rest, to two decimals. The one exception is FAx1_R, which fell from 0.79 to 0.67. The method note, section "Stages", gives the three ways to settle sooner that we measured and did not build.
## Step control of the direct runs

The direct ngspice runs that `novolt correlate` and the other checks take as their reference cap ngspice's time step at the bench's R C over 200. R C is the time constant that already sets when a run stops, the slowest channel path of the cell at 22 kohm per fin times the load and twice the capacitance of the netlist. A run therefore takes about 800 steps to settle whatever its slew and load, and inside that cap ngspice's truncation error control (trtol 0.15, reltol 1e-3) shortens the step where the waveforms turn. Pin capacitance runs keep the earlier cap, min(1 ps, slew / 50), with which the library was built.

`python -m novolt.correlate.steps_check --jobs 2`, held to two cores with `taskset`, made the table below. It runs 60 fixed arc points under each control, and once more at a tenth of the earlier cap, min(0.1 ps, slew / 500), as the fine reference. The points cover the nine kinds in R, L and SL, both input edges, slews from 5 to 320 ps and loads from 0.72 to 46.08 fF, with FAx1 on CON and SN and two CON to SN stage arcs. A share of 1 is the bound of 0.2% or 0.05 ps of the fine run, whichever is larger, taken over the delay and transition of every point. The time is the sum of the wall times of the runs without the cache. We take the cheapest control whose worst share is at most 1.

| step control | worst share | at | misses of 120 | sample time s |
|---|---|---|---|---|
| min(1 ps, slew / 50), the earlier cap | 1.66 | BUFx4_L A rising, 70 ps, 4 fF, transition | 5 | 43.5 |
| min(2 ps, slew / 25) | 3.85 | BUFx4_R A falling, 100 ps, 8 fF, transition | 14 | 22.8 |
| min(4 ps, slew / 12.5) | 5.25 | INVx1_SL A rising, 60 ps, 1.5 fF, transition | 28 | 12.1 |
| min(1 ps, slew / 50), trtol 1 | 2.23 | BUFx4_L A rising, 70 ps, 4 fF, transition | 6 | 43.7 |
| min(1 ps, slew / 50), reltol 3e-3 | 1.77 | INVx1_SL A rising, 60 ps, 1.5 fF, transition | 5 | 43.0 |
| min(1 ps, slew / 50) on the ramp only | 3.25 | BUFx4_L A falling, 8 ps, 12 fF, transition | 36 | 8.3 |
| min(1 ps, slew / 50) on the ramp, R C / 100 | 2.87 | BUFx4_L A falling, 8 ps, 12 fF, transition | 3 | 11.0 |
| R C / 50 | 5.19 | BUFx4_R A falling, 100 ps, 8 fF, transition | 15 | 4.2 |
| R C / 100 | 2.94 | BUFx4_L A falling, 8 ps, 12 fF, transition | 5 | 6.2 |
| R C / 200 (chosen) | 0.92 | BUFx4_SL A falling, 15 ps, 23 fF, transition | 0 | 10.9 |
| R C / 300 | 0.41 | BUFx4_SL A falling, 15 ps, 23 fF, transition | 0 | 15.6 |
| R C / 400 | 0.19 | FAx1_R CON rising to SN, 9 ps, 6 fF, delay | 0 | 20.0 |
| R C / 100, trtol 1 | 3.68 | BUFx4_SL A falling, 15 ps, 23 fF, transition | 12 | 6.3 |
| R C / 50, trtol 0.05 | 2.84 | BUFx4_R A falling, 100 ps, 8 fF, transition | 7 | 4.7 |
| R C / 50, trtol 0.02 | 1.63 | BUFx4_R A falling, 100 ps, 8 fF, transition | 1 | 4.9 |
| R C / 100, trtol 0.05 | 1.75 | BUFx4_R A falling, 100 ps, 8 fF, transition | 2 | 6.7 |
| R C / 100, trtol 0.02 | 1.34 | BUFx4_R A falling, 100 ps, 8 fF, transition | 1 | 6.9 |
| R C / 200, trtol 0.05 | 0.74 | BUFx4_SL A falling, 15 ps, 23 fF, transition | 0 | 11.1 |
| min(1 ps, R C / 100) | 1.52 | BUFx4_R A falling, 100 ps, 8 fF, transition | 3 | 14.0 |
| min(1 ps, R C / 200) | 0.55 | BUFx4_L A falling, 8 ps, 12 fF, transition | 0 | 16.0 |
| no cap | 6.53 | NAND2xp5_R B rising, 250 ps, 1.3 fF, transition | 66 | 2.2 |
| fine reference, min(0.1 ps, slew / 500) | | | | 416.7 |

The earlier cap misses the bound itself on 5 of the 120 figures. All five are transitions of fast outputs under slower inputs, where a 1 ps step is coarse against the output edge. The worst is BUFx4_ASAP7_75t_L with A rising at 70 ps and 4 fF, whose rise transition came out 15.850 ps against 15.767 ps from the fine run and 15.777 ps under R C / 200. R C / 200 has a small margin of its own, 0.92 of the bound on the fall transition of BUFx4_SL at 15 ps and 23 fF. R C / 300 keeps within 0.41 of it for 1.4 times the time, and R C / 200 with trtol 0.05 within 0.74 for about the same time.

Caps taken from the slew alone cost most at heavy loads, where a 5 ps input keeps a 0.1 ps step through several nanoseconds of settling, and they are still coarse on fast outputs. With no cap, or a cap on the ramp alone, the error control takes steps of tens of picoseconds through slow output edges, and the straight line between samples misses the threshold crossings. A looser trtol saves no time under a slew cap (43.7 s against 43.5 s) and misses by more under an R C cap (3.68 against 2.94 for R C / 100). A tighter one made R C / 50 with trtol 0.02 the choice of the first 40 points, worst share 0.91, but it missed at 1.63 of the bound on the 20 points we added next, so the sample holds all 60.

On the gate, `novolt correlate --jobs 2` held to two cores took 582 s with R C / 200 and 956 s with the earlier cap, each from direct-run results not yet cached, and every point of the written library stays within the bound. The worst cell moves from 0.953 to 0.963 of the bound (BUFx4_SL).


## Measured figures

These come from runs on this machine, at the library's 5 mV states with the exponential rule and the mixed scheme. `novolt correlate --jobs 3` made the accuracy figures on the library with the 0.045 fF load column. The gate runs ELogic side state by side state and reads no arc without `when`, so they hold for the present library, on which `signoff run signoff/novolt.toml` made the comparison with the kit's tables. `novolt bench` made the speed ratios on the library before the load column, at loads of 0.72 fF and up. A share is the worst error as a fraction of the 5% or 2 ps bound over the twelve unseen points and the grid corners of findings R1 and R11. The whole-cell column runs the same points with the cell as one stage, as the first release did. Kit medians per cell come from `build/signoff/novolt/models/reference.tt.csv` of the same signoff run, and the speed ratio is `novolt bench`'s cold median per kind (section "Speed").

| Kind | Share R, L, SL | Whole cell R, L, SL | Kit median R, L, SL | Speed ratio |
|---|---|---|---|---|
| INVx1 | 0.15, 0.19, 0.35 | one stage | 2.83%, 1.98%, 1.92% | 31.3 |
| NAND2xp5 | 0.35, 0.24, 0.46 | one stage | 3.06%, 2.57%, 2.39% | 45.1 |
| NOR2xp33 | 0.32, 0.17, 0.27 | one stage | 2.57%, 1.69%, 1.63% | 34.3 |
| AOI21xp5 | 0.28, 0.27, 0.46 | one stage | 2.56%, 1.86%, 2.08% | 51.7 |
| OAI22xp33 | 0.82, 0.57, 0.47 | one stage | 2.35%, 1.91%, 1.95% | 30.1 |
| MAJIxp5 | 0.51, 0.59, 0.83 | one stage | 2.19%, 1.98%, 2.24% | 54.0 |
| XOR2xp5 | 0.31, 0.29, 0.32 | 0.28, 0.25, 0.34 | 2.34%, 1.57%, 1.39% | 15.3 |
| FAx1 | 0.67, 0.88, 0.88 | 0.68, 0.61, 0.71 | 3.77%, 3.24%, 3.32% | 16.6 |
| BUFx4 | 0.70, 0.84, 0.96 | 0.66, 0.81, 0.94 | 2.06%, 2.52%, 3.42% | 28.3 |

Signoff's `reference` check gives 2.45% over the 27 cells together, against its bound of 25%, and its `arcs` check passes all 1551 items. The worst cell is BUFx4_SL at 0.96 of the bound, at 50.4 ps and 29 fF. 13 of the 27 cells have their worst point at one of the two unseen points in the new load interval, up to 0.88 on FAx1_L and FAx1_SL at 264 ps and 0.113 fF. The whole-cell run of FAx1_R missed at the R1 corner (1.07 of the bound) before the rest was solved directly, and its worst share is 0.68 now.

| Figure | Measured | Budget |
|---|---|---|
| least cold ratio of `novolt bench` | 7.0 (BUFx4 A falling at 320 ps and 0.72 fF, ten passes) | at least 10 at every point (not met, see `spec:speed-ratio`) |
| least cold ratio of a one-stage point | 16.9 (NOR2xp33 A rising) | at least 10 |
| cold median of XOR2xp5 and of FAx1 | 15.3 and 16.6 | at least 20 (not met, see `spec:speed-ratio`) |
| build of the 27 cells within a whole `.ci/run` on a clean clone, held to two cores | 10 min 4 s | 3 minutes on 2 cores (not met, see `spec:build-budget`) |
| `novolt correlate --jobs 2` from direct runs not yet cached, within the same run | about 14 min | 5 minutes on 2 cores (not met, see `spec:correlation-budget`) |
| `novolt correlate --paths` on one core, within the same run | 2 min 41 s | 3 minutes on 2 cores |
| one 401 by 401 device sweep, median of four on one core | 2.08 s, 5.15 MB | 1.5 s and 3 MB (not met, see `spec:sweep-budget`) |
| whole `.ci/run` on a clean clone, held to two cores with `taskset -c 0,1` | 33 min 57 s | 45 minutes, hard limit 60 |

The build, correlation and `.ci/run` figures come from the clean-clone run of commit `6e0598f`, the first with the 0.045 fF load column, which made the build 43% longer and added the two costliest unseen points (rows G1 and G4 of the design review). `.ci/run` prints no time for `novolt correlate` or `novolt correlate --paths`, so we took them from the times at which pytest ended and the reports were written. Before the column, the run of commit `2644c57` took 21 min 26 s in all, with the build at 6 min 51 s and `novolt correlate` at 9 min 31 s, and two later clean-clone runs, of commits `bb1c7af` and `2a876b7` with the same arc runs, took 21 min 54 s and 22 min 45 s in all. An earlier run on commit `db1fdb6`, under the earlier cap, took 27 min 8 s in all, of which `novolt correlate` took 15 min 16 s. The speed runs shared the machine with other jobs, so the ratios are of ELogic and ngspice in the same conditions rather than absolute times. The clean-clone run of commit `f916022`, the first with wires, took 27 min 45 s in all, with the build at 7 min 6 s, `novolt correlate` at about 11 min 18 s and `novolt correlate --paths` at 2 min 25 s, the last two read from the times at which pytest ended and the reports were written.
