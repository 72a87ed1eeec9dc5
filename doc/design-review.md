# Design review

The findings below come from "Design review of the architecture". For each one the last column names the test or run that stands for it in this release, or the row of `signoff/pending` that keeps it open until its part is built.

| Id | Finding | Test, run or pending row |
|---|---|---|
| R1 | An input that enters a state where the ramp reaches it is held half a step low and runs late | `tests/test_elogic.py`, INVx1_ASAP7_75t_R at slew 320 ps and 0.72 fF with 10 mV and 5 mV states against ngspice |
| R2 | A driver and the far end of a wire branch each sit at the other's equilibrium and ELogic-1 never steps | pending `spec:r2-wire-branch` |
| R3 | The SN delay of FAx1 moves with the load on CON | pending `spec:r3-fax1-con-load` |
| R4 | Some extracted resistors are far above 20 ohm, on XOR2xp5 and FAx1 | `tests/test_merge.py` for all four cells. INVx1, AOI21xp5 and XOR2xp5 are within 1% or 0.3 ps. FAx1 is not, and stands as pending `spec:merge-error-fax1` |
| R5 | `abc -liberty` stops when the library has no plain two-input gate | pending `spec:cases` |
| R6 | Without the ELogic-2 fallback a coarse step stalls after the 50% crossing, and a test that asks only for a finite delay passes | pending `spec:elogic2` and `spec:fault-elogic2-coarse-step` |
| R7 | In a non-uniform state set the differences that control a device are not states | `tests/test_norton.py`, a stacked device in a non-uniform set against direct ngspice DC points |
| R8 | Interpolation alone misses by 3% halfway between kit grid points | the writer adds slew 120 and 240 ps and refines the grid to 2% or 0.8 ps; the unseen-point gate `novolt correlate` and signoff `arcs` between grid points judge the result |
| R9 | CI could not finish with a whole-library rebuild per planted fault | the two `[[fault]]` entries of `signoff/novolt.toml`, each building only INVx1 of the R flavour, the CI time on a clean clone, and the speed ratio that `novolt bench` prints |
| R10 | libngspice keeps every plot, so a long run grows without bound | `tests/test_session.py`, 200 points in one session with bounded growth of resident memory |
| R11 | Input coupling drives nodes past the rails and out of a narrow sweep | `tests/test_norton.py`, where a lookup outside the sweep raises, and the point at slew 5 ps and 0.72 fF in the list that `novolt correlate` runs |

## Cases from the second review

Two further cases were filed by a person after reading the plan and the specification, without simulation. Both hold for the plan as it stands in the Paths section of "novolt architecture". Neither can be run yet, because the path search is not built, so each rule below is the one the path part must follow and each case has a pending row.

| Case | What goes wrong | Rule for the path part | Status |
|---|---|---|---|
| 1 | The search keeps one arrival per node, so an earlier arrival on the other edge, or an earlier one with a much slower slew, is dropped, and the slowest path can be lost. The result also depends on the order of the search. | Arrivals are kept per node and edge. A new arrival is dropped only when a stored one on that edge is no earlier and has a slew at least as slow. | not built yet, pending `spec:path-arrivals-per-edge` |
| 2 | ngspice runs only the path that ELogic chose. If ELogic underestimates the truly slowest path, all three comparisons can pass while OpenSTA is compared with a path it did not report. | ngspice also runs the path that OpenSTA reports, and OpenSTA is compared with that run. ELogic's slowest arrival is compared with the slower of the two ngspice results. | not built yet, pending `spec:path-check-opensta-path` |

## Findings of this release

These came up while the first cells were built, each from a probe or a test that is named beside it.

| Finding | Effect | Where it stands |
|---|---|---|
| The OSDI model's own `ids` output is the channel current in its forward orientation, whatever the sign of Vds | tables built from it gave a pmos that never turned off, and INVx1 at slew 320 ps ran 400% late | the sweep takes the drain current from the Vds source instead; `tests/test_norton.py` compares the tables with direct operating points on both signs of Vds |
| A quantised input began the run at its last state instead of its first | the output's starting charge held the whole input swing through the coupling capacitors, and delays at slew 5 ps came out 10 to 16% early | fixed; `tests/test_elogic.py` checks the start state of the midpoint rule |
| A stack node and the output trade steps at the same instant when each sits on a band edge | a run never ends | a step back over the edge just crossed needs 1% more of a band and never happens at the instant of the crossing; a node that bounces six times rests until real progress |
| ELogic-1 at 10 mV states lags in the slow, high-gain part of an AOI21xp5 edge, where the stack node and the output hold each other | AOI21xp5 misses the unseen point at slew 320 ps and 0.72 fF by up to 1.56 of the bound in every flavour, and the same arcs meet it at 5 mV | AOI21xp5 is left out of the library, with one pending row per flavour holding its measured error |
| The drain current of the tables holds drain leakage to body and gate | a node held only by leakage climbs past VDD | pending `spec:drain-leakage-to-source`, with an expected failure in `tests/test_elogic.py` |
