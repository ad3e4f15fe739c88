# Buffer halves still fight with both inputs held high

With the 8% mirror skew the static bench (benches/buffer_static.sp) holds OUT low with no fight for equal stopped inputs from 0 V to 0.5 V at all corners. With both inputs held equal at 0.75 V or 1.0 V the tails lose headroom, the stage nodes stay near the first inverter trip point and the two output halves fight. The current is then 300 uA typical and 460 uA fast, and the worst point of the two-input sweep is 383 uA typical, 275 uA slow and 506 uA fast. This is not fixed. It matters only if the ring can stop with both nodes of a pair at the same level above about 0.6 V.
