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

The library is planned as nine kinds in the R, L and SL flavours. This release writes INVx1 in all three flavours and AOI21xp5 in the R flavour at the typical corner (TT, 0.7 V and 25 C). AOI21xp5 L and SL are measured too, but they are left out of the written library because ELogic at 10 mV states misses the grid point of finding R1 (slew 320 ps, 0.72 fF) and the unseen point at 291 ps and 0.907 fF. The other kinds and the parts of the design that are not built yet are listed as open items.

ELogic-1 has two step rules. The paper's `first-order` rule holds the node current of the start of a band through the band, and the `exponential` rule solves the band's RC network exactly. The library uses the exponential rule at 10 mV states, as the first release did, until the state-step curve of the next release measures both. At 10 mV the first-order rule misses AOI21xp5 in every flavour (the method note, section "A step").

## Set-up and use

The package needs Python 3.11 or newer with venv, ngspice's shared library and the ASAP7 kit. Two targets do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make lib` | creates `.venv` if it is missing, installs novolt with its test extra and characterises the library with one job per core |
| `make test` | does the same, then runs pytest, `novolt correlate` and the whole sign-off |

`novolt correlate` runs ELogic and ngspice at a fixed list of points and fails when a figure of a written cell is outside 5% or 2 ps of ngspice, whichever is larger. Its unseen points lie off every slew and load that the build evaluates, and two grid corners (findings R1 and R11) are judged against the same bound. It writes its table to `build/reports/unseen.md`. `novolt build --flavour R --cells INVx1` characterises only the cells it names and keeps the rest of the library from the earlier build. `novolt bench` prints the speed ratio of ngspice to ELogic on the same points.

`novolt arc` times one arc point and prints it as JSON, for example `novolt arc OAI22xp33_ASAP7_75t_R B2 Y --edge rise --slew 20 --load 1.44 --when 'A1 & !A2 & !B1'`. The `--when` expression is matched against the side states by value, and where several states meet it the slowest is printed. `--rule` and `--step` choose the step rule and the state step in mV.

CI runs `.ci/run`, which installs the few tools it needs, runs `make test` and prints the open items.

## Sign-off

The project needs the `signoff` command. `make test` runs `signoff run signoff/novolt.toml` whole, which judges the written Liberty and Verilog against fresh ngspice runs and the kit's own tables. Only its last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is on `signoff/pending`, so the release is not signed off yet.

The kind, kit and corner are in `signoff/novolt.limits.toml`, a locked copy that the project does not edit. The Liberty files committed under `lib/` must equal each fresh build within signoff's tolerance. Each planted fault in `tests/faults/` rebuilds only INVx1 of the R flavour. Signoff's `arcs` check must catch the SL tables used for an R cell, and the build must refuse the stalled arc that a flipped sign in the node current gives.

## Simulation

We drive libngspice directly through ctypes. InSpice 1.6.3.3, the version the registry serves for Python 3.11, fails to import there because it uses an f-string that needs Python 3.12. Each worker process owns one ngspice session, and every point ends with `destroy all` so that memory does not grow over a long sweep.

## Open items

`signoff/pending` lists every part that is not built yet and every figure that is not met yet, a row each with its reason. CI prints the list and fails when it holds an accuracy row. `doc/design_review.rst` names for each finding of "Design review of the architecture" the test or run that now stands for it, or its pending row.

## Measured figures

These come from runs on this machine with 8 cores. `novolt correlate` made the accuracy figures, `novolt bench` the speed, and `signoff run signoff/novolt.toml` the comparison with the kit's tables. A share is the worst error as a fraction of the 5% or 2 ps bound, over 10 unseen points and the two grid corners, with 10 mV states and the exponential rule. The "before" column is the first release's engine (without the source-node repair) on the same points, and the "first release" column is the first release's own list of seven points.

| Cell | Share, first release | Share before | Share now | Median error against the kit's tables |
|---|---|---|---|---|
| INVx1_ASAP7_75t_R | 0.14 | 0.14 | 0.14 | 2.83% |
| INVx1_ASAP7_75t_L | 0.16 | 0.18 | 0.18 | 2.03% |
| INVx1_ASAP7_75t_SL | 0.31 | 0.31 | 0.31 | 1.92% |
| AOI21xp5_ASAP7_75t_R | 1.12, left out | 1.15, left out | 0.94 | 2.61% |
| AOI21xp5_ASAP7_75t_L | 1.56, left out | 1.56, left out | 1.60, left out | not written |
| AOI21xp5_ASAP7_75t_SL | 1.45, left out | 1.45, left out | 1.20, left out | not written |

Signoff's `reference` check gives 2.50% over the four written cells together, against its bound of 25%, and its `arcs` check passes all 78 items. The medians per cell were taken from the table `build/signoff/novolt/models/reference.tt.csv` of the same run. A whole `.ci/run` on a clean clone, held to two cores with `taskset -c 0,1`, took 2 min 40 s.

| Figure | Measured | Budget |
|---|---|---|
| speed ratio ngspice/ELogic, all points, two runs | 9.97 and 9.20 | at least 10 (not met, see `spec:speed-ratio`) |
| speed ratio, INVx1 | 10.17 and 9.20 | at least 10 |
| speed ratio, AOI21xp5_R | 9.08 and 10.61 | at least 10 |
