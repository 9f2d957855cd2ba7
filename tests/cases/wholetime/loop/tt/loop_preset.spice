* loop_preset
xdut vin 0 vdd18 snsp snsn ref fb trim0 trim1 trim2 trim3 clk rst_n hs_on comp diopcm
.control
stop when v(hs_on) > 0.9
tran 5n 24u uic
.endc
