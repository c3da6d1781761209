* tiny RC for tests/test_spice.py: .meas vend asks FIND AT 500 ps of a 100 ps .tran (out of interval)
V1 in 0 PULSE(0 0.7 10p 5p 5p 100p 200p)
R1 in out 1k
C1 out 0 1f
.tran 1p 100p
.meas tran vmin MIN v(out) from=10p to=100p
.meas tran vend FIND v(out) AT=500p
.end
