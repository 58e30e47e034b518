# Model fit: detector offsets too narrow at ff_cold

With nine fb offsets (0, ±25, ±75, ±125 and ±175 ps from the source edge plus an 80 ps guess of the reference buffer delay), the ff_cold fit failed with one fb-leading cycle where it needs two (model bench, ff_cold, run `build/sim-model-model-ff_cold`). The reference buffer takes 66 ps at ff_cold, so every offset landed 14 ps later at the detector and the -125 ps cycle led by only 96 ps, inside the 100 ps that the timing fit asks for. At ss_hot the buffer takes 105 ps and the same shift goes the other way.

The fit runs eleven offsets again, out to ±225 ps, so that two cycles lead by more than 100 ps on either side at every corner. The charge fit still takes only the four cycles within 100 ps.
