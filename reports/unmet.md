# Figures not yet met

The one list (DEVELOPERS: a figure not yet met stays here; `.ci/run` prints it at its end; no
release is cut while it holds a row).  `tufrad/unmet.py` reads it; a gate whose figure is missed
looks its key up here (tests/test_seu.py for the upset claims) and fails if the figure is met
while the row stays.  Measured values: reports/upset.md (extracted netlists, `make seu`).

| key | figure | target | measured | cell |
|---|---|---|---|---|
| upset:tuf_dfhr_1:master:typ | upset claims, master hold (CLK = 1), typ | every tolerable pair survives 100 fC per node, output held to the end of the long hold | PENDING | tuf_dfhr_1 |
| upset:tuf_dfhr_1:master:slow | upset claims, master hold (CLK = 1), slow | every tolerable pair survives 100 fC per node, output held to the end of the long hold | PENDING | tuf_dfhr_1 |
