# Quadrature divider: adjust tail in triode at ss_hot

## Symptom

The adjust pair was 4u/0.26u with a half-unit tail on `vcml` and its reference gate on `vmid`. At ss_hot `vmid` is 0.57 V, the pair's common source `at` sits at 0.10 to 0.13 V, and the tail leaves saturation. A DC sweep of `dcc_ctl` with the clock static (plain ngspice, quad bench circuit, schematic, ss_hot) gives ckp - ckn from -26 mV to +51 mV. The transient sweep gives -5.5 to +10.8 degrees, with -0.7 degree at `dcc_ctl` = 0.55 V. The negative side is half the positive one, and the positive side needs `dcc_ctl` near 0.75 V, above what the OTA reaches there (its output stops near 0.70 V).

A trial with the pair at 24u/0.26u and a one-unit tail (200 uA) gave -72 to +107 mV with `at` at 0.16 to 0.21 V, and that trial was not kept while the sensor offset (`dcc-ss-hot-sensor.md`) railed the corrector.

## Cause

The tail sees `vcml` (0.69 V at ss_hot) on its gate, so its vdsat (PSP `vdss`) is 0.32 V at 0.26 um length and 0.25 V at 0.13 um, the highest-threshold length. With `vmid` at 0.57 V the pair's gate-source voltage must then stay under 0.30 V at about 100 uA, which needs a pair near 100 um wide. The pair's drains sit on ckp and ckn, and a pair of 32 um or more there slows the clock buffer so much that the divider no longer leaves its balance point at ss_hot (schematic, no start-up kick). With a kick it still divides, so the clock load, not the speed, is what stops it.

| attempt (ss_hot, schematic) | `at` at vmid - 0.12 V | tail vds - vdsat | result |
|---|---|---|---|
| pair 24u/0.26u, tail 4u/0.26u | 0.18 V | -0.14 V | tail in triode over the whole range |
| pair 40u/0.5u, tail 2 x 1.5u/0.13u | 0.24 V | 0.00 V | divider does not start at 32 um and up |
| pair 96u/0.5u behind 8u/0.26u cascodes, tail 2 x 1.5u/0.13u | 0.28 V | +0.035 V | kept |

## Fix

The pair is now 96u/0.5u (ng=16), where the threshold is lower than at 0.26 um, and each drain reaches its clock line through an 8u/0.26u cascode with its gate on vdd. The clock lines see only the cascodes' drains. The tail is two 1.5u/0.13u devices (95 uA at ss_hot), one at each end of the lower row so that the cell stays mirror-symmetric, and vdd reaches the cascode gates down the clock spine. The extracted wiring on ckp and ckn is 16.5 and 16.2 fF, against 16.1 and 15.9 fF before. The cell grew from 92.9 x 52.3 um (4861 um²) to 132.2 x 53.1 um (7021 um²).

The DC sweep below holds the clock static at its common level and drives `dcc_ctl` from a source at `vmid` plus the offset (plain ngspice, schematic). Margins are vds - vdsat from the PSP operating point.

| corner | vmid | ckp - ckn at -0.12 / +0.12 V | `at` over the range | tail margin | least pair margin | least cascode margin |
|---|---|---|---|---|---|---|
| tt | 0.60 V | -40.7 / +43.5 mV | 0.29 to 0.39 V | +0.079 V | +0.148 V | +0.091 V |
| ss_hot | 0.57 V | -45.4 / +48.2 mV | 0.28 to 0.38 V | +0.035 V | +0.055 V | +0.076 V |
| ff_cold | 0.63 V | -38.4 / +40.8 mV | 0.32 to 0.43 V | +0.123 V | +0.215 V | +0.086 V |

Every sweep is monotonic. The transient phase comes from the `qdiv_open` bench deck with the same `dcc_ctl` source (plain ngspice, 50 % input at 5.2 GHz). The extracted netlist is the one written by `signoff run signoff/qdiv.toml`.

| offset from vmid | -0.12 V | -0.10 V | -0.06 V | 0 | +0.06 V | +0.08 V | +0.10 V | +0.12 V |
|---|---|---|---|---|---|---|---|---|
| ss_hot, schematic | -10.0° | | -6.2° | 0.0° | +6.4° | | | +10.7° |
| ss_hot, extracted | -8.0° | -7.3° | -5.2° | -0.6° | +4.1° | +5.3° | +6.3° | Q swing 0.098 V |
| tt, schematic | -12.6° | | -8.8° | 0.0° | +9.1° | | | +13.4° |
| tt, extracted | -11.0° | | | -0.6° | | | | +10.5° |
| ff_cold, schematic | -12.7° | | -9.8° | 0.0° | +10.1° | | | +13.5° |
| ff_cold, extracted | -12.0° | | | -0.6° | | | | +11.6° |

The schematic covers ±8 degrees within `vmid` ± 0.12 V at every corner. The extracted divider at ss_hot does not. Its slope is about 70 % of the schematic one, it reaches -8.0 degrees at -0.12 V but only +6.3 degrees at +0.10 V, and at +0.12 V the Q output's differential swing falls to 0.098 V, under the bench's 0.1 V. The divider's own speed margin at ss_hot (`qdiv-layout-wire-load.md`) limits the positive side, because a later Q edge shortens the slave latch's track phase. The sign-off row `qdiv_open_phase` is unchanged at -0.60, -0.60 and -0.56 degrees (tt, ss_hot, ff_cold).

Near `vmid` the adjustment moves the phase by about 105 degrees a volt at ss_hot (schematic) and 75 degrees a volt extracted, against 23 degrees a volt before. The pair also puts about 19 fF of wiring and a 96u/0.5u gate on `dcc_ctl`. The corrector's loop gain and its integrating capacitor have to be set for this slope.
