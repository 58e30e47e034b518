# CI: short configurations timed out at the lowest priority

## Symptom

In the clean-clone run of commit 4e411eb, `make` ran `signoff/qdiv.toml` and `signoff/crossings.toml` beside the main configuration under `nice -n 19`, and both ended SIGNOFF FAIL. Every `qdiv_open` run, the crossings' `vco` and `divider` runs at ss_cold and one `outbuf_hold` run stopped at the sign-off's 30-minute time-out ("ngspice had not finished after 30 minutes"). The main configuration ended SIGNOFF OPEN in 3426 s, and the whole run took 3453 s.

## Cause

The main configuration keeps every core busy for about its first 40 minutes. While that lasts, a run at the lowest priority gets about a seventieth of the share of a run at normal priority, so a run of a few CPU minutes waits past the time-out, which counts wall time.

## Fix

Both configurations set `patience = 4`, which gives their runs four times the usual time-outs. In the clean-clone run of commit e430890 both ended SIGNOFF PASS, 3759 s after they started and 361 s after the main configuration, and the whole run took 3783 s. The crossings' `vco` runs printed 3603 to 3752 s of elapsed analysis time for about 300 s of work.
