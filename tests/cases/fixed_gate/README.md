# Fixed-gate table inputs

schematic.csv and extracted.csv stand in for the two values files of `make fixed-gate`, with made-up figures at tt, ss_hot and ff_cold. Each figure has its least and greatest at different corners, one of them at the first corner and the other at the last, and pm_fixed_deg puts 101.5 beside 95.25 so that a comparison as text would pick the wrong one. expected_table.rst and expected.csv are what the table script must write from the two.

| File | Change from extracted.csv |
|---|---|
| extracted_missing.csv | settle_fixed_us left out at ss_hot |
| extracted_twice.csv | pm_fixed_deg given a second time at tt |
| extracted_garbled.csv | pm_replica_deg at ss_hot written as nan |
| extracted_extra_corner.csv | a corner, ss_cold, that schematic.csv does not have |
