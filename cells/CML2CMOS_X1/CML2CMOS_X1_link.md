# The link: CMOS2CML_X1 -> reference line -> CML2CMOS_X1

Written by `make` (exitswing/rx_build.py): PRBS 2^7-1 from the ideal source through the kit
inverters into the extracted CMOS2CML_X1 (sign-off form, VBN from the bench mirror), TX caps, an
ideal lossless 50 ohm line of 1 ns, RX caps, 50 ohm to VDD, the extracted CML2CMOS_X1, Y into one kit sg13g2_inv_1. The received bits against the
sent ones after the measured latency; the maximum error-free rate bisected to 0.5 Gb/s.

| figure | typical | slow | fast |
|---|---:|---:|---:|
| rate (Gb/s) | 10 | 8 | 10 |
| bit errors at that rate | 38 | 42 | 0 |
| maximum error-free rate (Gb/s) | 8.5 | 5.5 | 12 |
| eye at the RX input, height (mV) | 238.5 | closed | 396.4 |
| eye at the RX input, width (ps) | 62.48 | closed | 92.75 |
| eye at Y, height (x VDD) | closed | closed | 0.9995 |
| eye at Y, width (ps) | closed | closed | 81.77 |
| latency, source to Y (ps) | 1289 | 1441 | 1211 |
| stimulus eye at A (x VDD) | 0.9955 | 0.989 | 0.9973 |
