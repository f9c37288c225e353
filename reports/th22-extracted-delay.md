# TH22 at 0.5 V: delays of the extracted vr_dh__th22_1

We measured Z of the extracted vr_dh__th22_1 at the two corners of the vr_dh specification. The figures set the vector time (step_ns) of the logic check in sign-off, and they are compared with point p045 of "TH22 at 0.5 V: first sizing of vr_dh__th22_1", whose sizes the cell was built with.

## Bench

- The netlist is build/extracted/vr_dh__th22_1.spice as `signoff extract` writes it (flat, 12 devices and their wiring capacitance). Sign-off simulates the same netlist.
- Models come from the section of the kit's combined library (sky130.lib.spice) that the corner's process names, at the corner's temperature. VPWR and VPB are at VDD, VGND and VNB at 0.
- The waveform is that of the sizing study: NULL (A = B = 0, from the operating point), DATA (A and B rise together) and NULL (both fall), with linear input ramps of 10 ns and 10 fF on Z.
- The first run has phases of 1 us. While Z does not complete a transition (under 10 % at the end of each NULL, over 90 % at the end of DATA), the phase grows ten times. Once Z completes, the phase must lie between 10 and 50 times the slowest delay + slew, or the next run takes the 1, 2 or 5 step at or above 10 times. After 6 runs without that, the bench fails.
- The time step is the phase over 4000 and is also the largest step. A run of each final deck with 16000 steps moved every figure by less than 0.1 %.
- Delays run from 50 % of A to 50 % of Z, and slews are the 10 % to 90 % times of Z. The first 50 % rise of Z must fall in DATA and the first 50 % fall in the last NULL, so rise and fall cannot be swapped.
- Each run folder holds a .spiceinit with the kit's spinit lines and `set num_threads=1`.

The final phases are 10 us at tt (2 runs) and 1 ms at ss (4 runs).

## Results

Times in ns. The plain-netlist figures of p045 are those of the sizing study (section "Check at ss"), and the difference is (extracted - plain) / plain.

| corner | figure | extracted (ns) | plain p045 (ns) | difference (%) |
|---|---|---|---|---|
| tt_027C_0v50 | delay rise | 225.8314 | 159.6966 | +41.4 |
| tt_027C_0v50 | slew rise | 171.2869 | 154.0574 | +11.2 |
| tt_027C_0v50 | delay fall | 370.6334 | 241.7848 | +53.3 |
| tt_027C_0v50 | slew fall | 172.5001 | 146.4102 | +17.8 |
| ss_n40C_0v50 | delay rise | 24726.81 | 17235 | +43.5 |
| ss_n40C_0v50 | slew rise | 21104.4 | 19058.02 | +10.7 |
| ss_n40C_0v50 | delay fall | 45088.27 | 27697.44 | +62.8 |
| ss_n40C_0v50 | slew fall | 18719.99 | 15490.98 | +20.8 |

The extracted cell is slower in every figure. The slews of Z grow by 11 % to 21 %, which fits the 0.9 fF of wiring that Z adds to its 10 fF load. The delays grow by 41 % to 63 % because the internal node X is heavier than in the plain netlist. X carries 1.54 fF of wiring, and the drains of MNSB and MPRB on X are 0.384 and 0.355 um² against 0.132 and 0.122 um² (0.29 um times W) in the study's devices. The series chains charge X slowly at 0.5 V, and the fall of Z (X pulled up through the P chain of two 0.42 um devices) loses the most.

The second-simulation test runs the bench at tt beside a fresh plain deck of p045 (the study's deck writer, one point). Each extracted figure must be at least 0.95 and at most 2 times the plain one. It passes with ratios from 1.11 to 1.53.

## Vector time

The logic check wants Z within 10 % of a rail at the end of each vector. The bench also gives the time from 50 % of A to that point:

| corner | A to Z at 90 %, rise (ns) | A to Z at 10 %, fall (ns) |
|---|---|---|
| tt_027C_0v50 | 325.536 | 463.0146 |
| ss_n40C_0v50 | 37214.94 | 55372.01 |

The slowest ss delay + slew is that of the fall, 45088.27 + 18719.99 = 63808.26 ns. We take a margin of 2, which gives 127616.5 ns, rounded up to a whole 10 us:

    step_ns = 130000

A margin of 2 is chosen for these reasons:

- Delay + slew already reaches past the 10 % point of the slowest transition in this bench (63808.26 ns against 55372.01 ns at ss).
- The logic check switches one input at a time and may use another input edge and load on Z. A scratch deck of the same bench at ss (not kept) switched B with A already at its level. It gave delays of 24318 ns (rise) and 43936 ns (fall), a little faster than with A and B together, so the vectors of the logic check are not expected to be slower than this bench.
- The factor 2 leaves the rest for the input edge and load of the logic check, which this bench does not copy. A longer vector only lengthens the transient of the logic check, while a short one makes that check fail.

signoff/vr_dh.toml holds this value for vr_dh__th22_1.

## Run

- From the project root, with PDK_ROOT set to the kit, on commit e6ce39e with a clean tree:
  - `make extract` (that is, `signoff extract signoff/vr_dh.toml vr_dh__th22_1`, about 1.4 s)
  - `$PYTHON_EXE char/delay.py vr_dh__th22_1 ss_n40C_0v50` (25.5 s of wall time, 4 runs of 5.5 to 7.0 s)
  - `$PYTHON_EXE char/delay.py vr_dh__th22_1 tt_027C_0v50` (11.5 s, 2 runs)
- The figures are those of an earlier run on commit 55b57d3, and they are the same to the last printed digit.
- ngspice-45, batch mode, one thread. Most of each run is the loading of the combined models.
- Not run: other supplies, loads or input edges, mismatch, and the logic check itself.
