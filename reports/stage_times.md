# Stage times of `make test`

Wall-clock span of each test module (stage) in one `make test` run with `-n 8` on an 8-core machine (or `-n 2` where a row says 2 cores); stages overlap. Printed by every run (tests/conftest.py) and written to `build/stage_times.csv`; this table is updated by hand on each landing so growth is visible.

| landing | stage | starts s | lasts s |
|---|---|---|---|
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_seu | 0.0 | 580.8 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_libcheck | 284.7 | 1907.7 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_block | 581.4 | 148.8 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_cdl | 684.3 | 0.7 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_cells | 685.1 | 32.6 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_char | 701.6 | 1022.7 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_char_seq | 1279.1 | 897.2 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_ci | 1733.2 | 1.4 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_checks | 1733.2 | 0.0 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_compose | 1734.7 | 55.7 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_datasheet | 1749.6 | 201.3 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_figcheck | 1753.1 | 33.4 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_hardening_deck | 1782.6 | 10.5 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_latch_function | 1788.9 | 23.9 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_pincap | 1799.3 | 32.0 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_route_metal3 | 1831.3 | 38.7 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_rules | 1831.3 | 38.7 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_place | 1831.3 | 2.2 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_spec | 1831.3 | 0.1 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | test_template | 1831.5 | 0.5 |
| 2026-12-17 (77dea60, issue 17 landing: the independent checks on every cell at both corners; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 688 passed, 0 failed, 2196 s pytest, 36.9 min) | all (pytest) | 0 | 2192.4 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_seu | 0.0 | 600.3 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_libcheck | 265.2 | 2188.4 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_block | 562.0 | 178.6 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_cdl | 678.6 | 62.0 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_cells | 678.9 | 32.7 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_char | 689.6 | 1200.7 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_char_seq | 1397.9 | 1077.9 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_checks | 1890.3 | 0.1 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_ci | 1890.4 | 0.8 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_compose | 1890.7 | 40.3 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_datasheet | 1895.8 | 40.3 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_figcheck | 1898.9 | 30.4 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_hardening_deck | 1924.4 | 10.4 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_latch_function | 1931.6 | 34.4 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_pincap | 1938.1 | 33.4 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_route_metal3 | 1971.5 | 42.5 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_rules | 1971.5 | 42.5 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_place | 1971.5 | 3.3 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_spec | 1971.5 | 0.2 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | test_template | 1971.7 | 0.5 |
| 2026-12-17 (bfba8e8, issue 17: the independent checks on every cell at both corners, one test at a time per worker; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 687 passed, 1 failed (tests/test_ci.py counted brackets in reports/unmet.md's printed rows; it reads the keys at the line ends now), 2479 s pytest, 41.6 min) | all (pytest) | 0 | 2475.8 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_libcheck | 0.0 | 3646.3 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_seu | 0.0 | 1825.0 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_block | 0.0 | 445.3 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_cdl | 0.0 | 348.8 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_cells | 0.5 | 266.6 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_char | 267.2 | 3379.8 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_char_seq | 506.1 | 1294.4 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_ci | 1157.7 | 1.7 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_checks | 1157.7 | 0.0 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_compose | 1159.5 | 21.8 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_datasheet | 1181.2 | 4.2 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_figcheck | 1185.4 | 127.5 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_hardening_deck | 1312.9 | 16.3 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_latch_function | 1329.2 | 106.9 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_pincap | 1436.0 | 38.4 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_route_metal3 | 1474.4 | 45.6 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_place | 1474.4 | 3.2 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_rules | 1474.5 | 45.5 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_spec | 1474.5 | 0.2 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | test_template | 1474.7 | 0.9 |
| 2026-12-17 (39e74fd, issue 17: the independent Liberty check on every cell at both corners, the figure check; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 686 passed, 2 failed (the setup-tolerance cases at 1.3 t, since listed in reports/unmet.md), 3651 s pytest, 61.2 min: the flip-flop's two corners waited on one lock, and tests queued behind a waiting worker) | all (pytest) | 0 | 3646.9 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_cells | 0.0 | 307.2 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_cdl | 0.0 | 377.0 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_block | 0.0 | 447.7 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_seu | 0.0 | 2515.1 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_char | 0.0 | 1757.7 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_char_seq | 591.6 | 1167.9 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_ci | 1188.4 | 2.2 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_compose | 1190.6 | 30.5 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_datasheet | 1221.1 | 6.2 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_hardening_deck | 1227.3 | 18.7 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_latch_function | 1245.9 | 107.1 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_pincap | 1353.0 | 147.5 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_place | 1500.5 | 2.8 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_route_metal3 | 1503.3 | 87.0 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_checks | 1521.1 | 0.0 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_rules | 1521.1 | 69.2 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_spec | 1521.2 | 0.2 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | test_template | 1521.3 | 1.2 |
| 2026-12-17 (d876fe1, issues 15, 16 and 17 items 1, 2, 4; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with one helper's ngspice runs: 512 passed, 2519 s pytest, about 46 min with the venv; the upset sweeps are the long pole: the damaged flip-flop's sweep waits for the real one) | all (pytest) | 0 | 2515.1 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_seu | 0.0 | 2668.0 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_char | 0.0 | 2271.2 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_cdl | 0.0 | 544.7 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_cells | 0.0 | 464.6 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_block | 0.0 | 603.3 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_char_seq | 914.5 | 1339.4 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_checks | 1943.6 | 0.0 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_ci | 1943.6 | 310.5 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_compose | 1943.7 | 310.5 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_datasheet | 1946.1 | 37.0 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_hardening_deck | 1952.4 | 25.3 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_latch_function | 1977.6 | 175.0 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_pincap | 2096.1 | 69.1 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_place | 2165.2 | 3.5 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_route_metal3 | 2165.2 | 63.3 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_rules | 2165.3 | 63.2 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_spec | 2165.4 | 0.3 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | test_template | 2165.7 | 1.5 |
| 2026-12-17 (af929d8, issues 15 and 16: flip-flop CLK stage, the spec, gates at their limits; `.ci/run` on a fresh clone, empty HOME, 8 cores shared with a characterization run, an upset sweep and five helpers' tests: 496 passed, 2 failed (the antenna cell's device-free VDD under the new port rule, fixed in the next commits), 2672 s pytest, 44.5 min) | all (pytest) | 0 | 2668.0 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_seu | 0.0 | 2328.1 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_cells | 0.0 | 270.4 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_cdl | 0.0 | 467.6 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_block | 0.0 | 508.3 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_char | 0.0 | 1985.2 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_char_seq | 885.2 | 1085.2 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_checks | 1433.5 | 0.0 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_ci | 1433.5 | 2.0 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_compose | 1435.5 | 44.3 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_datasheet | 1479.8 | 42.0 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_hardening_deck | 1482.4 | 17.5 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_latch_function | 1499.9 | 494.3 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_pincap | 1637.7 | 95.0 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_place | 1732.7 | 7.5 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_route_metal3 | 1732.9 | 134.1 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_rules | 1740.3 | 0.2 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | test_template | 1740.5 | 2.2 |
| 2026-12-17 (7313870, issue 15: flip-flop from two latches, four rows; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 402 passed, 1 failed (a test that damaged the flip-flop's Q limit, which the new Q meets: moved to tuf_nor3_1 in the next commit), 2331 s pytest, 39.3 min) | all (pytest) | 0 | 2328.1 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_seu | 0.0 | 1093.1 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_cdl | 0.0 | 264.9 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_cells | 0.0 | 150.2 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_block | 0.0 | 307.6 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_char | 0.0 | 1076.6 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_char_seq | 533.5 | 537.3 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_checks | 807.7 | 0.0 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_ci | 807.8 | 1.6 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_compose | 809.3 | 31.0 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_datasheet | 840.3 | 4.4 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_hardening_deck | 844.7 | 13.5 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_latch_function | 858.2 | 234.8 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_pincap | 912.5 | 34.8 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_place | 947.3 | 3.5 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_route_metal3 | 947.3 | 49.9 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_rules | 950.8 | 0.1 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | test_template | 950.9 | 1.0 |
| 2026-12-16 (98502bf, the landing: upset sweeps collected first; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1096 s pytest, 18.6 min with the venv) | all (pytest) | 0 | 1093.1 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_cells | 0.0 | 158.4 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_char | 0.0 | 1089.0 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_cdl | 0.0 | 276.8 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_block | 0.0 | 276.8 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_char_seq | 342.9 | 828.3 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_checks | 794.6 | 0.0 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_ci | 794.6 | 1.6 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_compose | 796.2 | 34.4 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_datasheet | 830.6 | 5.3 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_hardening_deck | 835.8 | 14.9 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_latch_function | 850.7 | 182.4 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_pincap | 1033.1 | 22.7 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_place | 1055.8 | 3.5 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_route_metal3 | 1059.3 | 75.1 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_rules | 1059.3 | 0.1 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_seu | 1059.4 | 269.3 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | test_template | 1155.3 | 0.9 |
| 2026-12-16 (bfe38a7, issue 14: rebuilt latch, long hold, pin caps in every state; `.ci/run` on a fresh clone, empty HOME, 8 cores, alone: 399 passed, 1346 s pytest) | all (pytest) | 0 | 1328.6 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_char | 0.0 | 4418.8 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_block | 0.0 | 552.6 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_cdl | 552.6 | 0.6 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_cells | 553.2 | 25.5 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_char_seq | 4378.1 | 294.0 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_compose | 4418.8 | 34.9 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_datasheet | 4453.8 | 5.5 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_hardening_deck | 4459.3 | 15.4 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_latch_function | 4474.7 | 90.2 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_place | 4564.9 | 4.8 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_route_metal3 | 4569.7 | 60.2 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_rules | 4629.9 | 0.1 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_seu | 4630.0 | 238.9 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_checks | 4672.1 | 0.0 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_ci | 4672.1 | 0.6 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | test_template | 4864.0 | 1.4 |
| 2026-12-16 (e99e2e9, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone; a 6-worker run beside it for its first 28 min) | all (pytest, 2 workers; 160.8 CPU-min; .ci/run with the venv 81.7 min; 367 passed, 2 xfailed) | 0 | 4868.9 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_cells | 0.0 | 202.3 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_block | 0.0 | 378.3 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_char | 0.0 | 1296.9 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_cdl | 0.0 | 0.6 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_char_seq | 507.9 | 964.8 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_ci | 1226.2 | 55.7 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_compose | 1227.3 | 25.4 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_datasheet | 1252.8 | 321.4 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_checks | 1281.9 | 0.0 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_hardening_deck | 1282.8 | 293.6 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_latch_function | 1294.3 | 147.1 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_place | 1370.0 | 7.3 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_route_metal3 | 1377.4 | 96.1 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_rules | 1396.6 | 76.8 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_seu | 1396.7 | 192.6 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | test_template | 1520.7 | 1.5 |
| 2026-12-16 (7a5ce37, four new gates; 8 workers) | all (pytest, 8 workers; 185.4 CPU-min; 1 failure: test_datasheet still expected 'not yet measured', fixed in 074d51f) | 0 | 1589.4 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_block | 0.0 | 332.9 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_cdl | 0.0 | 333.1 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_cells | 0.0 | 230.8 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_char | 0.0 | 1475.8 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_char_seq | 1241.0 | 325.6 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_checks | 1316.5 | 0.0 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_ci | 1316.5 | 0.8 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_compose | 1317.3 | 35.8 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_datasheet | 1353.1 | 5.3 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_hardening_deck | 1358.5 | 16.0 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_latch_function | 1374.5 | 93.7 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_place | 1457.3 | 11.0 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_route_metal3 | 1462.7 | 82.5 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_rules | 1468.3 | 0.1 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_seu | 1468.4 | 171.0 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | test_template | 1566.3 | 8.3 |
| 2026-12-16 (e99e2e9, four new gates, datasheet test on the shared build; `taskset -c 2-7 make test`, 6 workers, beside the 2-core run) | all (pytest, 6 workers; 145.6 CPU-min; 367 passed, 2 xfailed) | 0 | 1639.4 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_cdl | 0.0 | 0.9 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_block | 0.0 | 476.8 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_char | 0.0 | 1474.6 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_cells | 0.0 | 290.9 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_char_seq | 421.4 | 1052.8 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_ci | 1417.3 | 29.8 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_compose | 1418.4 | 55.3 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_checks | 1447.1 | 0.0 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_datasheet | 1447.1 | 197.0 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_hardening_deck | 1454.6 | 192.5 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_latch_function | 1473.2 | 106.9 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_place | 1486.0 | 8.8 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_route_metal3 | 1486.1 | 129.5 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_rules | 1494.8 | 120.7 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_seu | 1495.0 | 299.8 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | test_template | 1682.5 | 2.0 |
| 2026-12-16 (90863ba, the landing: max_capacitance from the tables) | all (pytest, 8 workers; 198.9 CPU-min) | 0 | 1794.8 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_block | 0.0 | 535.9 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_cells | 0.0 | 566.0 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_char | 350.3 | 3029.8 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_cdl | 535.9 | 0.6 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_char_seq | 3352.4 | 441.1 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_checks | 3466.6 | 0.0 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_ci | 3466.6 | 1.1 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_compose | 3467.7 | 25.9 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_datasheet | 3493.6 | 295.4 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_hardening_deck | 3789.0 | 15.3 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_latch_function | 3793.5 | 64.7 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_place | 3819.6 | 5.1 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_route_metal3 | 3824.7 | 92.7 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_rules | 3858.2 | 59.2 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_seu | 3858.3 | 533.4 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | test_template | 4262.4 | 1.3 |
| 2026-12-16 (08df84e, 2 cores: `taskset -c 0,1 .ci/run` on a fresh clone) | all (pytest, 2 workers; 134.6 CPU-min; .ci/run with the venv 73.7 min) | 0 | 4391.7 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_char | 0.0 | 1444.7 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_cells | 0.0 | 219.4 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_cdl | 0.0 | 0.7 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_block | 0.0 | 376.4 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_char_seq | 308.2 | 1142.5 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_checks | 1056.6 | 0.0 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_ci | 1056.6 | 1.1 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_compose | 1056.7 | 28.1 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_datasheet | 1057.7 | 338.9 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_hardening_deck | 1258.3 | 146.0 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_latch_function | 1273.0 | 164.6 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_place | 1412.8 | 38.0 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_route_metal3 | 1412.8 | 126.3 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_rules | 1420.8 | 3.9 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_seu | 1420.9 | 224.4 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | test_template | 1506.7 | 1.2 |
| 2026-12-16 (02291bd, CI fixes: nice ngspice, damaged-FF walk) | all (pytest, 8 workers; 174.9 CPU-min; two of my ngspice runs beside it for 25 min) | 0 | 1645.3 |
| 2026-12-16 (flip-flop, spare cell, block with state) | all (pytest, 8 workers, a helper's char tests running beside it) | 0 | 2378.6 |
| 2026-12-16 (upsets) | test_char | 0.0 | 79.2 |
| 2026-12-16 (upsets) | test_block | 0.0 | 57.4 |
| 2026-12-16 (upsets) | test_cells | 0.0 | 40.8 |
| 2026-12-16 (upsets) | test_cdl | 0.0 | 57.5 |
| 2026-12-16 (upsets) | test_checks | 59.1 | 0.0 |
| 2026-12-16 (upsets) | test_ci | 59.1 | 0.5 |
| 2026-12-16 (upsets) | test_datasheet | 59.6 | 1.7 |
| 2026-12-16 (upsets) | test_hardening_deck | 60.9 | 6.1 |
| 2026-12-16 (upsets) | test_latch_function | 65.0 | 11.3 |
| 2026-12-16 (upsets) | test_place | 71.7 | 7.4 |
| 2026-12-16 (upsets) | test_rules | 71.9 | 4.0 |
| 2026-12-16 (upsets) | test_seu | 72.0 | 81.0 |
| 2026-12-16 (upsets) | test_template | 78.1 | 0.9 |
| 2026-12-16 (upsets) | all (pytest) | 0 | 155.0 |
| 2026-12-16 (Metal3 router) | test_block | 0.0 | 78.0 |
| 2026-12-16 (Metal3 router) | test_cells | 0.0 | 54.2 |
| 2026-12-16 (Metal3 router) | test_cdl | 0.0 | 78.1 |
| 2026-12-16 (Metal3 router) | test_char | 0.0 | 105.9 |
| 2026-12-16 (Metal3 router) | test_checks | 77.2 | 0.8 |
| 2026-12-16 (Metal3 router) | test_ci | 77.2 | 0.6 |
| 2026-12-16 (Metal3 router) | test_datasheet | 77.8 | 1.9 |
| 2026-12-16 (Metal3 router) | test_hardening_deck | 78.1 | 5.5 |
| 2026-12-16 (Metal3 router) | test_latch_function | 80.3 | 11.1 |
| 2026-12-16 (Metal3 router) | test_place | 86.4 | 18.8 |
| 2026-12-16 (Metal3 router) | test_rules | 89.2 | 0.1 |
| 2026-12-16 (Metal3 router) | test_seu | 89.4 | 99.4 |
| 2026-12-16 (Metal3 router) | test_route_metal3 | 90.0 | 33.0 |
| 2026-12-16 (Metal3 router) | test_template | 105.5 | 67.8 |
| 2026-12-16 (Metal3 router) | all (pytest) | 0 | 188.8 |

Fresh clone, `.ci/run` with venv creation: 81 s before characterization landed; 122 s with characterization, datasheets and the block; 174 s with the latch benches and upset sweeps (2026-12-16, 8 cores; 11.6 CPU-minutes, so about 6-7 min on 2 cores); 211 s with the Metal3 router tests (240 tests, 13.9 CPU-minutes: about 7-8 min on 2 cores).
| 2026-12-16 (latch composed) | test_block | 0.0 | 207.0 |
| 2026-12-16 (latch composed) | test_char | 0.0 | 324.2 |
| 2026-12-16 (latch composed) | test_cdl | 0.0 | 207.2 |
| 2026-12-16 (latch composed) | test_cells | 0.0 | 175.2 |
| 2026-12-16 (latch composed) | test_checks | 204.7 | 0.0 |
| 2026-12-16 (latch composed) | test_ci | 204.7 | 1.0 |
| 2026-12-16 (latch composed) | test_compose | 204.8 | 12.0 |
| 2026-12-16 (latch composed) | test_datasheet | 205.7 | 99.5 |
| 2026-12-16 (latch composed) | test_hardening_deck | 207.6 | 97.2 |
| 2026-12-16 (latch composed) | test_latch_function | 213.7 | 99.3 |
| 2026-12-16 (latch composed) | test_place | 223.0 | 6.2 |
| 2026-12-16 (latch composed) | test_route_metal3 | 227.7 | 85.6 |
| 2026-12-16 (latch composed) | test_rules | 229.2 | 37.6 |
| 2026-12-16 (latch composed) | test_seu | 229.3 | 196.3 |
| 2026-12-16 (latch composed) | test_template | 305.8 | 18.5 |
| 2026-12-16 (latch composed) | all (pytest) | 0 | 428.6 |
