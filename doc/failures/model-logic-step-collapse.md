# Model: the deck with the logic stalled at an fb edge at ff_cold

## Symptom

The first model deck with the logic used trap integration, like every other deck of the project. At ff_cold its cold start (the `model` bench at commit deaab2e) locked at 4.16 us and then stalled at 6.348 us. The time step collapsed at the start of an fb edge and the run made no progress in 8 minutes of CPU, where tt and ss_hot finished 10 us in 15 to 18 s.

## Cause

Between edges the fb node's 5 ps RC took steps of 80 ps, and trap left it ringing with alternating signs. In trial decks, one whose logic saw no fb edges (a constant on that input) ran through, and one clocked by a fixed XSPICE oscillator stalled at the same place, so the logic's events at the edge met the ringing node and the step never recovered. A wider fb edge or Gear integration each ran the 10 us in 18 to 20 s.

## Fix

The deck uses Gear integration and keeps the 5 ps edge. In the clean-clone CI run of commit e430890 the cold start locked at 4.104 us at ff_cold (`lock_time`), and the `logic` bench around the tt fit printed `failures = 0`. The logic bench also passed every case at the ss_hot and ff_cold fits in runs outside CI.
