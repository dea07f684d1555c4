# Test inputs of the plots

These files stand in for the inputs of `make plots`, each written out directly. tests/plots.test lays them, with settle_exponential.txt and the offset_good samples of the folder above, into a temporary folder shaped as a sign-off run.

| File | Stands for | Content |
|---|---|---|
| loop_good.txt | loop.txt of the hold_loop bench | four points in the form that wrdata writes with wr_vecnames |
| loop_swapped.txt | | phase before gain |
| loop_garbled.txt | | one gain written as nan |
| loop_falling.txt | | the second and third frequencies in the wrong order |
| noise_good.log | post.log of the noise bench | every block at a value of its own (OTA 101, gm_bias 102, CDS 33, column source 34, rz_bias 5, output sample 17, total 150 uV) |
| noise_missing.log | | without noise_cds_uv |
| noise_garbled.log | | noise_uv written as nan |
| noise_twice.log | | noise_ota_uv a second time |
| model_samples.dat, model_samples_ss.dat | model_samples.dat of the model bench at two corners | three sampling instants each |
| model_samples_short.dat | | a line without its difference |
| model_wave.dat | model_wave.dat of the model bench | four points |
| fixed_gate.csv | fixed_gate.csv of the fixed-gate bench | three corners at codes 1 and 7, R_Z·gm6 0.1 higher at code 7, and the R_Z = 0 settling missing at ss_hot, code 1 |
| fixed_gate_header.csv | | the two R_Z·gm6 columns swapped in the header |
| fixed_gate_garbled.csv | | R_Z·gm6 of the fixed gate at ss_hot, code 1 written as n/a |
| fixed_gate_garbled_margin.csv | | a reset-loop margin at code 7 written as nan |
| fixed_gate_missing.csv | | R_Z·gm6 of the fixed gate at ss_hot, code 1 missing |
| fixed_gate_no_code1.csv | | the code 7 lines alone |
| fixed_gate_empty.csv | | the header alone |
| gain_values.csv | spec/values.csv of make gain-mismatch | five samples of 4.001, 3.999, 4.0035, 3.9965 and 4.0004 (mean 4.00008, sigma 0.00258), and the sigma row with its quoted field |
| gain_values_garbled.csv | | the third sample written as nan |
| gain_values_twice.csv | | sample 2 listed twice |
| limits_unnamed.toml | a limits file | a second corner without a name |
