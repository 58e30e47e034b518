# Logic: the loop closed with vctrl still on the gain count's tap

## Symptom

In the model deck with the first `pll_ctrl` (tt fit, cold start), every settling began about 0.1 V from vmid, and `vc_hi` toggled from the first pump pulses onward while the loop pulled in.

## Cause

The logic went from its second gain count straight into SETTLE. That count holds vctrl at vmid + 0.1 V, and the tap returned to vmid only in the cycle before preset fell, 10 ns before the loop closed, so the preset buffer had no time to pull vctrl back.

## Fix

A state PARK holds vctrl at vmid with the pump off for 10 cycles (100 ns) before SETTLE, after the gain counts, after a forced band and before a retry. The preset settles a 0.2 V tap step within 2 mV in 100 ns (row `preset_step`), so the loop closes from vmid, and lock from reset takes 0.1 us longer. In the clean-clone CI run of commit e430890 the `logic` bench around the tt fit printed `failures = 0`, and in its starting-phase cases the comparators fired during the first 1.5 us of SETTLE in four of eight phases, which the blanking covers.
