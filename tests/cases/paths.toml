# Path cases. Files are named relative to this directory. A case with a script is mapped by running Yosys from
# the repository root, with the caller adding the JSON output:
#   yosys -p "script tests/cases/adder.ys; write_json OUT"
# A case without a script is a structural netlist over the written library, read as it stands.
#
# slew_ps is the ramp on every primary input, and loads_ff the load on each output bit in fF. search_case
# holds the case values of the search test, and comparison_case those under which every comparison of the
# case is made. judge_opensta is false where OpenSTA's figures are shown and not judged. A comparison names
# the endpoint and its edge, and names a start only where it has "from". Each edge pair is timed with both start
# edges and both endpoint edges, by OpenSTA without case analysis and by ngspice over every side vector of the
# pair. cells lists every cell kind the mapped netlist holds, with its count.

[[case]]
name = "adder"
netlist = "adder.v"
script = "adder.ys"
top = "adder"
slew_ps = 20
loads_ff = { "s[0]" = 1.44, "s[1]" = 1.44, "s[2]" = 1.44, "s[3]" = 1.44, co = 1.44 }
search_case = {}
comparison_case = {}
judge_opensta = true
cells = { FAx1_ASAP7_75t_R = 4, INVx1_ASAP7_75t_R = 6 }
# ci to s[2] runs CON of bit 1 into CI of bit 2 and through its CON to SN arc (finding R3)
comparisons = [
  { from = "ci", to = "co", edge = "rise" },
  { from = "ci", to = "co", edge = "fall" },
  { from = "ci", to = "s[2]", edge = "rise" },
  { from = "ci", to = "s[2]", edge = "fall" },
  { to = "s[3]", edge = "rise" },
  { to = "s[3]", edge = "fall" },
]
edge_pairs = [
  { from = "a[0]", to = "s[0]" },
  { from = "ci", to = "s[0]" },
]

[[case]]
name = "parity"
netlist = "parity.v"
script = "parity.ys"
top = "parity"
slew_ps = 20
loads_ff = { y = 1.44 }
search_case = {}
comparison_case = {}
judge_opensta = true
cells = { XOR2xp5_ASAP7_75t_R = 7 }
comparisons = [
  { to = "y", edge = "rise" },
  { to = "y", edge = "fall" },
]
edge_pairs = [
  { from = "x[1]", to = "y" },
  { from = "x[5]", to = "y" },
]

# The search reports a to y without case values and drops it under s=1.
[[case]]
name = "false_path"
netlist = "false_path.v"
top = "false_path"
slew_ps = 20
loads_ff = { y = 1.44 }
search_case = {}
comparison_case = { s = 1 }
false_paths = [{ from = "a", to = "y", case = { s = 1 } }]
judge_opensta = true
cells = { NAND2xp5_ASAP7_75t_R = 4, INVx1_ASAP7_75t_R = 1 }
comparisons = [
  { from = "b", to = "y", edge = "rise" },
  { from = "b", to = "y", edge = "fall" },
]

# OpenSTA's figures are reported beside this case and not judged (finding P7).
[[case]]
name = "fanout"
netlist = "fanout.v"
top = "fanout"
slew_ps = 20
loads_ff = { y0 = 0.72, y1 = 0.72, y2 = 0.72 }
search_case = {}
comparison_case = {}
judge_opensta = false
cells = { INVx1_ASAP7_75t_R = 4 }
comparisons = [
  { from = "a", to = "y0", edge = "rise" },
  { from = "a", to = "y0", edge = "fall" },
]

# Mapped from RTL with a constant carry-in, an unread sum and an output with no load, and flavours set per
# instance after mapping. The comparisons hold the internal net carry at 1, with a = 1 to set it in ngspice, which
# moves the slowest path to y from b through both bits to c or d through the high bit alone.
[[case]]
name = "mixed_carry"
netlist = "mixed_carry.v"
script = "mixed_carry.ys"
top = "mixed_carry"
slew_ps = 20
loads_ff = { y = 1.44, z = 0 }
search_case = {}
comparison_case = { carry = 1, a = 1 }
judge_opensta = true
cells = { FAx1_ASAP7_75t_R = 1, FAx1_ASAP7_75t_L = 1, INVx1_ASAP7_75t_R = 3, NAND2xp5_ASAP7_75t_SL = 1 }
flavours = { low = "R", high = "L", inverter0 = "R", inverter1 = "R", inverter2 = "R", nand0 = "SL" }
comparisons = [
  { to = "y", edge = "rise" },
  { to = "y", edge = "fall" },
  { to = "z", edge = "rise" },
]
