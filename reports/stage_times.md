# Stage times of `make test`

Wall-clock span of each test module (stage) in one `make test` run with `-n 8` on an 8-core machine; stages overlap. Printed by every run (tests/conftest.py) and written to `build/stage_times.csv`; this table is updated by hand on each landing so growth is visible.

| landing | stage | starts s | lasts s |
|---|---|---|---|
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
