# Figures not yet met

One list for the whole project; `.ci/run` prints it. A figure leaves this table when it is met and tested.

| figure | wanted | measured | issue |
|---|---|---|---|
| zith_th23_1 width | ≤ 13 sites | 16 sites (rows tried and proved unroutable: 12 of 12 at 13 sites, 8 of 12 at 14, 2 of 4 at 15) | 5 |
| zith_th23_1 generation time on one core (`make bench`) | < 60 s | 455 s wall, 1.87 M solver conflicts (428 s in the solver): the first route leaves pin A out of some Metal2 tracks' reach, so the search runs again at its width (16 sites) with a via landing on A (zith.pcell.access) | 5 |
| characterisation cost per cell and corner (mean of the four cells at tt 27 °C and ss 125 °C: ngspice, the extraction's share and the characteriser's own Python; `python -m zith.char.bench --processes 4`, commit 47a0995, 8-core machine) | ≤ 30 core-s (spec/char.json cost_goal_core_s) | 43.8 core-s (zith_th22_1 22, zith_th22n_1 36, zith_a32oi_1 57, zith_th23_1 59; about 250 before): every time step costs about 3 Newton iterations of 10-20 PSP devices, an edge 60-110 steps at the accuracy the finer-step check asks, and zith_a32oi_1 has 114 hidden edges at 7 slews | 14 |
| whole CI for 24 cells on 2 cores (`make cost`'s projection from `.ci/run` on 8 cores at commit e06eaff) | ≤ 60 min | 234 min: per cell the layout generator (mean 102 core-s, zith_th23_1 349), DRC (153), the Liberty stage (255: both default corners afresh, the finer-step check, the independent bench), views (146), extraction and vectors (130) and hold (100) | 14 |
