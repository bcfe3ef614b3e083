* Phase detector model
.subckt pfd_logic REF DIV RSTB UP UPB DN DNB BB

* set UP on REF, DN on DIV
aup high REF NULL clear UP UPB pfd_flop
adown high DIV NULL clear DN DNB pfd_flop
apull high pfd_high

* reset both after the overlap delay, or hold them while RSTB is low
aoverlap [UP DN] both pfd_reset_delay
ahold RSTB held pfd_inverter
aclear [both held] clear pfd_or

* sample UP on DN's rise: BB = 1 when REF led
asample UP DN NULL held BB NULL pfd_flop

.model pfd_flop d_dff(clk_delay=1p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p ic=0
+ data_load=0 clk_load=0 set_load=0 reset_load=0)
.model pfd_high d_pullup(load=0)
.model pfd_reset_delay d_and(rise_delay=150p fall_delay=20p input_load=0)
.model pfd_inverter d_inverter(rise_delay=10p fall_delay=10p input_load=0)
.model pfd_or d_or(rise_delay=10p fall_delay=10p input_load=0)
.ends pfd_logic
