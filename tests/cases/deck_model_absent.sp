* tiny deck for tests/test_spice.py: a MOSFET whose model card is not defined anywhere
V1 in 0 DC 0.7
M1 in in 0 0 nosuchmodel W=1u L=1u
.tran 1p 100p
.meas tran vmax MAX v(in)
.end
