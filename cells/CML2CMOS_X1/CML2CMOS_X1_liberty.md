# CML2CMOS_X1: the Liberty files against the independent benches

Written by `make` (exitswing/lib_build.py). Each corner's `CML2CMOS_X1__<corner>.lib` comes from the
characteriser (exitswing/sim/lib_char.py: PWL ramps, waves read in Python); the benches here are
exitswing/sim/lib_independent.py's (PULSE sources, ngspice's own meas, the operating point for
leakage, each input through 1 kohm for its capacitance). Values in the file's units.

- index_1 (input transition, ns): 0.01, 0.025, 0.05, 0.08, 0.12
- index_2 (output load, pF): 0.001, 0.003, 0.008, 0.02, 0.05, 0.12
- check point: index_1[2], index_2[2] (every entry type, tolerance 0.01 or 0.1 ps; energies 0.02; limits 0.02)
- re-simulated arc: off the index points, the table interpolated bilinearly as OpenSTA does (tolerance 0.05 or 2 ps, whichever is larger)
- limits at typical: INP max_transition 0.12 ns, INN max_transition 0.12 ns, Y max_transition 0.05 ns, Y max_capacitance 0.00987368 pF
- limits at slow: INP max_transition 0.12 ns, INN max_transition 0.12 ns, Y max_transition 0.0625 ns, Y max_capacitance 0.00768005 pF
- limits at fast: INP max_transition 0.12 ns, INN max_transition 0.12 ns, Y max_transition 0.05 ns, Y max_capacitance 0.0209333 pF

| comparison | unit | typical: file | typical: bench | slow: file | slow: bench | fast: file | fast: bench |
|---|---|---:|---:|---:|---:|---:|---:|
| leakage_power when !INP&INN | nW | 2.33946e+06 | 2.33946e+06 | 1.39068e+06 | 1.39068e+06 | 3.73597e+06 | 3.73597e+06 |
| leakage_power when INP&!INN | nW | 1.98522e+06 | 1.98522e+06 | 1.14997e+06 | 1.14998e+06 | 3.00837e+06 | 3.00837e+06 |
| INP->Y cell_rise at the check point | ns | 0.174987 | 0.174987 | 0.215662 | 0.215662 | 0.136213 | 0.136213 |
| INP->Y cell_fall at the check point | ns | 0.162703 | 0.162703 | 0.204309 | 0.204309 | 0.122611 | 0.122611 |
| INP->Y rise_transition at the check point | ns | 0.0445528 | 0.0445529 | 0.0634659 | 0.0634664 | 0.0290761 | 0.0290761 |
| INP->Y fall_transition at the check point | ns | 0.0296949 | 0.029695 | 0.0408495 | 0.0408498 | 0.0195735 | 0.0195735 |
| INP->Y rise_power at the check point | pJ | 0.0383835 | 0.0383837 | 0.033889 | 0.0338832 | 0.0721566 | 0.0721502 |
| INP->Y fall_power at the check point | pJ | 0.0226343 | 0.0226337 | 0.0147996 | 0.0147944 | 0.0347945 | 0.0347894 |
| INP->Y timing_sense |  | positive_unate | positive_unate | positive_unate | positive_unate | positive_unate | positive_unate |
| INP->Y cell_rise re-simulated | ns | 0.183328 | 0.183641 | 0.228909 | 0.229277 | 0.140814 | 0.141017 |
| INP->Y cell_fall re-simulated | ns | 0.167204 | 0.167724 | 0.211525 | 0.212198 | 0.12499 | 0.125273 |
| INP->Y rise_transition re-simulated | ns | 0.0552031 | 0.0549115 | 0.0803913 | 0.080001 | 0.0353563 | 0.0352444 |
| INP->Y fall_transition re-simulated | ns | 0.0337142 | 0.0338111 | 0.0474932 | 0.0474865 | 0.0221325 | 0.022202 |
| INN->Y cell_rise at the check point | ns | 0.174987 | 0.174987 | 0.215662 | 0.215662 | 0.136213 | 0.136213 |
| INN->Y cell_fall at the check point | ns | 0.162703 | 0.162703 | 0.204309 | 0.204309 | 0.122611 | 0.122611 |
| INN->Y rise_transition at the check point | ns | 0.0445528 | 0.0445529 | 0.0634659 | 0.0634664 | 0.0290761 | 0.0290761 |
| INN->Y fall_transition at the check point | ns | 0.0296949 | 0.029695 | 0.0408495 | 0.0408498 | 0.0195735 | 0.0195735 |
| INN->Y timing_sense |  | negative_unate | negative_unate | negative_unate | negative_unate | negative_unate | negative_unate |
| INN->Y cell_rise re-simulated | ns | 0.183328 | 0.183641 | 0.228909 | 0.229277 | 0.140814 | 0.141017 |
| INN->Y cell_fall re-simulated | ns | 0.167204 | 0.167724 | 0.211525 | 0.212198 | 0.12499 | 0.125273 |
| INN->Y rise_transition re-simulated | ns | 0.0552031 | 0.0549115 | 0.0803913 | 0.080001 | 0.0353563 | 0.0352444 |
| INN->Y fall_transition re-simulated | ns | 0.0337142 | 0.0338111 | 0.0474932 | 0.0474865 | 0.0221325 | 0.022202 |
| pin INP rise_capacitance | pF | 0.0364538 | 0.0365693 | 0.0314176 | 0.0315158 | 0.0405365 | 0.0406397 |
| pin INP fall_capacitance | pF | 0.0365407 | 0.0365853 | 0.0315272 | 0.031551 | 0.0406191 | 0.0406571 |
| pin INP capacitance | pF | 0.0364972 | 0.0365773 | 0.0314724 | 0.0315334 | 0.0405778 | 0.0406484 |
| pin INN rise_capacitance | pF | 0.0387814 | 0.0387157 | 0.0338576 | 0.0337986 | 0.0427525 | 0.0426989 |
| pin INN fall_capacitance | pF | 0.0388295 | 0.0387324 | 0.0339014 | 0.0338337 | 0.0428085 | 0.0427184 |
| pin INN capacitance | pF | 0.0388055 | 0.0387241 | 0.0338795 | 0.0338161 | 0.0427805 | 0.0427087 |
| pin Y max_transition against the slower transition at max_capacitance | ns | 0.05 | 0.0498307 | 0.0625 | 0.062485 | 0.05 | 0.0499289 |
