* settling run, behavioural oscillator and divider fitted at this corner
{{includes}}
Vdd VDD 0 dc {{vdd}}
{{sources}}
Vref ref_drive 0 pulse(0 {{vdd}} 1 {{edge}} {{edge}} {{ref_high}} {{ref_period}})
Rref ref_drive REF {{ref_ohms}}

* PFD, pump and filter on transistors
xpfd REF FB EN_CP UP UPB DN DNB VDD 0 pfd
xpump UP UPB DN DNB EN_CP PRESET PSEL0 PSEL1 I0 I1 I2 I3 IREF_PUMP PUMP VDD 0 charge_pump
{{bandgap}}
xfilter PUMP VCTRL 0 loop_filter

* oscillator from the settled tuning curve, and its VCTRL load
Cring VCTRL 0 {{c_ring}}
aoscillator VCTRL clock oscillator
.model oscillator d_osc(cntl_array=[{{controls}}] freq_array=[{{rates}}] duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* divider by N, bridged to the PFD input
adivider clock feedback divider
.model divider d_fdiv(div_factor={{divide}} high_cycles={{high_cycles}} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
abridge [feedback] [FB] bridge
.model bridge dac_bridge(out_low=0 out_high={{vdd}} out_undef={{half}} t_rise=40p t_fall=40p)
.ic {{filter_state}}

* Newton's first try at the operating point ends in NaN at the slow corner with the bandgap in the deck, so the
* solver goes straight to gmin stepping, which finds the same point at typical and fast.
.options method=trap noopiter
{{control}}
