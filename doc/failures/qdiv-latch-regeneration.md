# Quadrature divider: latches too weak to regenerate

The first master-slave divider used hold pairs of w=4u l=0.13u in three-unit latches. At the balance point each hold device carried about 250 uA with 0.37 V of overdrive, so the loop gain gm times the 583 ohm load was about 0.8. The latch never left its balance point and the outputs moved by 15 mV at 5.2 GHz (plain ngspice, tt, schematic, ideal-edged CML source into the divider).

The hold pairs are now w=16u and the track and clock pairs w=12u. The divider then toggles at tt and at ss_hot. Narrower pairs (8u to 10u) and four-unit latches without wider pairs failed the same way.
