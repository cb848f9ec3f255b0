# The flow bench under make test

The flow bench passed when it was run alone (`signoff sim signoff/towrel.toml flow`) and failed within seconds in `bash .ci/run` on a clean clone before this fix, where it stopped at the floorplan with "No rule to make target ... 2_1_floorplan.sdc".
`make test` starts signoff with `-j3 -Otarget`, and the flow's own make inherited those flags through MAKEFLAGS and ran the stock flow's steps out of order.
`make -j3 -Otarget flow` on the same tree failed the same way.

flow/run_flow.py now removes MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES from the flow's environment.
`make -j3 -Otarget flow` then gave setup slack 0.695 ns, hold slack 0.086 ns and no violations, the figures of the bench run alone, and `bash .ci/run` on a clean clone of 8582775 gave the same.
