# CMOS2CML_X1: the Liberty files against the independent benches

Written by `make` (exitswing/lib_build.py). Each corner's `CMOS2CML_X1__<corner>.lib` comes from the
characteriser (exitswing/sim/lib_char.py: PWL ramps, waves read in Python); the benches here are
exitswing/sim/lib_independent.py's (PULSE sources, ngspice's own meas, the operating point for
leakage, each input through 1 kohm for its capacitance). Values in the file's units.

- index_1 (input transition, ns): 0.01, 0.02, 0.04, 0.08, 0.16
- check point: index_1[2] (every entry type, tolerance 0.01 or 0.1 ps; energies 0.02; limits 0.02)
- re-simulated arc: off the index points, the table interpolated bilinearly as OpenSTA does (tolerance 0.05 or 2 ps, whichever is larger)
- limits at typical: A max_transition 0.015 ns
- limits at slow: A max_transition 0.01 ns
- limits at fast: A max_transition 0.05 ns

| comparison | unit | typical: file | typical: bench | slow: file | slow: bench | fast: file | fast: bench |
|---|---|---:|---:|---:|---:|---:|---:|
| leakage_power when !A | nW | 4.54231e+06 | 4.54231e+06 | 3.14644e+06 | 3.14644e+06 | 5.64808e+06 | 5.64808e+06 |
| leakage_power when A | nW | 4.5426e+06 | 4.54231e+06 | 3.14655e+06 | 3.14644e+06 | 5.64858e+06 | 5.64808e+06 |
| A->OUTP cell_rise at the check point | ns | 0.132189 | 0.132189 | 0.19701 | 0.197009 | 0.095574 | 0.0955735 |
| A->OUTP cell_fall at the check point | ns | 0.141091 | 0.141093 | 0.212153 | 0.212155 | 0.0988418 | 0.0988426 |
| A->OUTP rise_transition at the check point | ns | 0.0203569 | 0.0203568 | 0.0342763 | 0.0342763 | 0.0132206 | 0.0132206 |
| A->OUTP fall_transition at the check point | ns | 0.0708744 | 0.0708743 | 0.123433 | 0.123433 | 0.0420485 | 0.0420485 |
| A->OUTP rise_power at the check point | pJ | 0.341864 | 0.342159 | 0.263344 | 0.263457 | 0.43144 | 0.431961 |
| A->OUTP fall_power at the check point | pJ | 0.135567 | 0.135549 | -0.0134639 | -0.0134827 | 0.320123 | 0.320091 |
| A->OUTP timing_sense |  | positive_unate | positive_unate | positive_unate | positive_unate | positive_unate | positive_unate |
| A->OUTP cell_rise re-simulated | ns | 0.128028 | 0.127958 | 0.19293 | 0.192852 | 0.0914788 | 0.0914216 |
| A->OUTP cell_fall re-simulated | ns | 0.137067 | 0.137058 | 0.207947 | 0.207942 | 0.0951555 | 0.0952129 |
| A->OUTP rise_transition re-simulated | ns | 0.0203583 | 0.0203546 | 0.0342817 | 0.0342798 | 0.0132151 | 0.0132061 |
| A->OUTP fall_transition re-simulated | ns | 0.0709701 | 0.070962 | 0.123541 | 0.123536 | 0.042255 | 0.0423199 |
| A->OUTN cell_rise at the check point | ns | 0.141091 | 0.141093 | 0.212153 | 0.212155 | 0.0988418 | 0.0988426 |
| A->OUTN cell_fall at the check point | ns | 0.132189 | 0.132189 | 0.19701 | 0.197009 | 0.095574 | 0.0955735 |
| A->OUTN rise_transition at the check point | ns | 0.0708744 | 0.0708743 | 0.123433 | 0.123433 | 0.0420485 | 0.0420485 |
| A->OUTN fall_transition at the check point | ns | 0.0203569 | 0.0203568 | 0.0342763 | 0.0342763 | 0.0132206 | 0.0132206 |
| A->OUTN timing_sense |  | negative_unate | negative_unate | negative_unate | negative_unate | negative_unate | negative_unate |
| A->OUTN cell_rise re-simulated | ns | 0.137067 | 0.137058 | 0.207947 | 0.207942 | 0.0951555 | 0.0952129 |
| A->OUTN cell_fall re-simulated | ns | 0.128028 | 0.127958 | 0.19293 | 0.192852 | 0.0914788 | 0.0914216 |
| A->OUTN rise_transition re-simulated | ns | 0.0709701 | 0.070962 | 0.123541 | 0.123536 | 0.042255 | 0.0423199 |
| A->OUTN fall_transition re-simulated | ns | 0.0203583 | 0.0203546 | 0.0342817 | 0.0342798 | 0.0132151 | 0.0132061 |
| pin A rise_capacitance | pF | 0.0432531 | 0.0432932 | 0.0412639 | 0.041305 | 0.0453695 | 0.0453931 |
| pin A fall_capacitance | pF | 0.043272 | 0.0432357 | 0.0412742 | 0.0412428 | 0.0453855 | 0.0453722 |
| pin A capacitance | pF | 0.0432626 | 0.0432645 | 0.0412691 | 0.0412739 | 0.0453775 | 0.0453827 |
