# Flow bench stopped under a calling make -j

In the CI run of 3868824 the flow bench failed at once, so flow_violations, setup_slack and hold_slack gave no value
and signoff/pll.toml ended SIGNOFF FAIL. The flow's log read:

    make[2]: *** No rule to make target '.../results/ihp-sg13g2/pll_ctrl/base/2_1_floorplan.sdc',
    needed by '.../results/ihp-sg13g2/pll_ctrl/base/2_floorplan.sdc'.  Stop.
    make[2]: *** Waiting for unfinished jobs....

That commit had `make test` run `$(MAKE) -j2 unit signoff`, so that the unit tests ran beside the sign-off. The
sub-make exported its job server in MAKEFLAGS, every bench that signoff started inherited it, and the flow bench's
own `make finish` in the stock flow ran its targets two at a time. The stock flow's Makefile does not order its
floorplan targets for that, and it stopped.

## Fix

`make test` now starts the unit tests in the background from the shell and runs `$(MAKE) signoff` without -j, then
prints the unit tests' log and fails when either failed. flow/run.py also drops MAKEFLAGS, MFLAGS, MAKELEVEL and
MAKEOVERRIDES from the environment of the flow's make, so that a caller's job server never reaches it
(tests/test_flow.py).
