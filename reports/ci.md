# CI on a clean clone

Each row is one run of `bash .ci/run` with CI=true on a fresh clone of main, timed with `time`. The
counts are the ones that run printed: the characterisation's from `udalshift lib`, the checks' from
build/sample/checks/. The copies of that run's reports are reports/sample.md and reports/checks.md.

| date | commit | cores | minutes in all | characterisation | constraints check | paths check | result |
|---|---|---|---|---|---|---|---|
| 2026-12-20 | d10e443 | 8 | 11.3 | 2,977 decks (3,075 analyses), 6.12 min on 8 jobs | 378 decks, 0.83 min | 2 decks, 2.14 min | both signoff runs SIGNOFF PASS, every own check PASS, 522 tests passed |
| 2026-12-20 | 854d5a3 | 2 (taskset -c 0,1) | 31.5 | 2,977 decks (3,075 analyses), 23.76 min on 2 jobs | 378 decks, 3.1 min | 2 decks, 2.26 min | both signoff runs SIGNOFF PASS, every own check PASS, 517 tests passed |
