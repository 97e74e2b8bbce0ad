PFD alignment: the SSPD's zero against the sampling edge, and the PFD error when the sampler sits on it

.param fvco=3.2e9 amplitude=0.46 tank_ohm=60
.param sweep_first=130p sweep_step=5p lead=0
.csparam vdd_value={vdd}
.csparam start_time=200n
.csparam first_offset={sweep_first}
.csparam stop_time=440n

* TANK STAND-IN
* The tank's amplitude at typical, a little under 3.2 GHz so that its crossing slides later against
* the sampling edge by sweep_step a reference cycle. A first short run sets lead, so that the sampling
* instant nearest start_time comes sweep_first after a rising crossing. The sampler buffer's delay (about
* 95 ps) comes off sweep_first, so the sweep starts with its output about 35 ps before the instant and
* passes the zero, which lies 10 to 25 ps before it.
.func slide() {sweep_step/10n}
btankp tank_p 0 v = vdd + amplitude*sin(2*pi*fvco*(1 - slide())*(time - lead))
btankn tank_n 0 v = vdd - amplitude*sin(2*pi*fvco*(1 - slide())*(time - lead))
rtankp tank_p tp {tank_ohm}
rtankn tank_n tn {tank_ohm}
xw_tank_p tp 0 cparasitic c=20f
xw_tank_n tn 0 cparasitic c=20f

* SUPPLIES, BIAS AND REFERENCE
vdd vdd 0 {vdd}
vbias_enable bias_enable 0 {vdd}
xbias vdd 0 bias_enable vmid vcm ibias_vco ibias_sb ibias_sbr ibias_sspd ibias_div ibias_c2c ibias_ref ibias_fll
+ ibias_out bias
xd_vco ibias_vco ibias_vco 0 0 sg13_lv_nmos w=4u l=1u
xd_fll ibias_fll ibias_fll 0 0 sg13_lv_nmos w=4u l=1u
xd_out ibias_out ibias_out 0 0 sg13_lv_nmos w=4u l=1u
vref ref_source 0 pulse(0 {vdd} 2n 200p 200p 4.8n 10n)
rref ref_source ref_in 50
xref vdd 0 ref_in sample_clock pfd_reference ibias_ref vcm ref_buffer
xw_sample sample_clock 0 cparasitic c=20f
xw_pfdref pfd_reference 0 cparasitic c=5f

* SAMPLER
* The pump works into vmid through the 0 V source that reads its current.
xsb vdd 0 tp tn sb_p sb_n sample_clock vmid ibias_sb sampler_buffer
xsspd vdd 0 sb_p sb_n sample_clock ibias_sspd vcm vdd pump sspd
vpump pump pump_load 0
rpump pump_load vmid_stiff 100
cpump pump 0 1p
vmid_stiff vmid_stiff 0 {vdd/2}
xw_sb_p sb_p 0 cparasitic c=4f
xw_sb_n sb_n 0 cparasitic c=4f

* DIVIDER CHAIN AND PFD
xsbr vdd 0 tp tn sbr_p sbr_n sample_clock vmid ibias_sbr sampler_buffer
xdiv vdd 0 sbr_p sbr_n div_i_p div_i_n div_q_p div_q_n ibias_div cml_divider
xc2c vdd 0 div_i_p div_i_n clock_1g6 ibias_c2c cml_to_cmos
xtspc vdd 0 clock_1g6 gate divided state3 state2 state1 state0 tspc_divider
xpfd vdd 0 pfd_reference divided up dn pfd
cup up 0 5f
cdn dn 0 5f
xw_sbr_p sbr_p 0 cparasitic c=4f
xw_sbr_n sbr_n 0 cparasitic c=4f
xw_div_q_p div_q_p 0 cparasitic c=6f
xw_div_q_n div_q_n 0 cparasitic c=6f
xw_divided divided 0 cparasitic c=5f
xlogic divided_buffered divided vdd 0 sg13g2_buf_2
xs3 state3_b state3 vdd 0 sg13g2_buf_1
xs2 state2_b state2 vdd 0 sg13g2_buf_1
xs1 state1_b state1 vdd 0 sg13g2_buf_1
xs0 state0_b state0 vdd 0 sg13g2_buf_1
rgate gate vdd 2k

.ic v(div_i_p)={vdd-0.1} v(div_i_n)={vdd-0.3} v(div_q_p)={vdd-0.1} v(div_q_n)={vdd-0.3}
.options method=trap rshunt=1e12

.control
set num_threads=1

* LEAD OF THE TANK
tran 4p 15n 0 4p
let half = vdd_value/2
meas tran instant when v(sample_clock)=$&half fall=2
let place = instant + floor((start_time - instant)/10n + 0.5)*10n
let lead_value = place - first_offset
alterparam lead=$&lead_value
reset

* SWEEP
tran 1p $&stop_time 0 4p
let held = v(xsspd.hold_p) - v(xsspd.hold_n)
let pump_current = i(vpump)
set wr_singlescale
set wr_vecnames
wrdata alignment_waves.txt v(sample_clock) v(sb_p) v(sb_n) pump_current v(divided) v(pfd_reference) v(xref.edge_p) v(xref.edge_n) held
rusage trantime
shell python3 $ROOT/bench/alignment_measure.py alignment_waves.txt --start $&start_time --vdd $&vdd_value
.endc

.end
