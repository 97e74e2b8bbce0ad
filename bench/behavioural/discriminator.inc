.subckt discriminator_model vdd vss up dn up_out dn_out lol_up lol_dn
+ dead_zone=80p lol_advance=12p power=0.2e-3

* PULSE CANCELLATION
* Each side is gated by the other's complement, so the PFD reset pulse never reaches the delay-and-AND.
ain_adc [up dn] [up_digital dn_digital] discriminator_adc
aup_invert up_digital up_n discriminator_invert
adn_invert dn_digital dn_n discriminator_invert
aup_gate [up_digital dn_n] up_only discriminator_and
adn_gate [dn_digital up_n] dn_only discriminator_and

* DELAY AND AND
aup_late up_only up_late discriminator_dead_zone
adn_late dn_only dn_late discriminator_dead_zone
aup_out [up_only up_late] up_out_digital discriminator_and
adn_out [dn_only dn_late] dn_out_digital discriminator_and

* LOSS-OF-LOCK PATH
aup_lol_late up_only up_lol_late discriminator_lol_zone
adn_lol_late dn_only dn_lol_late discriminator_lol_zone
aup_lol [up_only up_lol_late] lol_up_digital discriminator_and
adn_lol [dn_only dn_lol_late] lol_dn_digital discriminator_and

aout_dac [up_out_digital dn_out_digital lol_up_digital lol_dn_digital] [up_out dn_out lol_up lol_dn] discriminator_dac
.model discriminator_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model discriminator_invert d_inverter rise_delay=5p fall_delay=5p
.model discriminator_and d_and rise_delay=5p fall_delay=5p
.model discriminator_dead_zone d_buffer rise_delay={dead_zone} fall_delay={dead_zone}
.model discriminator_lol_zone d_buffer rise_delay={dead_zone - lol_advance} fall_delay={dead_zone - lol_advance}
.model discriminator_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=10p t_fall=10p

* SUPPLY
Rsupply vdd vss {vdd*vdd/power}
.ends
