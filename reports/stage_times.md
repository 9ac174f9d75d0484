# Stage times of `make test`

Wall-clock span of each test module (stage) in one `make test` run with `-n 8` on an 8-core machine; stages overlap. Printed by every run (tests/conftest.py) and written to `build/stage_times.csv`; this table is updated by hand on each landing so growth is visible.

| landing | stage | starts s | lasts s |
|---|---|---|---|
| 2026-12-16 (block) | test_block | 0.0 | 69.1 |
| 2026-12-16 (block) | test_cdl | 0.0 | 69.1 |
| 2026-12-16 (block) | test_char | 0.0 | 99.4 |
| 2026-12-16 (block) | test_cells | 0.0 | 45.2 |
| 2026-12-16 (block) | test_checks | 73.5 | 0.9 |
| 2026-12-16 (block) | test_ci | 73.5 | 1.2 |
| 2026-12-16 (block) | test_datasheet | 74.4 | 3.3 |
| 2026-12-16 (block) | test_hardening_deck | 76.4 | 7.2 |
| 2026-12-16 (block) | test_place | 83.2 | 15.3 |
| 2026-12-16 (block) | test_rules | 83.2 | 0.1 |
| 2026-12-16 (block) | test_template | 83.3 | 4.0 |
| 2026-12-16 (block) | all (pytest) | 0 | 101.8 |

Fresh clone, `.ci/run` with venv creation: 81 s before characterization landed, 122 s with characterization, datasheets and the block (2026-12-16).
