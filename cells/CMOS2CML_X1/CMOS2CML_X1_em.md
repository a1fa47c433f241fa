# CMOS2CML_X1: electromigration gate

Written by `make` (exitswing/signoff/em.py): each conductor that carries DC current, measured in the
signed-off GDS, against the simulated current at the corner where it is largest and the process
spec's limit (SG13G2_os_process_spec.pdf, 2.15, 11 years at 105 C). Per group of elements, the
tightest one. A row whose current exceeds its limit fails the build.

| element | elements | worst section or cut group | corner | current (mA) | limit (mA) | limit / current |
|---|---:|---|---|---:|---:|---:|
| VSS TopMetal1 strap | 1 | TopMetal1 2.140 um at x=44.400 | fast (per_finger) | 10.082 | 32.100 | 3.18 |
| VDD TopMetal1 strap | 1 | TopMetal1 2.140 um at x=44.400 | fast (per_finger) | 6.081 | 32.100 | 5.28 |
| VSS stack over the tail: Via1 | 1 | 84 Via1 cuts | fast (per_finger) | 8.280 | 33.600 | 4.06 |
| VSS stack over the tail: Via2 | 1 | 84 Via2 cuts | fast (per_finger) | 8.280 | 33.600 | 4.06 |
| VSS stack over the tail: Via3 | 1 | 84 Via3 cuts | fast (per_finger) | 8.280 | 33.600 | 4.06 |
| VSS stack over the tail: Via4 | 1 | 84 Via4 cuts | fast (per_finger) | 8.280 | 33.600 | 4.06 |
| VSS stack over the tail: TopVia1 | 1 | 41 TopVia1 cuts | fast (per_finger) | 8.280 | 57.400 | 6.93 |
| VSS stack over the pre-driver: Via1 | 1 | 43 Via1 cuts | fast (per_finger) | 1.802 | 17.200 | 9.54 |
| VSS stack over the pre-driver: Via2 | 1 | 43 Via2 cuts | fast (per_finger) | 1.802 | 17.200 | 9.54 |
| VSS stack over the pre-driver: Via3 | 1 | 43 Via3 cuts | fast (per_finger) | 1.802 | 17.200 | 9.54 |
| VSS stack over the pre-driver: Via4 | 1 | 43 Via4 cuts | fast (per_finger) | 1.802 | 17.200 | 9.54 |
| VSS stack over the pre-driver: TopVia1 | 1 | 21 TopVia1 cuts | fast (per_finger) | 1.802 | 29.400 | 16.31 |
| VDD stack over the pre-driver: Via1 | 1 | 43 Via1 cuts | fast (per_finger) | 1.802 | 17.200 | 9.54 |
| VDD stack over the pre-driver: Via2 | 1 | 43 Via2 cuts | fast (per_finger) | 1.802 | 17.200 | 9.54 |
| VDD stack over the pre-driver: Via3 | 1 | 43 Via3 cuts | fast (per_finger) | 1.802 | 17.200 | 9.54 |
| VDD stack over the pre-driver: Via4 | 1 | 43 Via4 cuts | fast (per_finger) | 1.802 | 17.200 | 9.54 |
| VDD stack over the pre-driver: TopVia1 | 1 | 21 TopVia1 cuts | fast (per_finger) | 1.802 | 29.400 | 16.31 |
| VDD stack over the load L: Via1 | 1 | 13 Via1 cuts | fast (per_finger) | 4.279 | 5.200 | 1.22 |
| VDD stack over the load L: Via2 | 1 | 13 Via2 cuts | fast (per_finger) | 4.279 | 5.200 | 1.22 |
| VDD stack over the load L: Via3 | 1 | 13 Via3 cuts | fast (per_finger) | 4.279 | 5.200 | 1.22 |
| VDD stack over the load L: Via4 | 1 | 13 Via4 cuts | fast (per_finger) | 4.279 | 5.200 | 1.22 |
| VDD stack over the load L: TopVia1 | 1 | 6 TopVia1 cuts | fast (per_finger) | 4.279 | 8.400 | 1.96 |
| VDD stack over the load R: Via1 | 1 | 14 Via1 cuts | fast (per_finger) | 4.279 | 5.600 | 1.31 |
| VDD stack over the load R: Via2 | 1 | 14 Via2 cuts | fast (per_finger) | 4.279 | 5.600 | 1.31 |
| VDD stack over the load R: Via3 | 1 | 14 Via3 cuts | fast (per_finger) | 4.279 | 5.600 | 1.31 |
| VDD stack over the load R: Via4 | 1 | 14 Via4 cuts | fast (per_finger) | 4.279 | 5.600 | 1.31 |
| VDD stack over the load R: TopVia1 | 1 | 6 TopVia1 cuts | fast (per_finger) | 4.279 | 8.400 | 1.96 |
| VSS rail over the tail | 1 | Metal1 0.520 um at x=53.920 | fast (per_finger) | 0.331 | 0.520 | 1.57 |
| load L rppd body | 1 | rppd 5.500 um wide | fast (per_finger) | 4.279 | 6.600 | 1.54 |
| load L top contact row | 1 | 16 Cont cuts | fast (per_finger) | 4.279 | 4.800 | 1.12 |
| load L bottom contact row | 1 | 16 Cont cuts | fast (per_finger) | 4.279 | 4.800 | 1.12 |
| load L top row Metal1 into the rail | 1 | Metal1 5.500 um at y=7.057 | fast (per_finger) | 4.279 | 5.500 | 1.29 |
| load L bottom row: Via1 | 1 | 13 Via1 cuts | fast (per_finger) | 4.279 | 5.200 | 1.22 |
| load L bottom row: Via2 | 1 | 13 Via2 cuts | fast (per_finger) | 4.279 | 5.200 | 1.22 |
| load R rppd body | 1 | rppd 5.500 um wide | fast (per_finger) | 4.279 | 6.600 | 1.54 |
| load R top contact row | 1 | 16 Cont cuts | fast (per_finger) | 4.279 | 4.800 | 1.12 |
| load R bottom contact row | 1 | 16 Cont cuts | fast (per_finger) | 4.279 | 4.800 | 1.12 |
| load R top row Metal1 into the rail | 1 | Metal1 5.500 um at y=7.057 | fast (per_finger) | 4.279 | 5.500 | 1.29 |
| load R bottom row: Via1 | 1 | 13 Via1 cuts | fast (per_finger) | 4.279 | 5.200 | 1.22 |
| load R bottom row: Via2 | 1 | 13 Via2 cuts | fast (per_finger) | 4.279 | 5.200 | 1.22 |
| tail columns contacts | 51 | 4 Cont cuts | fast (per_finger) | 0.331 | 1.200 | 3.62 |
| tail columns Metal1 | 51 | Metal1 0.160 um at y=1.350 | fast (per_finger) | 0.331 | 0.360 | 1.09 |
| tail columns Via1 | 25 | 3 Via1 cuts | fast (per_finger) | 0.331 | 1.200 | 3.62 |
| pair L columns contacts | 51 | 4 Cont cuts | fast (per_finger) | 0.331 | 1.200 | 3.62 |
| pair L columns Metal1 | 51 | Metal1 0.160 um at y=4.005 | fast (per_finger) | 0.331 | 0.360 | 1.09 |
| pair L columns Via1 | 51 | 1 Via1 cuts | fast (per_finger) | 0.331 | 0.400 | 1.21 |
| pair R columns contacts | 51 | 4 Cont cuts | fast (per_finger) | 0.331 | 1.200 | 3.62 |
| pair R columns Metal1 | 51 | Metal1 0.160 um at y=4.005 | fast (per_finger) | 0.331 | 0.360 | 1.09 |
| pair R columns Via1 | 51 | 1 Via1 cuts | fast (per_finger) | 0.331 | 0.400 | 1.21 |
| TAIL strap, pair L conducting | 1 | Metal2 2.870 um at x=49.815 | fast (per_finger) | 4.344 | 5.740 | 1.32 |
| TAIL strap, pair R conducting | 1 | Metal2 2.870 um at x=58.025 | fast (per_finger) | 4.344 | 5.740 | 1.32 |
| output bus L, line at the Metal2 pin | 1 | Metal3 1.840 um at x=26.585 | fast (per_finger) | 2.371 | 3.680 | 1.55 |
| output bus L, line at the Metal3 pin's outer end | 1 | Metal3 1.840 um at x=26.585 | fast (per_finger) | 2.371 | 3.680 | 1.55 |
| output bus L, line at the Metal3 pin's inner end | 1 | Metal3 1.840 um at x=26.585 | fast (per_finger) | 2.371 | 3.680 | 1.55 |
| output bus R, line at the Metal2 pin | 1 | Metal3 1.840 um at x=81.255 | fast (per_finger) | 2.371 | 3.680 | 1.55 |
| output bus R, line at the Metal3 pin's outer end | 1 | Metal3 1.840 um at x=81.255 | fast (per_finger) | 2.371 | 3.680 | 1.55 |
| output bus R, line at the Metal3 pin's inner end | 1 | Metal3 1.840 um at x=81.255 | fast (per_finger) | 2.371 | 3.680 | 1.55 |
