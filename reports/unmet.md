# Figures not yet met

The one list (DEVELOPERS: a figure not yet met stays here; `.ci/run` prints it at its end; no
release is cut while it holds a row).  `tufrad/unmet.py` reads it; a gate whose figure is missed
looks its key up here (tests/test_seu.py for the upset claims) and fails if the figure is met
while the row stays.  Measured values: reports/upset.md (extracted netlists, `make seu`: critical charge per node where the pair upsets below 100 fC), reports/characterization.md.

| key | figure | target | measured | cell |
|---|---|---|---|---|
| upset:tuf_dfhr_1:master:typ | upset claims, master hold (CLK = 1), typ | every tolerable pair survives 100 fC per node, output held through the 100 ms long hold | stored state lost (master DICE flipped, Q right at the end): <N1, N2>, <N1, N1b> (stored 0), <N1, N2>, <N1, N2b> (stored 1); Q upset through TG6 (the master's N1 wired to Q while the slave is transparent): <N2, N2b> 55.7 fC (stored 0), <N1b, N2> 58.2 fC (stored 1) | tuf_dfhr_1 |
| upset:tuf_dfhr_1:master:slow | upset claims, master hold (CLK = 1), slow | every tolerable pair survives 100 fC per node, output held through the 100 ms long hold | stored state lost: <N1, N2>, <N1, N1b>, <N1, N3> (stored 0), <N1, N2>, <N1, N2b> (stored 1); Q upset through TG6: <N2, N2b> 48.4 fC (stored 0), <N1b, N2> 48.9 fC (stored 1) | tuf_dfhr_1 |
| upset:tuf_dfhr_1:slave:typ | upset claims, slave hold (CLK = 0), typ | every tolerable pair survives 100 fC per node, output held through the 100 ms long hold | lost in the long hold (the slave's C-element output Q and N6 float after a DICE double upset, as the latch's did before issue 14): <N4, N5> 63.5, <N4, N4b> 48.9, <N4b, N5b> 93.7, <N5, N5b> 60.8 fC (stored 0); <N4, N5> 60.1, <N4, N5b> 43.4, <N4b, N5> 60.1, <N4b, N5b> 89.7 fC (stored 1) | tuf_dfhr_1 |
| upset:tuf_dfhr_1:slave:slow | upset claims, slave hold (CLK = 0), slow | every tolerable pair survives 100 fC per node, output held through the 100 ms long hold | lost in the long hold: <N4, N4b> 44.4, <N4b, N5b> 83.2, <N5, N5b> 55.1 fC (stored 0); <N4, N5> 52.8, <N4, N5b> 88.8, <N4b, N5> 57.6, <N4b, N5b> 87.8 fC (stored 1) | tuf_dfhr_1 |
| delay:tuf_dlhr_1:gate_to_q | GATE -> Q, input 0.2 ns, load 0.02 pF (reports/characterization.md) | no slower than the latch before issue 14: 322 / 175 ps typ, 456 / 237 ps slow (rise / fall; issue 14's wish) | 683 / 716 ps typ, 990 / 1115 ps slow: GATE now passes a two-inverter clock buffer and Q an output inverter | tuf_dlhr_1 |
| fo4:tuf_inv_1:typ | inverter FO4, typ (reports/characterization.md) | no worse than 142 ps (the public 3.3 V library's inverter FO4 on its own bench) | 162.8 ps (its inverter measures 219 ps in our harness) | tuf_inv_1 |
| area:tuf_dfhr_1 | flip-flop area (reports/cells.md) | at most 1.5x the public 3.3 V dfrbp_1: 236.6 um^2 (issue 15's goal) | 309.66 um^2, 1.96x: four rows of 32 sites (two latches of 145 um^2 each, a buffer per latch; docs/hardening.md) | tuf_dfhr_1 |
