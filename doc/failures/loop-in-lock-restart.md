# Loop: the in-lock run drifted away after its open-loop trim

The first in-lock run started the whole loop from the oscillator's averaged state with the tank set 60 mV apart, trimmed vctrl until the open loop read within 0.13 MHz of 5.2 GHz between 12 and 20 ns, and closed the loop at 16 ns with fb 20 ps late of the settled phase. The error grew from +20 to +34 ps in 10 cycles while vctrl fell 10 mV (tt, N = 26, schematic, scratch run with a preliminary fit). The oscillator had restarted from a small swing, and its frequency was still falling about 0.3 MHz/ns when the loop closed, so the trim held only for the window that measured it.

The whole loop is now written out flat, so that the oscillator's settled state from the model fit can restart the tank with a charge kick sized to its swing. The open loop then stays within about 0.3 MHz over 12 to 20 ns, its offset from the oscillator alone is the same within 0.1 MHz from one trim to the next (+2.27 and +2.17 MHz), and the same run returns from +20 ps towards its settled phase (+15.3 ps after 10 cycles).

The model deck settles at its own static offset, 28 ps from the transistor loop's at tt, and it answers differently on the two sides of that point. The prediction is therefore taken from the model's own settled phase, 20 ps away, like the transistor run's.

The charge kick left one more start-up effect. Within 3 ns of the restart the varactor gates draw about 17 fC from vctrl, because the varactor holds more charge at full swing than at its mean voltage, and vctrl fell 8.5 mV while C1's plate stayed put. C1 then gave the charge back through R1 with a time constant near 35 ns, all through the closed window, and moved the in-lock result by several picoseconds: at tt with N = 25 the error after 10 cycles read +15.5 ps with C1 preset at vctrl, and +8.6 ps with C1 preset 11.9 mV below it, where the two stood within 0.1 mV at 12 ns (schematic, scratch runs of `in_lock_run` on the same fit). The open runs now record C1's plate and move its preset until it lies within 0.2 mV of vctrl where the loop closes, which takes three or four open runs with the frequency trim.
