* one kit nfet (BSIM-CMG through OSDI) on the kit TT card, for tests/test_spice.py
* A template: ${model_card} is the kit TT card, asap7/models/ngspice/7nm_TT.pm under PDK_ROOT, when the log beside it is made.
.include ${model_card}
.temp 25
VD d 0 0.7
VG g 0 0.7
N1 d g 0 0 nmos_rvt L=2e-08 nfin=3
CL d 0 1f
.tran 1p 50p
.meas tran id_a AVG i(VD) from=10p to=50p
.meas tran vend FIND v(d) AT=50p
.end
