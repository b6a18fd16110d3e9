These are ngspice `wrdata` files from a 1 kohm, 1 nF RC low-pass (an AC sweep of v(b) and v(a) written with `wr_vecnames` set, and the step response of v(b) with its 0.2 us delay). They are read back by `tests/test_measure.py`.
