* loop_idle
xdut vin 0 vdd18 snsp snsn ref fb trim0 trim1 trim2 trim3 clk rst_n hs_on comp diopcm
.control
stop when time > 2u
tran 5n 3.5u
.endc
