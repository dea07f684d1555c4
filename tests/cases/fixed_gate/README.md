# Fixed-gate table inputs

values.csv stands in for the values file of `make fixed-gate`, with made-up figures of the three columns at tt, ss_hot and ff_cold and at codes 1 and 7. The worst of some columns lies at the first corner (the fixed gate's reset-loop margin and settling at tt) and of others at the last (the replica's reset-loop margin and every hold-loop margin at ff_cold). Two pairs would come out wrong in a comparison as text: the R_Z = 0 settling of 9.5 and 10.25 us at code 1, and its reset-loop margin of 100.5 and 9.75 deg at code 7. expected_table.rst and expected.csv are what the table script must write from it.

| File | Change from values.csv |
|---|---|
| values_loop.csv | the loop and settling figures alone |
| values_replica.csv | the R_Z·gm6 figures alone |
| values_missing.csv | the R_Z = 0 reset-loop margin left out at every point, and the R_Z = 0 settling at ss_hot, code 7 |
| values_garbled.csv | the replica's settling at ss_hot, code 7 written as nan |
| values_no_code.csv | the replica's hold-loop margin at ss_hot, code 1 without its code |
| values_twice.csv | the fixed gate's hold-loop margin given a second time at tt, code 1 |
