# Power rings outside the die

The first run of the flow set a core margin of 10 µm to keep the die small, and the power grid step stopped with
PDN-0351: the platform's core rings did not fit between the core and the die edge, by 6.42 µm in x and 5.16 µm in y.
The rings of the ihp-sg13g2 grid need the platform's own margin of 17.5 µm, so flow/config.mk leaves CORE_MARGIN at
the platform's value and keeps the die small through the core utilisation instead.
