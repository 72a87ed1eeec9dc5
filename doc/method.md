# The ELogic engine as built

This note says how `src/novolt/elogic/engine.py` carries out ELogic-1 of "An Accurate Delay Modeling Technique for Switch-Level Timing Verification", section 1 ("ELogic Modeling"), and where it goes beyond the paper.

## Nodes, states and charge

Every node that is no supply and no input is free. A free node holds one voltage state at a time and may only step to an adjacent one. The state set is any sorted array that holds 0 and VDD, and the default runs from -0.15 to 0.85 V in 10 mV. A node counts as being in state k while its voltage lies between the midpoints below and above V_k, so a state is entered where the waveform crosses the midpoint. Inputs are quantised by the same rule, and a node's stored waveform is the list of those midpoint crossings.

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

The library uses the exponential rule, which `novolt.characterise.RULE` names, and `novolt arc --rule first-order` times one arc with the paper's step. Which rule the library should use is measured on the unseen points and the state-step curve in the next issue. These are the worst shares of the 5% or 2 ps bound with 10 mV states, over the unseen points and the two grid points of findings R1 and R11. The exponential column is `novolt correlate`. The first-order column ran the same points with the rule changed in the run's own context, since the command has no rule option.

| Cell | exponential | first-order | first-order figures that miss |
|---|---|---|---|
| INVx1 R | 0.14 | 0.48 | 0 of 48 |
| INVx1 L | 0.18 | 0.53 | 0 of 48 |
| INVx1 SL | 0.31 | 0.57 | 0 of 48 |
| AOI21xp5 R | 0.94 | 2.55 | 16 of 240 |
| AOI21xp5 L | 1.60 | 2.79 | 30 of 240 |
| AOI21xp5 SL | 1.20 | 2.56 | 32 of 240 |

The first-order step holds the current of the start of the band through the band. Where the current falls as the node moves, as it does near a rail, the step comes out too short (49.09 against 56.38 ps above). Its worst AOI21xp5 figures, at slow inputs and light loads, are 10 to 14% short of ngspice.

When a neighbour steps first, the charge already delivered is kept and the time is computed again from the new Norton pair (fanout adjustment), and every node next to a step is examined again (activation of latent nodes). The delivered charge follows the rule in force. Under the exponential rule the node relaxes towards its equilibrium. Under the first-order rule it keeps the current it had when it was last examined and stops at its equilibrium. Without that stop a node that rests inside its band drifts through its equilibrium, and NAND2xp5 A to Y and AOI21xp5 A2 to Y then ran past 200000 events at every point we tried.

## Two guards that the paper does not need

A stack node and the output of AOI21xp5 can each sit on a band edge and push the other across it, so that the pair trades steps forever without time passing. A step back over the edge a node has just crossed therefore needs 1% of a band more, and it never happens at the instant of the crossing. A node that steps back and forth six times with nothing else moving rests until an input or a neighbour makes real progress. Both guards apply under both step rules. Under the exponential rule neither moves a delay of INVx1 by more than the printed digits of the unseen-point report.

## Start and end

The run starts from the DC operating point of the cell with the inputs at their first levels. ELogic settles the nodes from half VDD, and a damped Newton solve on the table currents finishes the job. The run ends when no event is left, and a limit on the count of events turns a run that never settles into an error. A node that cannot reach its next state is a stall: the run ends normally, and a threshold it never crossed gives an infinite delay, which the characteriser refuses to write into a table.

## What is not built

ELogic-2, the mixed scheme and stage tracing are not built yet. The whole cell is one stage. The line-through-origin model is in the tables but the characteriser uses the small-signal model.
