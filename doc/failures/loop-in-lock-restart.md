# Loop: the in-lock run drifted away after its open-loop trim

## Symptom

The first in-lock run (tt, N = 26, schematic, with a preliminary fit) started the whole loop from the oscillator's averaged state with the tank set 60 mV apart, trimmed vctrl until the open loop read within 0.13 MHz of 5.2 GHz between 12 and 20 ns, and closed the loop at 16 ns with fb 20 ps late of the settled phase. The error grew from +20 to +34 ps in 10 cycles while vctrl fell 10 mV.

## Cause

The oscillator had restarted from a small swing, and its frequency was still falling about 0.3 MHz/ns when the loop closed, so the trim held only for the window that measured it. After the restart was cured, a second effect remained. Within 3 ns of the restart the varactor gates draw about 17 fC from vctrl, because the varactor holds more charge at full swing than at its mean voltage, and vctrl fell 8.5 mV while C1's plate stayed put. C1 then gave the charge back through R1 with a time constant near 35 ns, all through the closed window. At tt with N = 25 the error after 10 cycles read +15.5 ps with C1 preset at vctrl and +8.6 ps with C1 preset 11.9 mV below it, where the two stood within 0.1 mV at 12 ns.

## Fix

The whole loop is written out flat, so that the oscillator's settled state from the model fit restarts the tank with a charge kick sized to its swing. The open runs record C1's plate and move its preset until it lies within 0.2 mV of vctrl where the loop closes. The model deck settles at its own static offset, so the prediction is taken from the model's own settled phase, 20 ps away, like the transistor run's. In the clean-clone CI run of commit e430890 every in-lock run ended within 8.2% of the model (`model_agreement` 9.85, 8.71 and 9.50% at tt, ss_hot and ff_cold).
