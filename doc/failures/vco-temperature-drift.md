# Oscillator: a threshold-tracking varactor bias doubled the drift with temperature

The varactor channels first sat on `vvar`, a source follower one threshold below vmid, so that the capacitance step followed the threshold. Locked at -40 C and heated to 125 C with the band and vctrl fixed, band 9 then moved +47 MHz at tt (0.8 of a band step) and about +70 MHz at ff, 1.26 V (1.3 steps). At ff the band still reached its -40 C frequency, but only at vctrl = 0.94 V against a window edge of 0.96 V (45 ns transients in plain ngspice, schematic, vcobuf as load). The rest of the tank raises the frequency as it heats. A varactor biased from a fixed voltage lowers it as its threshold falls, and the follower cancelled that.

`vvar` now comes from an rppd divider at 0.16 vdd, and the varactor has 12 devices a side instead of 10. The same case moves +25 MHz at tt and +49 MHz at ff, and the band reaches its -40 C frequency at vctrl = 0.72 V at tt and 0.88 V at ff.
