# CMOS2CML_X1: the Liberty files against the independent benches

Written by `make` (exitswing/lib_build.py). Each corner's `CMOS2CML_X1__<corner>.lib` comes from the
characteriser (exitswing/sim/lib_char.py: PWL ramps, waves read in Python); the benches here are
exitswing/sim/lib_independent.py's (PULSE sources, ngspice's own meas, the operating point for
leakage, each input through 1 kohm for its capacitance). Values in the file's units.

- index_1 (input transition, ns): 0.01, 0.02, 0.04, 0.08, 0.16
- check point: index_1[2] (every entry type, tolerance 0.01 or 0.1 ps; energies 0.02; limits 0.02)
- re-simulated arc: off the index points, the table interpolated bilinearly as OpenSTA does (tolerance 0.05 or 2 ps, whichever is larger)
- limits at typical: A max_transition 0.16 ns
- limits at slow: A max_transition 0.16 ns
- limits at fast: A max_transition 0.16 ns

| comparison | unit | typical: file | typical: bench | slow: file | slow: bench | fast: file | fast: bench |
|---|---|---:|---:|---:|---:|---:|---:|
| leakage_power when !A | nW | 4.54231e+06 | 4.54231e+06 | 3.14644e+06 | 3.14644e+06 | 5.64808e+06 | 5.64808e+06 |
| leakage_power when A | nW | 4.5426e+06 | 4.54231e+06 | 3.14655e+06 | 3.14644e+06 | 5.64858e+06 | 5.64808e+06 |
| A->OUTP cell_rise at the check point | ns | 0.132218 | 0.132218 | 0.197054 | 0.197054 | 0.0955937 | 0.0955932 |
| A->OUTP cell_fall at the check point | ns | 0.141136 | 0.141137 | 0.212223 | 0.212224 | 0.0988705 | 0.0988713 |
| A->OUTP rise_transition at the check point | ns | 0.0203683 | 0.0203682 | 0.0342929 | 0.0342929 | 0.0132284 | 0.0132284 |
| A->OUTP fall_transition at the check point | ns | 0.070936 | 0.0709358 | 0.12353 | 0.12353 | 0.0420926 | 0.0420926 |
| A->OUTP rise_power at the check point | pJ | 0.342219 | 0.342509 | 0.263643 | 0.263757 | 0.431856 | 0.432371 |
| A->OUTP fall_power at the check point | pJ | 0.1354 | 0.135389 | -0.0137011 | -0.0137227 | 0.32005 | 0.320021 |
| A->OUTP timing_sense |  | positive_unate | positive_unate | positive_unate | positive_unate | positive_unate | positive_unate |
| A->OUTP cell_rise re-simulated | ns | 0.128057 | 0.127986 | 0.192974 | 0.192896 | 0.0914986 | 0.0914413 |
| A->OUTP cell_fall re-simulated | ns | 0.137111 | 0.137102 | 0.208016 | 0.208012 | 0.0951838 | 0.0952411 |
| A->OUTP rise_transition re-simulated | ns | 0.0203694 | 0.0203649 | 0.034299 | 0.0342964 | 0.0132225 | 0.0132127 |
| A->OUTP fall_transition re-simulated | ns | 0.0710312 | 0.0710237 | 0.123638 | 0.123633 | 0.0422993 | 0.0423641 |
| A->OUTN cell_rise at the check point | ns | 0.141136 | 0.141137 | 0.212223 | 0.212224 | 0.0988705 | 0.0988713 |
| A->OUTN cell_fall at the check point | ns | 0.132218 | 0.132218 | 0.197054 | 0.197054 | 0.0955937 | 0.0955932 |
| A->OUTN rise_transition at the check point | ns | 0.070936 | 0.0709358 | 0.12353 | 0.12353 | 0.0420926 | 0.0420926 |
| A->OUTN fall_transition at the check point | ns | 0.0203683 | 0.0203682 | 0.0342929 | 0.0342929 | 0.0132284 | 0.0132284 |
| A->OUTN timing_sense |  | negative_unate | negative_unate | negative_unate | negative_unate | negative_unate | negative_unate |
| A->OUTN cell_rise re-simulated | ns | 0.137111 | 0.137102 | 0.208016 | 0.208012 | 0.0951838 | 0.0952411 |
| A->OUTN cell_fall re-simulated | ns | 0.128057 | 0.127986 | 0.192974 | 0.192896 | 0.0914986 | 0.0914413 |
| A->OUTN rise_transition re-simulated | ns | 0.0710312 | 0.0710237 | 0.123638 | 0.123633 | 0.0422993 | 0.0423641 |
| A->OUTN fall_transition re-simulated | ns | 0.0203694 | 0.0203649 | 0.034299 | 0.0342964 | 0.0132225 | 0.0132127 |
| pin A rise_capacitance | pF | 0.0432388 | 0.0432788 | 0.0412496 | 0.0412906 | 0.0453552 | 0.0453787 |
| pin A fall_capacitance | pF | 0.0432576 | 0.0432213 | 0.0412598 | 0.0412283 | 0.0453712 | 0.0453578 |
| pin A capacitance | pF | 0.0432482 | 0.0432501 | 0.0412547 | 0.0412594 | 0.0453632 | 0.0453683 |
