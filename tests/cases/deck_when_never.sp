* tiny RC for tests/test_spice.py: .meas tcross waits for v(out) = 2 V on a 0.7 V supply (never crosses)
V1 in 0 DC 0.7
R1 in out 1k
C1 out 0 1f
.tran 1p 100p
.meas tran tcross WHEN v(out)=2
.meas tran vmax MAX v(out)
.end
