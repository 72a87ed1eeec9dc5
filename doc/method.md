# The ELogic engine as built

This note says how the ELogic engine (`novolt.elogic.engine` and its compiled kernel `novolt.elogic.kernel`) carries out ELogic-1 of "An Accurate Delay Modeling Technique for Switch-Level Timing Verification", section 1 ("ELogic Modeling"), how cells are cut into the stages of its section 2, and where we go beyond the paper.

## Nodes, states and charge

Every node that is no supply and no input is free. A free node holds one voltage state at a time and may only step to an adjacent one. The state set is any sorted array that holds 0 and VDD, and the default runs from -0.15 to 0.85 V in 5 mV, the library's step. A node counts as being in state k while its voltage lies between the midpoints below and above V_k, so a state is entered where the waveform crosses the midpoint. Inputs are quantised by the same rule, and a node's stored waveform is the list of those midpoint crossings.

Each node keeps the charge that its devices have delivered. Its charge as a function of its own voltage, with every other node held at its state, is the sum of the device terminal charges from the tables, its grounded capacitance and its coupling capacitors. A step of a neighbour moves that function, which is how coupling from a fast input pushes the output past the rail before it turns. The charge between the two band edges, divided by the band's width, is C_N.

## The Norton pair of a node

With every other node held at its state, the devices on node N add up to a conductance G_N and a current I_N, and I_N - V_N G_N is the current into N at its state. The tables offer the paper's two device models, and both keep that current equal to the table current. They differ in G_N.

| Model | A device adds to G_N, node at its drain | node at its source | I of the device |
|---|---|---|---|
| small-signal | gds | gm + gds | Id - gds Vds |
| line through origin | Id / Vds | Id / Vds | 0 |

In the small-signal model G_N is minus the slope of the current into N against V_N. Where N is the netlist source of a device, moving N moves Vgs and Vds together, so the device adds both partial derivatives of its table current. Both come from the 5 mV tables. The Vds slope alone puts the equilibrium of such a node in the wrong place. The output of AOI21xp5_ASAP7_75t_R sits on the source of M2 (drain VSS, gate B), and with Y at 0.5 V and B high the Vds slope is 216.0 uS, while the current into Y changes by 21.6 uS per volt. With M2 alone on Y, the Vds slope put the equilibrium of Y at 0.183 V. INVx1 has no free node on a device source, and its library did not change when we made this repair.

The line-through-origin model takes the chord Id / Vds, with the slope at Vds = 0 where Vds is 0, whichever terminal the node is. It gives a far larger G_N than the small-signal model where a device is saturated (137 uS against 21.6 uS for the M2 case above), so the two models stay different. The characteriser uses the small-signal model.

## A step

Two step rules are built, and a node chooses between them by the same test. A node moves only when its current points towards the next state and its equilibrium V_N + (I_N - V_N G_N) / G_N lies beyond the band edge. A node whose equilibrium lies inside its band makes no event.

| Rule | Time from the node's present voltage V to the band edge E |
|---|---|
| `first-order` | C_N (E - V) / (I_N - V G_N), the paper's step with the current at V held through the step |
| `exponential` | (C_N / G_N) ln of the ratio of the distances from V and from E to the equilibrium, the exact relaxation of the RC network of the paper's Figure 3 |

The two rules agree where the equilibrium lies far beyond the edge and part near a rail. A 3-fin R nmos pulling 100 fF down from 0.02 V reaches the 15 mV edge after 49.09 ps under the first-order rule and 56.38 ps under the exponential one. At 0.5 V the same step differs by 0.08%.

The library uses the exponential rule at 5 mV states under the mixed scheme (`novolt.characterise.RULE`, `STEP` and `SCHEME`), the cheapest combination of the state-step curve that meets the unseen-point gate on every arc of the six kinds. `novolt arc --rule first-order` times one arc with the paper's step. These are the worst shares of the 5% or 2 ps bound at 5 mV under the mixed scheme, over the ten unseen points and the grid points of findings R1 and R11. Both columns came from one script that runs the points of `novolt correlate` with the rule set in its own context.

| Cell | exponential | first-order | first-order figures that miss |
|---|---|---|---|
| INVx1 R, L, SL | 0.15, 0.19, 0.23 | 0.32, 0.37, 0.40 | none of 48 each |
| NAND2xp5 R, L, SL | 0.19, 0.24, 0.27 | 1.34, 1.22, 0.98 | 3, 3 and 0 of 96 |
| NOR2xp33 R, L, SL | 0.14, 0.17, 0.12 | 0.80, 0.97, 0.98 | none of 96 each |
| AOI21xp5 R, L, SL | 0.24, 0.25, 0.37 | 1.73, 1.49, 1.47 | 10, 8 and 5 of 240 |
| OAI22xp33 R, L, SL | 0.82, 0.49, 0.41 | 2.56, 1.74, 1.95 | 23, 28 and 21 of 576 |
| MAJIxp5 R, L, SL | 0.51, 0.59, 0.76 | 1.76, 1.57, 1.39 | 25, 37 and 33 of 288 |

The first-order step holds the current of the start of the band through the band. Where the current falls as the node moves, as it does near a rail, the step comes out too short (49.09 against 56.38 ps above). Its misses are the rise delays at the R1 corner, 320 ps and 0.72 fF, up to 13% short of ngspice on OAI22xp33_R.

When a neighbour steps first, the charge already delivered is kept and the time is computed again from the new Norton pair (fanout adjustment), and every node next to a step is examined again (activation of latent nodes). The delivered charge follows the rule in force. Under the exponential rule the node relaxes towards its equilibrium. Under the first-order rule it keeps the current it had when it was last examined and stops at its equilibrium. Without that stop a node that rests inside its band drifts through its equilibrium, and NAND2xp5 A to Y and AOI21xp5 A2 to Y then ran past 200000 events at every point we tried.

## ELogic-2 and the mixed scheme

The library runs the paper's mixed scheme of section 2 ("Implementation of ELogic Model in a Timing Verifier"). Each node first tries ELogic-1. Where its own equilibrium keeps it in its band, ELogic-2 decides whether the step must still happen and how long it takes.

ELogic-2 takes node N and the free nodes strongly coupled to it as unknowns. Every other node stays an ideal source at its state. A node counts as strongly coupled by any of three tests.

| Test | Example |
|---|---|
| an internal stack node on one of N's channels, one that gates no device and is no output | the node between the series nmos of AOI21xp5 |
| a coupling capacitor to N larger than 25% of C_N (`COUPLED_SHARE`) | none in the six one-stage kinds today |
| a channel conductance to N larger than the rest of G_N | a series device that is on while the others on N are off |
| a wire to N of more conductance than all the devices on N give it | a driver and the far ends of its wire branches (section "Wires") |

The members' Norton pairs are linearised at their states into a small conductance matrix, whose rows are the slopes of each member's current against every member's voltage. Its solution with no current flowing is the joint equilibrium. ELogic-2 acts only where N's component of that equilibrium lies beyond one of N's band edges, and it then discretises the members' capacitors with the trapezoidal rule over one step of length tau and solves for the tau at which N lands on the edge. The landing is the first component of x in (I - tau/2 A) x = tau b, where A is the conductance matrix over the capacitances and b the members' currents over them, so each trial of tau is one small solve. The search widens tau from a sixteenth of the ELogic-1 estimate by factors of four until the landing passes the edge (or narrows it, down to an attosecond, where the landing has already passed the edge there), and then runs Brent's method on that bracket with the tolerances of `scipy.optimize.brentq` (1e-17 s absolute, 1e-9 relative, at most 100 iterations). A search that does not converge is an error, not a stall. Until its step, N follows that trapezoidal solution, and the other members keep their own ELogic-1 motion and events. When any of them steps, N is examined again. A group joined by a wire moves otherwise, as section "Wires" says.

Each run counts its ELogic-2 calls, and `novolt arc` prints the count.

A node that still cannot move stalls. The run ends normally with the node at the voltage where it stopped, and a threshold it never crossed gives an infinite delay.

Two cases show what ELogic-2 adds. Both are tests in `tests/test_mixed.py`.

| Case | ELogic-1 alone | mixed scheme |
|---|---|---|
| OAI22xp33_ASAP7_75t_R, B2 rising with A1 and A2 high, 70 mV states, 25.2 ps and 1.81 fF | Y stops at 0.07 V after it has passed 50%, so the delay is finite and the fall slew is not | Y reaches 0 V. cell_fall 24.15 ps and fall_transition 32.05 ps against 23.87 and 31.59 ps from ngspice |
| finding R6, AOI21xp5_ASAP7_75t_R, A1 rising, 200 mV states, line-through-origin model | Y stops at 0.6 V | Y reaches 0 V |

At 200 mV the lowest band edge is 0.1 V, above the 10% threshold of 0.07 V, so no slew can be measured at that step, whichever scheme runs.

## Guards that the paper does not need

A stack node and the output can each sit on a band edge and push the other across it, so that the pair trades steps forever without time passing. Two guards deal with that, and the scheme decides which of them act.

| Guard | ELogic-1 alone | mixed scheme | Why it stays |
|---|---|---|---|
| a step back over the edge just crossed needs 1% of a band more and never happens at the instant of the crossing | yes | yes | Without it under the mixed scheme, MAJIxp5_SL with A rising (B low, C high, 12.6 ps, 7.26 fF, 10 mV) ran past 200000 events. At 5 mV the 18 cells met the gate without it too, with a worst share of 0.83 |
| a node that bounces six times with nothing else moving rests | yes | no. The node goes to ELogic-2, which moves it only the way the joint equilibrium lies | Under ELogic-1 alone it ends runs that would otherwise chatter. Under the mixed scheme the rest stopped both Y and the stack node of OAI22xp33_R at 0.07 V at 70 mV, and without the hand-over the stack node crossed its lowest edge 5465 times in one run at 10 mV |

## Start and end

A stage's run starts from its DC rest with its sources at their first levels. We find the rest on the same table currents that the run uses, starting from the values that switch-level evaluation gives each node, a rail where it decides one and half VDD where a node floats or is driven both ways. The solve is a pseudo-transient continuation in the kernel. Each step is one linearised backward-Euler step of the stage with a small capacitor on every node, and the step time grows from 1 ps to 1 s while no node moves more than 50 mV. Along a stiff direction, such as an output held by an on device, the step is Newton's from the first. Along a nearly floating one, such as a stack pair held only by leakage, the step is held to what that direction's current moves in the step time, so each direction takes its own step. The rest is found once the step time has reached 1 s and no node moves by 1 uV. A rest that is not found in 400 steps is an error, with no fallback.

The slopes are those of the bilinear current itself. The gds and gm layers of the tables are smooth where the bilinear current has a kink at every grid line, and with them the floating pair of the FAx1_R SN stage (A, B and CI low) chattered about a millivolt either side of a kink for ever. Every node also carries the 1e12 ohm shunt to ground that the direct runs give it through ngspice's rshunt, which keeps our DC model the same as theirs and does nothing more.

This replaced a settling run of ELogic from half VDD followed by a damped Newton solve, with a full settle where Newton failed. All 252 rests of the 27 cells (every input vector, and FAx1 with CON forced both ways) took 0.06 s together against 33 s before, in one process with the kernel compiled. The two solves differ by more than 5 mV at 17 floating nodes, by up to 0.37 V, and at each of them the new rest lies nearer ngspice's operating point. Nodes more than 5 mV from ngspice fell from 42 to 34 of 1134 (section "Rests against ngspice").

The run ends when no event is left, or sooner where the caller names the states its outputs end at (section "Stages"), and a limit on the count of events turns a run that never settles into an error. The characteriser refuses to write a stalled arc into a table.

## Rests against ngspice

`tests/test_rest.py` compares the rest of every stage of the 27 cells, in every input vector and with FAx1's CON forced both ways, with ngspice's operating point of the kit netlist, node by node and with every kit node that the reader merged into a node. It writes `build/reports/rest.md`. A node is driven where switch-level evaluation of its stage gives it a rail, and it must then lie within 5 mV. These are the figures of that test on the new rest.

| Flavour | Nodes | Driven past 5 mV | Worst driven | Floating past 5 mV | Worst floating |
|---|---|---|---|---|---|
| R | 378 | 8 | +11.2 mV | 26 | +171.6 mV |
| L | 378 | 0 | +1.0 mV | 0 | +3.6 mV |
| SL | 378 | 0 | +0.1 mV | 0 | +0.4 mV |

Every miss lies above ngspice, and every one is in R, where channel leakage is smallest beside the drain's leakage to body and gate. Our tables take the drain current from the Vds source, so that leakage reaches the source node of a device whose source is not its body's rail (pending `spec:drain-leakage-to-source`). The eight driven misses are nodes that an on nmos pulls towards VDD, and which then sit where its weak current meets the leakage of the off devices. They stand in the test as expected failures and on the pending list as `spec:rest-against-ngspice`.

## How it runs

`Engine` packs a stage once into flat arrays: the terminals, fins and table of each device, and for each node the devices whose channel it is on, the devices that hold charge on it, its coupling capacitors, its free neighbours and its candidate partners for ELogic-2, each list as CSR offsets. A device whose gate is its only free terminal, such as the gate of a following stage, holds charge and carries no current, and a device whose drain is its source is on no channel. The n and p tables go in as one array each of the 5 mV sweep, six layers deep (Id, gds, gm and the three charges), and the kernel looks them up by the same bilinear rule and range check as `NortonTable`, which calls the same compiled lookup.

The event loop, both step rules, fanout adjustment, activation of latent nodes, the two guards, ELogic-2 and the records of each node's midpoint crossings all run in the kernel, compiled by numba. Each free node has at most one pending event, so the next event is the earliest of the input events, which come sorted, and the pending event of each node, with ties going to the one scheduled first as in the heap it replaced. Node states change only at events, so a node's Norton pair and the charge line of its band are remembered until the next state change, and ELogic-2 takes them from ELogic-1 of the same event rather than looking the tables up again. The Python side checks the inputs, turns the input waveforms into state events, and raises the kernel's faults with their own words. A lookup outside the sweep raises `TableError`, and a charge that does not rise, too many events, a missing initial voltage or source waveform, and a step search that does not converge raise `ELogicError`.

We chose numba because a node carries only two to six devices, so a numpy array per event costs more than it saves, as the section "Budgets" of the architecture records, and we write no C extension of our own. Stage and run data go to the kernel as numba structure references, one pointer each. A named tuple of the same arrays is copied into every compiled call, which made one charge sum three times slower, and the small lookups are inlined for the same reason.

The kernel is compiled on first use and cached next to its source. On this machine the cold compile took about 20 s and loading it from the cache about 0.5 s, once per process, which the spawned workers of `novolt build` each pay. The library built before and after the move differs by at most 3.1e-12 ps in any delay or slew of the 18 cells, and every worst share of the unseen-point gate is the same to four digits. At the 28 mV states of `novolt correlate --coarse` one run made one ELogic-2 call more (47 against 46), which moved one delay of the state-step curve by 0.002 ps.

## Stages

`netlist/stages.py` traces stages the way Crystal does. A raw stage is a chain of devices from a signal source (VDD, VSS, or an input that reaches a channel) through source and drain connections to a gate or an output port. A chain misses the devices in parallel with it, so each chain is completed with every device that is channel-connected to its nodes, as the paper's StageSetup does for its Figure 5. `tests/cases/figure5.sp` holds that fragment, and `tests/test_stages.py` checks its four raw stages and the one completed stage that holds M1 and M2 together. The distinct completed stages are put in order, each after the stages that drive its gates.

| Kind | Stages | Nodes between stages |
|---|---|---|
| INVx1, NAND2xp5, NOR2xp33, AOI21xp5, OAI22xp33, MAJIxp5 | one of every device | none |
| XOR2xp5 | a NOR of A and B, then an AOI of A, B and the NOR | N_M0_d |
| BUFx4 | an inverter, then the four-fold output inverter | N_M0_s |
| FAx1 | the CON stage, then the SN stage, which takes CON at the gates of M8 and M20 | CON |

The engine runs one completed stage at a time. The free nodes of a stage are its channel nodes. Every device of another stage whose gate is one of them joins the stage too, with its drain and source held, so the node carries the gate charge of the stages it drives from the tables. Coupling capacitors to nodes of other stages stay, with those nodes as sources. A stage's node waveforms are stored and become the input waveforms of the stages it drives. A cell arc's delay and slew are read from the last stage on its way, and the library is written from them.

On a first pass the nodes of a stage not run yet are held at their rest values. That drops the Miller charge of a strong output stage on its driver, and BUFx4's Y slew then comes out about 20% fast. So we run the stages again in passes, each with the waveforms that the last pass gave, until no 10%, 50% or 90% crossing of a node between stages lies more than 0.2 ps from where the pass before put it. That is a tenth of the 2 ps floor of the unseen-point gate, and the README gives the run that chose it. Where a node steps to and fro between two states the passes can take turns between two answers for good, so two passes in a row that are each back at the pass two before end the runs too. One meeting with an older pass is not enough, since passes that are still converging meet one by chance (row C6 of the design review). Where no stage that ran feeds another stage that ran, one pass is all, as for FAx1's CON to SN arcs, where only the SN stage runs. A run that has not settled after 24 passes fails with a message, and the build then refuses the cell.

These are the passes over the R flavour's arcs at 4 slews (5 to 320 ps) by 3 loads (0.72 to 46.08 fF), every side state and edge.

| Kind | Points | Passes, mean | Passes, range |
|---|---|---|---|
| XOR2xp5 | 96 | 2.86 | 2 to 5 |
| FAx1 | 504 | 2.67 | 1 to 4 |
| BUFx4 | 24 | 4.92 | 3 to 10 |

The passes swing about the answer. BUFx4 at slew 320 ps and 0.72 fF takes ten passes at 0.05 ps and at 0.2 ps alike, with cell_fall 82.13, 102.35, 85.16, 99.93, 87.45, 88.06, 88.04, 88.01, 88.03 and 88.03 ps by pass. We tried three ways to settle sooner, and none is built. Averaging each fed-back waveform with the last pass's did not cut the passes on the same points, and it made FAx1 slower, since the averaged waveforms carry the events of both. Running a stage again only where the waveforms it takes have moved saves the last stage's repeat, but a 23 mV Miller dip on CON moves FAx1's SN by 1.5 ps while no crossing of CON moves, so the test has to look at every state the waveform enters, and FAx1 then took 4.1 passes. A first pass of the whole cell as one stage cut BUFx4 to about three passes, but the chain then settled elsewhere, up to 0.21 of the bound from the chain run to 0.001 ps, even where two chain passes after it had to agree.

A run inside an arc ends once the inputs are done and every output of the stage sits at the state of its rest after the edge. The SN stage of FAx1 has a floating stack pair, N_M5_d and N_M6_d, held only by leakage when A is high and B is low, and with the run going on to the last event the pair crawled for about 900 ns in 65,000 events after SN had switched. The rest before the arc is solved directly (section "Start and end").

FAx1's SN also gets arcs from CON. They come from the truth table of the SN stage alone, with CON as an input, and the ramp drives CON in place of the CON stage while A, B and CI hold the side state. For each side state only the CON edge that ends at the value the cell gives CON there is timed, because the other one never happens. CON is the inverted majority, so it rises into the states with one input high and falls into those with two. Arcs into SN carry no load on CON beyond its own cell, and OpenSTA adds CON's real load through the CON to SN arcs.

## Paths

The path search runs the same passes between stages across instances. A step of the search takes the stages of the instance it enters and of every instance that instance drives, from one flat circuit of the design, and runs them with `settle`, the loop that a cell's arcs use, until no 10%, 50% or 90% crossing of a node between them moves by more than 0.2 ps. The driven instances switch in those passes and hand the driver their Miller charge, which finding S3 showed a single run drops (the driver's slew 14.32 ps against 22.83 ps from ngspice). Their other inputs take the levels the path already fixes, or else the first side state of their own arc that lets them switch. The rests before and after the edge come from the same stage-by-stage solve as a cell's, with every primary input that no level names held low, and a step is reused wherever its instance, input waveform and the rests of the sources of its stages repeat.

## Wires

A net with a wire joins each of its loads by a conductance to a far node, which carries the wire's share of capacitance and the gate charge of its load, as OpenSTA's balanced tree builds the net (the README, section "Wires"). The far nodes are free nodes of the driving stage. A primary input's far nodes form a stage of their own, driven by the ramp through their conductances, and an arrival is measured at the far node of the pin or port it reaches.

The wire-load branches run from 7 to 12 ohm, against a few kilohm in an on device, and ELogic-1 cannot time them. It takes a node's current from the states of its neighbours, which may be half a state off their charge, and through such a wire that error is larger than the device current itself. So under the mixed scheme a node whose wires to free nodes carry more conductance than its devices give it goes to ELogic-2 at once, where every member is taken from its charge. Three more changes make the group move as one.

| Change | Why |
|---|---|
| The node's wire partners follow their own rows of the same joint solution until the node's next event, each with an event where it crosses a state on the way, taken on the straight line of its motion | a partner left on its own motion kept the charge the joint motion gave it, and the pair paid for it twice (a 0.05 um wire slowed an XOR2xp5 output by 2.1 ps) |
| A far end that follows its driver keeps that motion when examined, and its crossing does not make the driver solve again | each crossing of each far end made a fresh joint solve, which took most of the time of a path |
| A group with a wire takes backward Euler in place of the trapezoidal rule | the wire's own time constant is a few femtoseconds, and there the trapezoidal rule turns an offset between its ends into the opposite offset, which kept the fanout case's passes from settling |

On INVx1_R into a 2 um wire into INVx1_R (finding R2) ELogic gives 22.09 and 22.64 ps against 22.08 and 22.66 ps from ngspice, and with a 50 um wire 70.64 and 77.76 ps against 70.58 and 77.73 ps (rising and falling, the cases of `tests/test_wire_paths.py` run once from a script that prints them). Wires of a few nanometres, below 0.2 ohm, still stall the group or keep its passes from settling (row W20 of the design review). They fail with an error.

## What is not built

The line-through-origin model is in the tables but the characteriser uses the small-signal model. The tables hand a drain's leakage to body and gate to the device's source. A net with no load gets no wire in ELogic and ngspice, where OpenSTA gives it 0.036 fF.
