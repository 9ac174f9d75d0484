# Figures not yet met

The one list (DEVELOPERS: a figure not yet met stays here; `.ci/run` prints it at its end; no
release is cut while it holds a row).  `tufrad/unmet.py` reads it; a gate whose figure is missed
looks its key up here (tests/test_seu.py for the upset claims) and fails if the figure is met
while the row stays.  Measured values: reports/upset.md (extracted netlists, `make seu`: critical charge per node where the pair upsets below 100 fC), reports/characterization.md.

| key | figure | target | measured | cell |
|---|---|---|---|---|
| upset:tuf_dfhr_1:master:slow | upset claims, master hold (CLK = 1), slow | every tolerable pair survives 100 fC per node; a target with an exposed node (MB, M: the master's output stage, wired to Q through the transparent slave) comes back before CLK falls (1 ns after the strike), output held through the 100 ms long hold | MB, the master's C-element output, is not back 1 ns after 100 fC, so the slave takes what MB shows when CLK falls; not met: MB (stored 1, critical 90.7 fC; stored 0: 100), <N1b, MB>, <N2b, MB> (both stored values, 85.9-90.7 fC), <N1, MB>, <N2, MB>, <N3X, MB>, <MB, M> (stored 1, 80.5-90.7 fC) (with the master's first clock stage at 3/4 of x1; at x1: 80.5-91.7). No unexposed node or pair upsets up to 200 fC; typ meets every claim | tuf_dfhr_1 |
| delay:tuf_dlhr_1:gate_to_q | GATE -> Q, input 0.2 ns, load 0.02 pF (reports/characterization.md) | no slower than the latch before issue 14: 322 / 175 ps typ, 456 / 237 ps slow (rise / fall; issue 14's wish) | 683 / 716 ps typ, 991 / 1115 ps slow: GATE now passes a two-inverter clock buffer and Q an output inverter | tuf_dlhr_1 |
| fo4:tuf_inv_1:typ | inverter FO4, typ (reports/characterization.md) | no worse than 142 ps (the public 3.3 V library's inverter FO4 on its own bench) | 162.8 ps (its inverter measures 219 ps in our harness) | tuf_inv_1 |
| area:tuf_dfhr_1 | flip-flop area (reports/cells.md) | at most 1.5x the public 3.3 V dfrbp_1: 236.6 um^2 (issue 15's goal) | 309.66 um^2, 1.96x: four rows of 32 sites (two latches of 145 um^2 each, a buffer per latch; docs/hardening.md) | tuf_dfhr_1 |
| delay:tuf_dfhr_1:clk_to_q | flip-flop CLK -> Q in the project brief's harness, typ (reports/characterization.md, tufrad/ffbench.py) | faster than the public 3.3 V dfrbp_1 on both edges: 585 / 616 ps (issue 15's goal) | 600 / 586 ps: rise 2.6 % slower, fall faster (before issue 15: 885 / 350) | tuf_dfhr_1 |
| release:leakage_vs_kit_storage | standby leakage per state compared with the kit's sg13g2_dlhq_1 and sg13g2_dfrbp_1 (first release list; a report, not a pass mark) | a table of tuf_dlhr_1 / tuf_dfhr_1 leakage per state beside the kit cells' at typical and hot conditions | not built: reports/characterization.md compares sg13g2_inv_1, sg13g2_tiehi and sg13g2_decap_4 only | tuf_dlhr_1, tuf_dfhr_1 |
| release:ff_reset_scan | reset and scan-enable variants of the hardened flip-flop (next release list) | the cells, signed off and characterized like tuf_dfhr_1 | not built | - |
| release:clock_set_chain | a test chain comparing clock-line transients in latch-based and flip-flop-based shift registers with the same pulse model (next release list) | the paired-copy method of "Comparison of D-flip-flops and D-latches: influence on SET susceptibility of the clock distribution network", Sec. 3 | not built | - |
| release:qcrit_monte_carlo | Monte Carlo spread of critical charge (next release list) | a spread per hardened cell's node and pair | not built | - |
| libcheck:constraint_tolerance:up | the independent check's setup verdict just past its tolerance, pessimistic side (tests/test_libcheck.py test_constraint_tolerance[1.3-False]) | the latch's setup_falling rise_constraint at (0.2, 0.2) written 1.3 t over the boundary the check's own bench finds (t = 15 ps) is flagged pessimistic | not flagged: the bench's search puts the boundary at 92.2 ps, but the check's copy at that value + 0.3 t (window 1 of its copy) fails; the verdict near the push-out boundary depends on the copy by more than 0.6 t (found in the landing's CI; each timing check now runs in a deck of its own and from a written state, which moved the boundary from 86.5 to 92.2 ps and did not close it) | tuf_dlhr_1 |
| libcheck:constraint_tolerance:down | the same, optimistic side (test_constraint_tolerance[-1.3-False]) | written 1.3 t under the boundary is flagged optimistic | not flagged: the check's copy passes at the value + t = the boundary - 0.3 t (window 2 of its copy); see the row above | tuf_dlhr_1 |
