.control
let half = {{half}}
stop when time > {{pre_roll}}
save {{saved}}
tran {{max_step}} {{total}}

* find the last FB edge of the pre-roll and the FB period
meas tran fb_a when v(FB)=$&half rise=LAST
{{fb_period}}

* place the first REF edge the step ahead of an FB edge past the pre-roll
let ref_delay = fb_a + fb_period - {{phase_step}}
let steps = 0
while ref_delay < {{first_reference}}
let ref_delay = ref_delay + fb_period
let steps = steps + 1
if steps > {{closing_steps}}
echo "closing: no FB period in the pre-roll"
quit 1
end
end

* Release the pump half an FB period ahead of the FB edge, so the first edge pair that the PFD sees carries
* exactly the step. PRESET falls at the same moment when it was held before.
let release = ref_delay + {{phase_step}} - fb_period/2
let release_end = release + 50e-12
alter @vref[pulse] = [ 0 {{vdd}} $&ref_delay {{edge}} {{edge}} {{ref_high}} {{ref_period}} ]
alter @ven_cp[pwl] = [ 0 0 $&release 0 $&release_end {{vdd}} ]
alter @vpreset[pwl] = [ 0 {{preset_level}} $&release {{preset_level}} $&release_end 0 ]
print fb_period ref_delay release
delete all
resume

* write the record after closing
set wr_singlescale
set wr_vecnames
wrdata {{data_file}} {{saved}}
.endc
.end
