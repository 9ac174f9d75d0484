# Stage times of `make test`

Wall-clock span of each test module (stage) in one `make test` run with `-n 8` on an 8-core machine; stages overlap. Printed by every run (tests/conftest.py) and written to `build/stage_times.csv`; this table is updated by hand on each landing so growth is visible.

| landing | stage | starts s | lasts s |
|---|---|---|---|
| 2026-12-16 | test_cells | 0.0 | 54.7 |
| 2026-12-16 | test_cdl | 0.0 | 0.3 |
| 2026-12-16 | test_char | 0.0 | 115.7 |
| 2026-12-16 | test_checks | 65.7 | 0.1 |
| 2026-12-16 | test_ci | 65.7 | 0.6 |
| 2026-12-16 | test_datasheet | 65.8 | 1.6 |
| 2026-12-16 | test_hardening_deck | 67.2 | 3.9 |
| 2026-12-16 | test_place | 69.2 | 5.7 |
| 2026-12-16 | test_rules | 69.2 | 0.1 |
| 2026-12-16 | test_template | 69.3 | 0.6 |
| 2026-12-16 | all (make test) | 0 | 118.2 |

A fresh clone (venv creation included) ran `.ci/run` in 81 s on 2026-12-16 before characterization landed.
