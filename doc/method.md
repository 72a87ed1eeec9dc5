# The ELogic engine as built

This note says how `src/novolt/elogic/engine.py` carries out ELogic-1 of "An Accurate Delay Modeling Technique for Switch-Level Timing Verification", section 1 ("ELogic Modeling"), and where it goes beyond the paper.

## Nodes, states and charge

Every node that is no supply and no input is free. A free node holds one voltage state at a time and may only step to an adjacent one. The state set is any sorted array that holds 0 and VDD, and the default runs from -0.15 to 0.85 V in 10 mV. A node counts as being in state k while its voltage lies between the midpoints below and above V_k, so a state is entered where the waveform crosses the midpoint. Inputs are quantised by the same rule, and a node's stored waveform is the list of those midpoint crossings.

Each node keeps the charge that its devices have delivered. Its charge as a function of its own voltage, with every other node held at its state, is the sum of the device terminal charges from the tables, its grounded capacitance and its coupling capacitors. A step of a neighbour moves that function, which is how coupling from a fast input pushes the output past the rail before it turns. The charge between the two band edges, divided by the band's width, is C_N.

## A step

The devices on the node give the Norton pair G_N and I_N with every other node at its state, and the node's current at its state is I_N - V_N G_N. The paper takes the time to the next state as C_N dV over that current, a first-order step. We solve the same RC network of its Figure 3 exactly inside the band instead: the node relaxes towards I_N / G_N with time constant C_N / G_N, and the time to the band edge is the logarithm of the two distances to that equilibrium. A node whose equilibrium lies inside its band relaxes towards it and makes no event. When a neighbour steps first, the charge already delivered is kept and the time is computed again (fanout adjustment), and every node next to a step is examined again (activation of latent nodes).

## Two guards that the paper does not need

A stack node and the output of AOI21xp5 can each sit on a band edge and push the other across it, so that the pair trades steps forever without time passing. A step back over the edge a node has just crossed therefore needs 1% of a band more, and it never happens at the instant of the crossing. A node that steps back and forth six times with nothing else moving rests until an input or a neighbour makes real progress. Neither guard moves a delay of INVx1 by more than the printed digits of the unseen-point report.

## Start and end

The run starts from the DC operating point of the cell with the inputs at their first levels. ELogic settles the nodes from half VDD, and a damped Newton solve on the same tables finishes the job. The run ends when no event is left, and a limit on the count of events turns a run that never settles into an error. A node that cannot reach its next state is a stall: the run ends normally, and a threshold it never crossed gives an infinite delay, which the characteriser refuses to write into a table.

## What is not built

ELogic-2, the mixed scheme and stage tracing are not built yet. The whole cell is one stage. The line-through-origin model is in the tables but the characteriser uses the small-signal model.
