# Figures not yet met

One list for the whole project; `.ci/run` prints it. A figure leaves this table when it is met and tested.

| figure | wanted | measured | issue |
|---|---|---|---|
| zith_th23_1 width | ≤ 13 sites | 16 sites (rows tried and proved unroutable: 12 of 12 at 13 sites, 8 of 12 at 14, 2 of 4 at 15) | 5 |
| zith_th23_1 generation time on one core (`make bench`) | < 60 s | 455 s wall, 1.87 M solver conflicts (428 s in the solver): the first route leaves pin A out of some Metal2 tracks' reach, so the search runs again at its width (16 sites) with a via landing on A (zith.pcell.access) | 5 |
