# CML2CMOS_X1: the Liberty files against the independent benches

Written by `make` (exitswing/lib_build.py). Each corner's `CML2CMOS_X1__<corner>.lib` comes from the
characteriser (exitswing/sim/lib_char.py: PWL ramps, waves read in Python); the benches here are
exitswing/sim/lib_independent.py's (PULSE sources, ngspice's own meas, the operating point for
leakage, each input through 1 kohm for its capacitance). Values in the file's units.

- index_1 (input transition, ns): 0.01, 0.025, 0.05, 0.08, 0.12
- index_2 (output load, pF): 0.001, 0.003, 0.008, 0.02, 0.05, 0.12
- check point: index_1[2], index_2[2] (every entry type, tolerance 0.01 or 0.1 ps; energies 0.02; limits 0.02)
- re-simulated arc: off the index points, the table interpolated bilinearly as OpenSTA does (tolerance 0.05 or 2 ps, whichever is larger)
- limits at typical: INP max_transition 0.12 ns, INN max_transition 0.12 ns, Y max_transition 0.05 ns, Y max_capacitance 0.00987735 pF
- limits at slow: INP max_transition 0.12 ns, INN max_transition 0.12 ns, Y max_transition 0.0625 ns, Y max_capacitance 0.00768354 pF
- limits at fast: INP max_transition 0.12 ns, INN max_transition 0.12 ns, Y max_transition 0.05 ns, Y max_capacitance 0.0209393 pF

| comparison | unit | typical: file | typical: bench | slow: file | slow: bench | fast: file | fast: bench |
|---|---|---:|---:|---:|---:|---:|---:|
| leakage_power when !INP&INN | nW | 2.33946e+06 | 2.33946e+06 | 1.39068e+06 | 1.39068e+06 | 3.73597e+06 | 3.73597e+06 |
| leakage_power when INP&!INN | nW | 1.98522e+06 | 1.98522e+06 | 1.14997e+06 | 1.14998e+06 | 3.00837e+06 | 3.00837e+06 |
| INP->Y cell_rise at the check point | ns | 0.174911 | 0.174911 | 0.215584 | 0.215584 | 0.13614 | 0.13614 |
| INP->Y cell_fall at the check point | ns | 0.162605 | 0.162605 | 0.204212 | 0.204211 | 0.122522 | 0.122522 |
| INP->Y rise_transition at the check point | ns | 0.044543 | 0.044543 | 0.0634515 | 0.063452 | 0.0290719 | 0.0290719 |
| INP->Y fall_transition at the check point | ns | 0.0296918 | 0.0296919 | 0.0408502 | 0.0408505 | 0.0195694 | 0.0195694 |
| INP->Y rise_power at the check point | pJ | 0.0382961 | 0.0382937 | 0.0338168 | 0.0338132 | 0.0720085 | 0.0720002 |
| INP->Y fall_power at the check point | pJ | 0.0227131 | 0.0227137 | 0.0148715 | 0.0148644 | 0.0349204 | 0.0349194 |
| INP->Y timing_sense |  | positive_unate | positive_unate | positive_unate | positive_unate | positive_unate | positive_unate |
| INP->Y cell_rise re-simulated | ns | 0.18325 | 0.183563 | 0.228828 | 0.229197 | 0.14074 | 0.140942 |
| INP->Y cell_fall re-simulated | ns | 0.167106 | 0.167625 | 0.211427 | 0.2121 | 0.1249 | 0.125182 |
| INP->Y rise_transition re-simulated | ns | 0.0551915 | 0.0549006 | 0.0803748 | 0.0799833 | 0.0353489 | 0.0352364 |
| INP->Y fall_transition re-simulated | ns | 0.0337103 | 0.0338094 | 0.0474943 | 0.0474868 | 0.0221289 | 0.022198 |
| INN->Y cell_rise at the check point | ns | 0.174911 | 0.174911 | 0.215584 | 0.215584 | 0.13614 | 0.13614 |
| INN->Y cell_fall at the check point | ns | 0.162605 | 0.162605 | 0.204212 | 0.204211 | 0.122522 | 0.122522 |
| INN->Y rise_transition at the check point | ns | 0.044543 | 0.044543 | 0.0634515 | 0.063452 | 0.0290719 | 0.0290719 |
| INN->Y fall_transition at the check point | ns | 0.0296918 | 0.0296919 | 0.0408502 | 0.0408505 | 0.0195694 | 0.0195694 |
| INN->Y timing_sense |  | negative_unate | negative_unate | negative_unate | negative_unate | negative_unate | negative_unate |
| INN->Y cell_rise re-simulated | ns | 0.18325 | 0.183563 | 0.228828 | 0.229197 | 0.14074 | 0.140942 |
| INN->Y cell_fall re-simulated | ns | 0.167106 | 0.167625 | 0.211427 | 0.2121 | 0.1249 | 0.125182 |
| INN->Y rise_transition re-simulated | ns | 0.0551915 | 0.0549006 | 0.0803748 | 0.0799833 | 0.0353489 | 0.0352364 |
| INN->Y fall_transition re-simulated | ns | 0.0337103 | 0.0338094 | 0.0474943 | 0.0474868 | 0.0221289 | 0.022198 |
| pin INP rise_capacitance | pF | 0.0364394 | 0.0365548 | 0.0314031 | 0.0315014 | 0.040522 | 0.0406252 |
| pin INP fall_capacitance | pF | 0.0365262 | 0.0365708 | 0.0315128 | 0.0315366 | 0.0406046 | 0.0406425 |
| pin INP capacitance | pF | 0.0364828 | 0.0365628 | 0.031458 | 0.031519 | 0.0405633 | 0.0406339 |
| pin INN rise_capacitance | pF | 0.0386362 | 0.0385704 | 0.0337124 | 0.0336534 | 0.0426072 | 0.0425536 |
| pin INN fall_capacitance | pF | 0.0386843 | 0.0385871 | 0.0337562 | 0.0336885 | 0.0426632 | 0.0425731 |
| pin INN capacitance | pF | 0.0386602 | 0.0385787 | 0.0337343 | 0.0336709 | 0.0426352 | 0.0425633 |
| pin Y max_transition against the slower transition at max_capacitance | ns | 0.05 | 0.0498287 | 0.0625 | 0.0624847 | 0.05 | 0.0499293 |
