# CI: the prescaler's configuration starved beside towrel's

signoff/prescaler.toml runs beside signoff/towrel.toml in `make test`, at nice 10, so that it takes the cores that towrel's loop runs leave idle. In the clean-clone CI run of commit 41100f3 its six prescaler runs got about a tenth of a core each while towrel's runs filled the machine, and every one of them hit the bench's 20-minute time-out, so the configuration failed with no figure.

The bench's time-out in signoff/prescaler.toml is now 60 minutes, which covers the wait for idle cores; the runs themselves take 2 to 4 CPU minutes each. Running the configuration at the same priority instead would have delayed the start of towrel's loop runs, which set the length of CI (ci-loop-dispatch.md), by about 2.5 minutes.
