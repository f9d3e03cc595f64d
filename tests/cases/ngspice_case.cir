Wrdata reader case
Vclk clk 0 PULSE(0 1.2 5n 1n 1n 9n 20n)
Vdin din 0 PULSE(1.2 0 12n 1n 1n 20n 40n)
Rd din dout 1k
Cd dout 0 2p
Rl dout x_integrator1.output_node 1k
Cl x_integrator1.output_node 0 1p
.control
set wr_vecnames
set num_threads=1
tran 2n 40n
wrdata ngspice_pairs.txt v(clk) v(dout) v(x_integrator1.output_node)
set wr_singlescale
wrdata ngspice_single.txt v(clk) v(dout)
.endc
.end
