# Fixed-gate table inputs

values.csv holds made-up figures of the three columns at tt, ss_hot and ff_cold and at codes 1 and 7, and make_fixed_gate_cases.tcl (one folder up) writes from it the run folders that stand in for those of `make fixed-gate`, one for each bench, point and column, with the figures in run.log or, for the settling, in post.log. The worst of some columns lies at the first corner (the fixed gate's reset-loop margin and settling at tt) and of others at the last (the replica's reset-loop margin and every hold-loop margin at ff_cold). Two pairs would come out wrong in a comparison as text: the R_Z = 0 settling of 9.5 and 10.25 us at code 1, and its reset-loop margin of 100.5 and 9.75 deg at code 7. corners.toml names the three corners in the table's order, and expected_table.rst and expected.csv are what the table script must write from runs_good.

| Folder | Change from runs_good |
|---|---|
| runs_missing | no R_Z = 0 reset-loop margin anywhere, the deck's cause in its place, no R_Z = 0 settling at ss_hot code 7 with the settling script's cause, and the fixed gate's R_Z·gm6 run at ff_cold code 7 left out |
| runs_garbled | the replica's settling at ss_hot code 7 written as nan, alone |
| runs_unnamed | a run folder without its code, alone |
| runs_twice | the fixed gate's hold-loop margin printed twice at tt code 1, alone |
| runs_outside | a run at ss_cold, which corners.toml does not name, alone |
| runs_no_replica | without the R_Z·gm6 bench |
