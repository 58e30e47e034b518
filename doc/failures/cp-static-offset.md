# Pump: static phase offset grew at the lowest trim code

## Symptom

With the split tuned at trim code 3, the `pfdcp` bench found the zero-charge point at −8.6 ps at ss_hot, outside the ±5 ps of `static_phase_error`. The oscillator gain had risen to near 300 MHz/V, so the fit picks code 0 (150 uA) at tt and ss_hot and code 1 at ff_cold.

## Cause

Searches of the zero-charge point with the code forced to 0 and to 3, a bench setting that is not kept, split the error in two parts at each corner. A charge of about −1.3 fC (tt) to −2.2 fC (ss_hot) a cycle does not scale with the pump current and comes from the switches' channel charge, which leaves the switch in a different ratio than it came. A timing part of +3 to +5 ps comes from the split and the current mismatch. At code 3 the two nearly cancel, and at code 0 the charge part doubles in picoseconds. The dump buffer is not the cause, because an ideal follower in its place moved the ss_hot point by under 1 ps in the same kind of search.

## Fix

The split's pass gate pmos went from 2.5 um to 1.75 um, which moves the timing part by about +4 ps at tt and +6 ps at ss_hot. In the clean-clone CI run of commit e430890 `static_phase_error` was +1.95 ps at tt, −3.32 ps at ss_hot and +2.72 ps at ff_cold at the codes that the fit picks. The cost is a later turn-off of the up pair. `signoff sim signoff/pll.toml pfd --corner tt,ss_hot,ff_cold` at commit dea9ca9 prints `gate_skew_ps` of 10.7, 13.7 and 7.7 ps, the time by which the up and down switch gates part at the end of a pulse.

The dump buffer's offset grows towards the ends of the vctrl window, to about +12 to +35 mV at 0.35 V and −6 to −27 mV at vdd − 0.35 V (DC, codes 0 to 3), where only one of its two input pairs works. With the 2.5 um pass gate, at tt and code 0, the zero-charge point moved from −1.5 ps at a lock point of 0.45 V to −5.6 ps at 0.75 V, so a lock point far from vmid can still leave the window. These DC and forced-code figures come from runs that are not in the repository.
