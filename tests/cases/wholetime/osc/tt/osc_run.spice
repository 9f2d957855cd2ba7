* osc_run: a block deck, not counted
xosc vin 0 vdd18 ib ref t0 t1 t2 t3 vramp on max osc
.control
tran 1n 48u
.endc
