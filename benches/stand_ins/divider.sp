* Divider stand-in, XSPICE counter

* Divides by the parameter ndiv; P0..P2 and EN are not read.
.subckt divider CLK P0 P1 P2 EN FB VDD VSS
.param ndiv=12
.model div_adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model div_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=40p t_fall=40p)
.model div_count d_fdiv(div_factor={ndiv} high_cycles={ndiv/2} i_count=0 rise_delay=100p fall_delay=100p)
adiv_in [CLK] [dclk] div_adc
acount dclk dfb div_count
adiv_out [dfb] [FB] div_dac
.ends divider
