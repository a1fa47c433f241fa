# Figures not yet met

One list of every spec figure a cell does not yet meet (post-layout, klayout-pex extraction).
The build and the tests compare it with fresh measurements: an unlisted miss or a stale row fails.
No release is cut while this list holds a row.

| figure | target | measured | cell |
|---|---|---|---|
| RX swing at 10 Gb/s PRBS7, slow corner (mVppd) | 300 to 450 | 198 | CMOS2CML_X1 |
| maximum rate with RX eye >= 0.5 x 300 mV, slow corner (Gb/s) | >= 10 | 5 | CMOS2CML_X1 |
