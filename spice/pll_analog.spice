.subckt pll_analog vdd vss ref_in band3 band2 band1 band0 bias_enable sspd_enable fll_enable
+ precharge gate lol_clear activity_clear out_enable
+ clk_out_p clk_out_n lol activity divided state3 state2 state1 state0 vctrl

* OSCILLATOR
xcoil  tank_p tank_n vdd coil
xvco   vdd vss tank_p tank_n vctrl band3 band2 band1 band0 ibias_vco vco_core
xout   vdd vss tank_p tank_n clk_out_p clk_out_n ibias_out out_enable output_buffer

* SUB-SAMPLING PATH
xsb    vdd vss tank_p tank_n sb_p sb_n sample_clock vmid ibias_sb sampler_buffer
xsspd  vdd vss sb_p sb_n sample_clock ibias_sspd vcm sspd_enable vctrl sspd
xlf    vdd vss vctrl vmid precharge loop_filter

* DIVIDER CHAIN
* The replica buffer gives the divider the same delay from the tank as the sampler sees.
xsbr   vdd vss tank_p tank_n sbr_p sbr_n sample_clock vmid ibias_sbr sampler_buffer
xdiv   vdd vss sbr_p sbr_n div_i_p div_i_n div_q_p div_q_n ibias_div cml_divider
xc2c   vdd vss div_i_p div_i_n clock_1g6 ibias_c2c cml_to_cmos
xtspc  vdd vss clock_1g6 gate divided state3 state2 state1 state0 tspc_divider

* FREQUENCY-LOCKED HELPER
xref   vdd vss ref_in sample_clock pfd_reference ibias_ref vcm ref_buffer
xpfd   vdd vss pfd_reference divided up dn pfd
xdisc  vdd vss up dn up_out dn_out lol_up lol_dn act_up act_dn discriminator
xfll   vdd vss up_out dn_out fll_enable vctrl ibias_fll fll_pump
xlol   vdd vss lol_up lol_dn lol_clear lol lol_flop
xact   vdd vss act_up act_dn activity_clear activity lol_flop

* BIAS
xbias  vdd vss bias_enable vmid vcm ibias_vco ibias_sb ibias_sbr ibias_sspd ibias_div ibias_c2c
+ ibias_ref ibias_fll ibias_out bias

* WIRE LOADS
* Estimated from the floorplan: the tank and the bias lines run across the macro, the rest are local.
* The divider, its converter and the retiming flop abut, so those nets get no more here. ref_buffer's
* replica holds the logic clock buffer on divided, and pfd_reference runs to the PFD as divided does.
* The Q outputs carry the input of the later quadrature converter as wire.
xw_tank_p   tank_p vss cparasitic c=20f
xw_tank_n   tank_n vss cparasitic c=20f
xw_sb_p     sb_p vss cparasitic c=4f
xw_sb_n     sb_n vss cparasitic c=4f
xw_sbr_p    sbr_p vss cparasitic c=4f
xw_sbr_n    sbr_n vss cparasitic c=4f
xw_div_q_p  div_q_p vss cparasitic c=6f
xw_div_q_n  div_q_n vss cparasitic c=6f
xw_divided  divided vss cparasitic c=5f
xw_sample   sample_clock vss cparasitic c=20f
xw_pfdref   pfd_reference vss cparasitic c=5f
xw_up       up vss cparasitic c=3f
xw_dn       dn vss cparasitic c=3f
xw_up_out   up_out vss cparasitic c=5f
xw_dn_out   dn_out vss cparasitic c=5f
xw_lol_up   lol_up vss cparasitic c=3f
xw_lol_dn   lol_dn vss cparasitic c=3f
xw_act_up   act_up vss cparasitic c=3f
xw_act_dn   act_dn vss cparasitic c=3f
xw_vctrl    vctrl vss cparasitic c=20f
xw_vmid     vmid vss cparasitic c=20f
xw_vcm      vcm vss cparasitic c=20f
xw_i_vco    ibias_vco vss cparasitic c=20f
xw_i_sb     ibias_sb vss cparasitic c=20f
xw_i_sbr    ibias_sbr vss cparasitic c=20f
xw_i_sspd   ibias_sspd vss cparasitic c=20f
xw_i_div    ibias_div vss cparasitic c=20f
xw_i_c2c    ibias_c2c vss cparasitic c=20f
xw_i_ref    ibias_ref vss cparasitic c=20f
xw_i_fll    ibias_fll vss cparasitic c=20f
xw_i_out    ibias_out vss cparasitic c=20f
xw_out_p    clk_out_p vss cparasitic c=15f
xw_out_n    clk_out_n vss cparasitic c=15f
.ends pll_analog
