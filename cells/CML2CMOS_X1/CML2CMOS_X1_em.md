# CML2CMOS_X1: electromigration gate

Written by `make` (exitswing/signoff/em.py): each conductor that carries DC current, measured in the
signed-off GDS, against the simulated current at the corner where it is largest and the process
spec's limit (SG13G2_os_process_spec.pdf, 2.15, 11 years at 105 C). Per group of elements, the
tightest one. A row whose current exceeds its limit fails the build.

| element | elements | worst section or cut group | corner | current (mA) | limit (mA) | limit / current |
|---|---:|---|---|---:|---:|---:|
| VSS TopMetal1 strap | 1 | TopMetal1 2.140 um at x=44.640 | fast (per_finger) | 2.698 | 32.100 | 11.90 |
| VDD TopMetal1 strap | 1 | TopMetal1 2.140 um at x=44.640 | fast (per_finger) | 2.698 | 32.100 | 11.90 |
| VSS stack over the cell: Via1 | 1 | 217 Via1 cuts | fast (per_finger) | 2.698 | 86.800 | 32.17 |
| VSS stack over the cell: Via2 | 1 | 217 Via2 cuts | fast (per_finger) | 2.698 | 86.800 | 32.17 |
| VSS stack over the cell: Via3 | 1 | 217 Via3 cuts | fast (per_finger) | 2.698 | 86.800 | 32.17 |
| VSS stack over the cell: Via4 | 1 | 217 Via4 cuts | fast (per_finger) | 2.698 | 86.800 | 32.17 |
| VSS stack over the cell: TopVia1 | 1 | 105 TopVia1 cuts | fast (per_finger) | 2.698 | 147.000 | 54.48 |
| VDD stack over the cell: Via1 | 1 | 217 Via1 cuts | fast (per_finger) | 2.698 | 86.800 | 32.17 |
| VDD stack over the cell: Via2 | 1 | 217 Via2 cuts | fast (per_finger) | 2.698 | 86.800 | 32.17 |
| VDD stack over the cell: Via3 | 1 | 217 Via3 cuts | fast (per_finger) | 2.698 | 86.800 | 32.17 |
| VDD stack over the cell: Via4 | 1 | 217 Via4 cuts | fast (per_finger) | 2.698 | 86.800 | 32.17 |
| VDD stack over the cell: TopVia1 | 1 | 105 TopVia1 cuts | fast (per_finger) | 2.698 | 147.000 | 54.48 |
| reference rppd body | 1 | rppd 0.500 um wide | fast (multi_finger) | 0.142 | 0.600 | 4.22 |
| reference VDD end contacts | 1 | 1 Cont cuts | fast (multi_finger) | 0.142 | 0.300 | 2.11 |
| reference VBN end contacts | 1 | 1 Cont cuts | fast (multi_finger) | 0.142 | 0.300 | 2.11 |
| pre-amp 1 load L rppd body | 1 | rppd 0.980 um wide | fast (per_finger) | 0.694 | 1.176 | 1.70 |
| pre-amp 1 load L top contact row | 1 | 3 Cont cuts | fast (per_finger) | 0.694 | 0.900 | 1.30 |
| pre-amp 1 load L bottom contact row | 1 | 3 Cont cuts | fast (per_finger) | 0.694 | 0.900 | 1.30 |
| pre-amp 1 load L top row Metal1 into the rail | 1 | Metal1 0.980 um at y=7.057 | fast (per_finger) | 0.694 | 0.980 | 1.41 |
| pre-amp 1 load L bottom row: Via1 | 1 | 2 Via1 cuts | fast (per_finger) | 0.694 | 0.800 | 1.15 |
| pre-amp 1 load R rppd body | 1 | rppd 0.980 um wide | fast (per_finger) | 0.694 | 1.176 | 1.70 |
| pre-amp 1 load R top contact row | 1 | 3 Cont cuts | fast (per_finger) | 0.694 | 0.900 | 1.30 |
| pre-amp 1 load R bottom contact row | 1 | 3 Cont cuts | fast (per_finger) | 0.694 | 0.900 | 1.30 |
| pre-amp 1 load R top row Metal1 into the rail | 1 | Metal1 0.980 um at y=7.057 | fast (per_finger) | 0.694 | 0.980 | 1.41 |
| pre-amp 1 load R bottom row: Via1 | 1 | 2 Via1 cuts | fast (per_finger) | 0.694 | 0.800 | 1.15 |
| pre-amp 1 tail columns contacts | 11 | 3 Cont cuts | fast (per_finger) | 0.139 | 0.900 | 6.49 |
| pre-amp 1 tail columns Metal1 | 11 | Metal1 0.160 um at y=1.115 | fast (per_finger) | 0.139 | 0.360 | 2.60 |
| pre-amp 1 tail columns Via1 | 5 | 2 Via1 cuts | fast (per_finger) | 0.139 | 0.800 | 5.77 |
| pre-amp 1 pair L columns contacts | 11 | 3 Cont cuts | fast (per_finger) | 0.139 | 0.900 | 6.49 |
| pre-amp 1 pair L columns Metal1 | 11 | Metal1 0.160 um at y=3.105 | fast (per_finger) | 0.139 | 0.360 | 2.60 |
| pre-amp 1 pair L columns Via1 | 11 | 1 Via1 cuts | fast (per_finger) | 0.139 | 0.400 | 2.88 |
| pre-amp 1 pair R columns contacts | 11 | 3 Cont cuts | fast (per_finger) | 0.139 | 0.900 | 6.49 |
| pre-amp 1 pair R columns Metal1 | 11 | Metal1 0.160 um at y=3.105 | fast (per_finger) | 0.139 | 0.360 | 2.60 |
| pre-amp 1 pair R columns Via1 | 11 | 1 Via1 cuts | fast (per_finger) | 0.139 | 0.400 | 2.88 |
| pre-amp 1 TAIL strap, pair L conducting | 1 | Metal2 2.140 um at x=22.045 | fast (per_finger) | 0.462 | 4.280 | 9.26 |
| pre-amp 1 TAIL strap, pair R conducting | 1 | Metal2 2.140 um at x=27.555 | fast (per_finger) | 0.462 | 4.280 | 9.26 |
| pre-amp 1 output bus L | 1 | Metal2 0.410 um at x=17.925 | fast (per_finger) | 0.694 | 0.820 | 1.18 |
| pre-amp 1 output bus R | 1 | Metal2 0.410 um at x=31.675 | fast (per_finger) | 0.694 | 0.820 | 1.18 |
| pre-amp 2 load L rppd body | 1 | rppd 0.980 um wide | fast (per_finger) | 0.721 | 1.176 | 1.63 |
| pre-amp 2 load L top contact row | 1 | 3 Cont cuts | fast (per_finger) | 0.721 | 0.900 | 1.25 |
| pre-amp 2 load L bottom contact row | 1 | 3 Cont cuts | fast (per_finger) | 0.721 | 0.900 | 1.25 |
| pre-amp 2 load L top row Metal1 into the rail | 1 | Metal1 0.980 um at y=7.057 | fast (per_finger) | 0.721 | 0.980 | 1.36 |
| pre-amp 2 load L bottom row: Via1 | 1 | 2 Via1 cuts | fast (per_finger) | 0.721 | 0.800 | 1.11 |
| pre-amp 2 load R rppd body | 1 | rppd 0.980 um wide | fast (per_finger) | 0.721 | 1.176 | 1.63 |
| pre-amp 2 load R top contact row | 1 | 3 Cont cuts | fast (per_finger) | 0.721 | 0.900 | 1.25 |
| pre-amp 2 load R bottom contact row | 1 | 3 Cont cuts | fast (per_finger) | 0.721 | 0.900 | 1.25 |
| pre-amp 2 load R top row Metal1 into the rail | 1 | Metal1 0.980 um at y=7.057 | fast (per_finger) | 0.721 | 0.980 | 1.36 |
| pre-amp 2 load R bottom row: Via1 | 1 | 2 Via1 cuts | fast (per_finger) | 0.721 | 0.800 | 1.11 |
| pre-amp 2 tail columns contacts | 13 | 3 Cont cuts | fast (per_finger) | 0.120 | 0.900 | 7.49 |
| pre-amp 2 tail columns Metal1 | 13 | Metal1 0.210 um at y=1.240 | fast (per_finger) | 0.120 | 0.360 | 2.99 |
| pre-amp 2 tail columns Via1 | 6 | 2 Via1 cuts | fast (per_finger) | 0.120 | 0.800 | 6.65 |
| pre-amp 2 pair L columns contacts | 7 | 3 Cont cuts | fast (per_finger) | 0.240 | 0.900 | 3.74 |
| pre-amp 2 pair L columns Metal1 | 7 | Metal1 0.160 um at y=3.105 | fast (per_finger) | 0.240 | 0.360 | 1.50 |
| pre-amp 2 pair L columns Via1 | 7 | 1 Via1 cuts | fast (per_finger) | 0.240 | 0.400 | 1.66 |
| pre-amp 2 pair R columns contacts | 7 | 3 Cont cuts | fast (per_finger) | 0.240 | 0.900 | 3.74 |
| pre-amp 2 pair R columns Metal1 | 7 | Metal1 0.160 um at y=3.105 | fast (per_finger) | 0.240 | 0.360 | 1.50 |
| pre-amp 2 pair R columns Via1 | 7 | 1 Via1 cuts | fast (per_finger) | 0.240 | 0.400 | 1.66 |
| pre-amp 2 TAIL strap, pair L conducting | 1 | Metal2 2.140 um at x=41.350 | fast (per_finger) | 0.481 | 4.280 | 8.90 |
| pre-amp 2 TAIL strap, pair R conducting | 1 | Metal2 2.140 um at x=42.870 | fast (per_finger) | 0.481 | 4.280 | 8.90 |
| pre-amp 2 output bus L | 1 | Metal2 0.410 um at x=37.305 | fast (per_finger) | 0.721 | 0.820 | 1.14 |
| pre-amp 2 output bus R | 1 | Metal2 0.410 um at x=46.915 | fast (per_finger) | 0.721 | 0.820 | 1.14 |
| amplifier tail columns contacts | 25 | 3 Cont cuts | fast (per_finger) | 0.106 | 0.900 | 8.48 |
| amplifier tail columns Metal1 | 25 | Metal1 0.160 um at y=1.115 | fast (per_finger) | 0.106 | 0.360 | 3.39 |
| amplifier tail columns Via1 | 12 | 2 Via1 cuts | fast (per_finger) | 0.106 | 0.800 | 7.54 |
| amplifier pair L columns contacts | 9 | 3 Cont cuts | fast (per_finger) | 0.318 | 0.900 | 2.83 |
| amplifier pair L columns Metal1 | 9 | Metal1 0.160 um at y=3.105 | fast (per_finger) | 0.318 | 0.360 | 1.13 |
| amplifier pair L columns Via1 | 9 | 1 Via1 cuts | fast (per_finger) | 0.318 | 0.400 | 1.26 |
| amplifier pair R columns contacts | 9 | 3 Cont cuts | fast (per_finger) | 0.318 | 0.900 | 2.83 |
| amplifier pair R columns Metal1 | 9 | Metal1 0.160 um at y=3.105 | fast (per_finger) | 0.318 | 0.360 | 1.13 |
| amplifier pair R columns Via1 | 9 | 1 Via1 cuts | fast (per_finger) | 0.318 | 0.400 | 1.26 |
| amplifier TAIL strap, pair L conducting | 1 | Metal2 2.140 um at x=64.550 | fast (per_finger) | 0.955 | 4.280 | 4.48 |
| amplifier TAIL strap, pair R conducting | 1 | Metal2 2.140 um at x=71.350 | fast (per_finger) | 0.955 | 4.280 | 4.48 |
| amplifier output bus L | 1 | Metal2 0.700 um at x=57.690 | fast (per_finger) | 1.273 | 1.400 | 1.10 |
| amplifier output bus R | 1 | Metal2 0.700 um at x=78.160 | fast (per_finger) | 1.273 | 1.400 | 1.10 |
