* 50 MHz bench clock in the event domain, for the logic alone
* An analog clock cuts the analog time step at every edge and triples the run time. In the event
* domain ngspice can step back over a logic event after a rejected time step, which the Icarus
* shim refuses ("time reversal"), so a deck that uses this clock must be checked for that error.
vclk_control clk_control 0 1
.model clock_50m d_osc cntl_array=[0 2] freq_array=[50e6 50e6] duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n
aclk_osc clk_control clk clock_50m
