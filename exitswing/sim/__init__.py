"""Benches and measurements for the CMOS/CML cells (ngspice with the kit's models).

spec.py       spec.toml as dataclasses
netlist.py    CDL -> ngspice, Dut (connected by port name)
prbs.py       the PRBS LFSR and its PWL source
benches.py    deck writers: PRBS, DC, single-edge, isolated-bit benches
runner.py     run folders, ngspice runs (one thread each, `jobs` at once), wrdata reader
measure.py    PRBS figures (eye, swing, sense, delays, currents) and the eye PNG
independent.py  the independent benches' figures, by code of their own
agreement.py  agreement, swing window and sense gates
deckcheck.py  a written deck read back and compared with spec.toml
characterise.py  everything for one corner, as one flat dict
"""
