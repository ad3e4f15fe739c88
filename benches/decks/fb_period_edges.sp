* FB period from the last two FB edges of the pre-roll
let fb_to = fb_a - 1e-9
meas tran fb_b when v(FB)=$&half rise=LAST to=$&fb_to
let fb_period = fb_a - fb_b
