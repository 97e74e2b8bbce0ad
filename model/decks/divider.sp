Divider chain: delays of cml_divider, cml_to_cmos and the tspc_divider's stages and retiming flop

* SUPPLY
vdd vdd 0 {vdd}

* SAMPLER BUFFER STAND-IN
* Each side swings between vdd - 0.45 V and vdd - 0.05 V in 80 ps through 100 ohm, as the replica
* sampler buffer drives the divider. The chain is clocked on the rising crossing of in_p - in_n.
vsp source_p 0 pulse({vdd-0.45} {vdd-0.05} 0 80p 80p {0.5/3.2e9-80p} {1/3.2e9})
vsn source_n 0 pulse({vdd-0.05} {vdd-0.45} 0 80p 80p {0.5/3.2e9-80p} {1/3.2e9})
rsp source_p in_p 100
rsn source_n in_n 100

* CHAIN
* Bias currents are the script's, the bias block's own at this corner.
xdiv vdd 0 in_p in_n div_i_p div_i_n div_q_p div_q_n ibias_div cml_divider
xc2c vdd 0 div_i_p div_i_n clock_1g6 ibias_c2c cml_to_cmos
rgate gate vdd 2k
xtspc vdd 0 clock_1g6 gate divided state3 state2 state1 state0 tspc_divider

* LOADS
* The Q outputs carry the later quadrature converter's input as wire. divided drives the PFD and a
* clock buffer of the logic, and each stage output a logic input.
xw_div_q_p div_q_p 0 cparasitic c=6f
xw_div_q_n div_q_n 0 cparasitic c=6f
xw_divided divided 0 cparasitic c=5f
xpfd_load divided_b divided vdd 0 sg13g2_inv_1
xlogic_load divided_buffered divided vdd 0 sg13g2_buf_2
xs3 state3_b state3 vdd 0 sg13g2_buf_1
xs2 state2_b state2 vdd 0 sg13g2_buf_1
xs1 state1_b state1 vdd 0 sg13g2_buf_1
xs0 state0_b state0 vdd 0 sg13g2_buf_1

.ic v(div_i_p)={vdd-0.1} v(div_i_n)={vdd-0.3} v(div_q_p)={vdd-0.1} v(div_q_n)={vdd-0.3}
.options method=trap

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in_p) v(in_n) v(div_i_p) v(div_i_n) v(clock_1g6) v(divided) v(state0) v(state1) v(state2) v(state3)
tran 2p 22n 0 5p
let input = v(in_p) - v(in_n)
let latch = v(div_i_p) - v(div_i_n)
wrdata divider_waves.txt input latch v(clock_1g6) v(divided) v(state0) v(state1) v(state2) v(state3)
.endc

.end
