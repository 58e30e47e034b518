# Bias: start-up device stayed on at ff_cold

In the first start-up circuit the sense transistor was a quarter of `xmn1` and the pull-up a single w=0.15u l=10u PMOS. At ff_cold the pull-up was strong enough that `kick` rested at 0.38 V with the core running, so the kick transistor conducted and shifted the operating point (operating point in plain ngspice, schematic).

The sense transistor is now a full copy of `xmn1` and the pull-up is two such PMOS in series. The sense device sinks at least 4.7 times the pull-up current, and `kick` rests at 3 to 7 mV at tt, ss_hot, ff_cold, ss_cold and ff_hot. Removing the kick transistor leaves `ib_cp` unchanged to six digits at those corners where the core still starts. Without it the core stays at 0.14 nA at ss, 1.14 V, -40 C after a 1 us supply ramp, so it is needed.
