* pfd stand-in: digital tri-state pfd with a 40 ps reset and a retimed sign sampler, no watchdog
.subckt pfd VDD VSS REF_D FB ARM UP UPB DN DNB SIGN

* inputs
Aref [REF_D] [ref_level] pfd_input
Afb [FB] [fb_level] pfd_input
.model pfd_input adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=1e-12 fall_delay=1e-12
Ahigh high_level pfd_high
.model pfd_high d_pullup

* phase detector
Aup high_level ref_level null reset_level up_level up_inverse pfd_flop
Adn high_level fb_level null reset_level dn_level dn_inverse pfd_flop
Areset [up_level dn_level] reset_level pfd_reset
.model pfd_flop d_dff clk_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12
.model pfd_reset d_and rise_delay=40e-12 fall_delay=1e-12

* sign sampler, SIGN high when FB is early
Asample fb_level ref_level null null sample_level null pfd_flop
Aref_inverse ref_level ref_inverse pfd_inverter
Aretime sample_level ref_inverse null null sign_level null pfd_latch
.model pfd_inverter d_inverter rise_delay=1e-12 fall_delay=1e-12
.model pfd_latch d_dlatch data_delay=1e-12 enable_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12

* outputs
Aout [up_level up_inverse dn_level dn_inverse sign_level] [UP UPB DN DNB SIGN] pfd_output
.model pfd_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=15e-12 t_fall=15e-12
.ends pfd
