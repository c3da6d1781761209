* one kit nfet (BSIM-CMG through OSDI) on the kit TT card, for tests/test_spice.py; PDK_ROOT=/opt/pdk
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.temp 25
VD d 0 0.7
VG g 0 0.7
N1 d g 0 0 nmos_rvt L=2e-08 nfin=3
CL d 0 1f
.tran 1p 50p
.meas tran id_a AVG i(VD) from=10p to=50p
.meas tran vend FIND v(d) AT=50p
.end
