* Phase detector stand-in, XSPICE gates
.subckt pfd REF FB RSTB UP UPB DN DNB VDD VSS
.model pfd_adc adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model pfd_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=30p t_fall=30p)
.model pfd_flop d_dff(clk_delay=60p set_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.model pfd_and d_and(rise_delay=300p fall_delay=300p)
.model pfd_nand d_nand(rise_delay=1p fall_delay=1p)
.model pfd_high d_pullup(load=0)
.model pfd_inv d_inverter(rise_delay=1p fall_delay=1p)
apfd_in [REF FB RSTB] [dref dfb drstb] pfd_adc
ahigh dhigh pfd_high
aup dhigh dref NULL dreset dup dupb pfd_flop
adn dhigh dfb NULL dreset ddn ddnb pfd_flop
aboth [dup ddn] dboth pfd_and
anot dboth dboth_n pfd_inv
areset [dboth_n drstb] dreset pfd_nand
apfd_out [dup dupb ddn ddnb] [UP UPB DN DNB] pfd_dac
.ends pfd
