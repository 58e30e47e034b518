# Model: Icarus ran backwards under the analog solver

## Symptom

With the model deck on Gear integration, the logic bench around the ff_cold fit (case `n25_between_bands`) stopped on "time reversal (3.314258e-06->3.314250454e-06) in Icarus Shim VPI", after d_cosim had warned that the XSPICE time was behind its own. clk100 had reached the logic at 3.314258 us, and the analog solver then finished the step at 3.3142505 us. d_cosim can't undo what Icarus has already run, so the logic could have seen a clock edge twice.

## Cause

When the logic answers an input and the analog step ends more than d_cosim's output delay (then 20 ps) after it, d_cosim shortens the step to just past the logic's time so that the answer is not lost, and the solver may cut that shortened step again, to a time before the logic's. With steps of up to 80 ps this happened every few microseconds. Moving the logic's events away from the fast edges did not cure it: with clk100 1 ns after the reference edge, fb, `pe_flag`, `vc_lo` and `vc_hi` half a reference period late, and the count passed on only while the gate is shut, the tt fit still reversed at 0.987 us.

## Fix

The logic's output delay is 100 ps, longer than the 80 ps step limit (`LOGIC_DELAY` and `MAX_STEP` in `model/lock.py`), so d_cosim never shortens a step and runs the logic only on steps that the solver has accepted. The deck keeps the other measures, which cost nothing, and a run whose log shows d_cosim's warnings fails. In the clean-clone CI run of commit e430890 the `logic` bench around the tt fit printed `failures = 0`. The two cases that had reversed also ran clean at the tt and ff_cold fits, and the bench passed every case at all three corners' fits, in runs outside CI.
