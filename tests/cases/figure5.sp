* The circuit fragment of Figure 5 in "An Accurate Delay Modeling Technique for Switch-Level Timing
* Verification", section 2. M1 and M2 lie in parallel between VDD and N1, M3 is switched by IN, and M4
* and M5 lie in parallel between N2 and OUT. Every chain from VDD to OUT holds one of M1 and M2 and one of
* M4 and M5, so each raw stage misses a device that the completed stage must hold.
.subckt FIGURE5 VSS VDD IN A B C D OUT
M1 N1 A VDD VDD pmos_rvt L=20n nfin=2
M2 N1 B VDD VDD pmos_rvt L=20n nfin=2
M3 N2 IN N1 VDD pmos_rvt L=20n nfin=2
M4 OUT C N2 VDD pmos_rvt L=20n nfin=2
M5 OUT D N2 VDD pmos_rvt L=20n nfin=2
.ends FIGURE5
