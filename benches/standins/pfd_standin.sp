* pfd stand-in: digital tri-state pfd with a 40 ps reset, a retimed sign sampler and the 0.25 ns limit on
* proportional pulses while ARM is high, no watchdog
.subckt pfd VDD VSS REF_D FB ARM UP UPB DN DNB SIGN UPP UPPB DNP DNPB TRIP

* inputs
Aref [REF_D] [ref_level] pfd_input
Afb [FB] [fb_level] pfd_input
Aarm [ARM] [arm_level] pfd_input
.model pfd_input adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12
Ahigh high_level pfd_high
.model pfd_high d_pullup
Alow low_level pfd_low
.model pfd_low d_pulldown

* phase detector
Aup high_level ref_level null reset_level up_level up_inverse pfd_flop
Adn high_level fb_level null reset_level dn_level dn_inverse pfd_flop
Areset [up_level dn_level] reset_level pfd_reset
.model pfd_flop d_dff clk_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model pfd_reset d_and rise_delay=40e-12 fall_delay=1e-12

* proportional pulse limit
Aup_late up_level up_late pfd_limit
Adn_late dn_level dn_late pfd_limit
.model pfd_limit d_buffer rise_delay=250e-12 fall_delay=1e-12
Aup_stop [up_late arm_level] up_stop pfd_nand
Adn_stop [dn_late arm_level] dn_stop pfd_nand
.model pfd_nand d_nand rise_delay=1e-12 fall_delay=1e-12
Aup_prop [up_level up_stop] up_prop pfd_and
Adn_prop [dn_level dn_stop] dn_prop pfd_and
.model pfd_and d_and rise_delay=1e-12 fall_delay=1e-12
Aup_prop_inverse up_prop up_prop_inverse pfd_inverter
Adn_prop_inverse dn_prop dn_prop_inverse pfd_inverter

* sign sampler, SIGN high when FB is early
Asample fb_level ref_level null null sample_level null pfd_flop
Aref_inverse ref_level ref_inverse pfd_inverter
Aretime sample_level ref_inverse null null sign_level null pfd_latch
.model pfd_inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
.model pfd_latch d_dlatch data_delay=1e-12 enable_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12

* outputs, TRIP low without a watchdog
Aout [up_level up_inverse dn_level dn_inverse sign_level up_prop up_prop_inverse dn_prop dn_prop_inverse low_level]
+ [UP UPB DN DNB SIGN UPP UPPB DNP DNPB TRIP] pfd_output
.model pfd_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=15e-12 t_fall=15e-12
.ends pfd
