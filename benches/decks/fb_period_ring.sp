* FB period from the ring, for a pre-roll that holds a single FB edge
meas tran ring_span trig v({{ring}}) val=$&half rise=1 from={{start}} targ v({{ring}}) val=$&half rise={{last_edge}} from={{start}}
let fb_period = {{divide}} * ring_span / {{cycles}}
