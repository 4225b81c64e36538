# oshen-tick

oshen-tick is the sampling clock of a 10-bit SAR converter on SKY130 at 1.8 V. An injection-locked differential ring multiplies a 50 MHz reference by N = 12 to 16 (600 to 800 MHz). Every reference edge fires a short pulse into the first ring stage, which pulls the ring's phase back to the reference. A slow bang-bang frequency-tracking loop trims the ring's tail current so that its free-running frequency stays at N times the reference within the DAC span of the band that the search chose, and each pulse only has noise to correct. The ring runs from its own PMOS-pass regulator at 1.5 V, and a second instance of the regulator feeds the clock path.

The delay cell carries the design's technique: a kit poly resistor in series between each input drain and its PMOS triode load splits the NMOS and PMOS capacitances and places a zero near the first pole ("A High Frequency Ring-VCO with Wide Tuning Range", G. Zare Fatin and R. Farrell, Section II). `model/cell.py` computes the poles and the zero from the cell's operating point and picks R, and the cell bench compares the cell with and without R.

## Block diagram

```
REF_CLK -> ref_buffer -+-> pulse_gen --pulse, pulse_b--> ring_core (4 x delay_cell, injection pair, band tails)
                       |      | strobe                      | ^ b[4:0]  ^ vfine        |
                       |      v                             | |         |              +-> d2s -> out_buffer -> CLK_OUT (200 fF)
                       |    bbpd <-- o1p, o1n --------------+ |     tail_dac <- dac[9:0] |
                       |      | early, valid    ^ window      |         ^                +-> d2s -> tspc_div (align, strobe) -> window, div4
                       +-> logic (reference clock) -----------+---------+  band, dac, inj_en, div_n, align_req, ldo_en (ring only)
VDD 1.8 V -> ldo (ring)  -> VREG 1.5 V  -> ring_core, ring_bias, tail_dac          (en from the logic)
VDD 1.8 V -> ldo (clock) -> VREGC 1.5 V -> ref_buffer, pulse_gen, bbpd, tspc_div   (en tied to VDD)
VDD 1.8 V -> both d2s, out_buffer, logic                 VREF 1.2 V (chip bandgap) -> both ldo, ring_bias
```

## Results

Every figure below is on the schematic (no block is drawn yet) and comes from `bash .ci/run` in a clean clone of a1cf805 with an empty HOME, on 8 cores: 82.5 minutes of wall time, 450.1 CPU minutes of user time and 2.9 of system time (the spec check 3252 s, the fault check 1657 s, which caught both faults), ending SIGNOFF OPEN with exit 0 (doc/failures/ci-cpu-budget.md, ninth pass). Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, passives high) and ff (1.89 V, -40 C, passives low). The jitter and tracking-bandwidth figures are estimates from .noise and impulse sensitivity through the sampled loop model. The ring and ldo figures equal those of the clean-clone run of f11e1d7 to the printed digit, since their circuits and decks have not changed. The phase-step, bracket and ripple decks start in lock by a reference delay per corner (doc/loop.md, Static decks started in lock), and the spur and power come from the bracket decks' ten judged cycles.

| Row | Limit | tt | ss | ff | Bench | State |
|---|---|---|---|---|---|---|
| range_low, band 0 at code 0 | at most 600 MHz | 436.8 | 309.9 | 592.2 | ring | met |
| range_high, band 31 at code 1023 | at least 800 MHz | 1148.1 | 828.7 | 1543.6 | ring | met |
| band_overlap | at least 0.5 % | 1.50 | 1.48 | 1.53 | ring | met |
| cell_bandwidth, with R over without at equal gain and tail current | at least 1.1 | 1.124 | 1.133 | 1.117 | cell | met |
| psrr at 5 MHz | at least 26 dB | 37.9 | 34.9 | 39.1 | ldo | met, with a transistor mirror as the load |
| regulated_rail | 1.45 to 1.55 V | 1.4992 | 1.4990 | 1.4995 | ldo | met |
| psrr_mismatch, 10 samples | at least 26 dB | | 34.7 to 35.5 | | ldo | met |
| ldo_phase_margin (the project's own), fast loop at 3 mA | at least 45 degrees | 56.2 | 58.3 | 55.0 | ldo | met; unity gain at 28.2, 22.1 and 35.0 MHz |
| ldo_phase_margin_bleed (the project's own), the bleed alone as load | at least 45 degrees | 49.2 | 53.4 | 47.2 | ldo | met |
| detector_offset (the project's own) | -20 to 20 ps | +12.6 | -38.8 | +2.0 | loop (pull deck) | unmet at ss, listed |
| lock_range (the project's own) | at least 0.507 % | 0.558 | 0.375 | 0.803 | loop (pull deck) | unmet at ss, listed |
| lock_typical, lock_corners, closed loop on transistors | 1 | not printed | not printed | not printed | loop | unmet: the whole deck did not settle at tt, ss or ff (signoff/pending); the split's settling run is not built |
| split_bracket (the project's own), the split's transistor half | 1 | 0 | 0 | 0 | loop | missed, listed |
| spur at 50 MHz, N = 16 | at most -32 dBc | -38.2 | -39.3 | -36.7 | loop (the worse bracket deck) | met, but not from the code where the loop settles (spur_settle_code, listed) |
| power at 800 MHz from 1.8 V | at most 10 mW | 8.60 | | | loop (the worse bracket deck) | met (8.51 at ss and 9.19 at ff, not judged) |
| ripple_jitter, 10 mV at 5 MHz | at most 35 ps | 20.6 | 19.0 | 22.6 | ripple (static codes at the band table's null, not the closed loop) | met, with drifts of -1.55, -1.82 and -0.38 ps over the window; missed in the closed loop at ss, where the loop does not settle |
| lock_time, power-up to phase settled, worst of N = 12 to 16 | at most 15 us | 10.38 | 11.48 | 10.82 | model | met |
| lock_flag_time | at most 15 us | 12.88 | 13.44 | 13.36 | model | met, and within the design's 13.5 us at every corner |
| tracking_bandwidth, worst of N, at the jitter estimate's timing noise at the detector | 240 to 360 kHz | 233.4 | 203.4 | 254.9 | model | unmet at tt and ss, listed |
| tracking_bandwidth_6ps (the project's own), worst of N, 6 ps at the detector | 240 to 360 kHz | 354.9 | 284.5 | 269.4 | model | met |
| jitter, 10 kHz to 25 MHz at 800 MHz (estimate) | at most 8 ps (stretch 6) | 7.47 | 8.39 | 7.00 | model | met at tt and ff, unmet at ss, listed; stretch missed |
| model_agreement, 100 ps reference step | at most 20 % | 5.1 | 2.3 | 5.6 | loop | met |
| logic_bench, failures of the logic bench | 0 | 0 of 128 cases | | | logic | met; the logic fault is caught |
| logic_cases | at least 6 | 128 | | | logic | met |
| reset_unknown, reset_checked | 0, at least 20 | 0, 4656 | | | reset | met |
| duty, flow rows | | | | | | not built, listed in signoff/pending |

The model rows come from the model bench (`benches/model.py`): the blocks on the schematic through `signoff sim`, then the sampled loop model of `model/loop.py` closed around the logic's bit-true twin (`model/twin.py`). Its pull curve is the pull deck's in the loop's own conditions, the same deck at the same band and code that the loop bench compares with the transistors, so both benches print beta 0.598, 0.401 and 0.866 and the lock point 33.3, 44.8 and 15.2 ps after the ring's crossing at tt, ss and ff. The lock rows are the worst over N = 12 to 16, fine-count residuals of plus and minus one count around the fine search's aim (28N, with no offset) and 16 injection-on phases. On that curve the pull's delay side at ss holds only about one count of a 64-cycle count, so the fine search counts 112 cycles at each DAC end with 5 cycles of settling, which costs 1.64 us of lock time against the 64-cycle count (Logic: the fine search's residual reached the edge of the pull range at ss). The sign-off run's lock rows equal `make model-lock` at 3ffd516 on the committed plant files (model): the flag comes by 13.5 us at every corner, 0.06 us inside it at ss, where the 128-cycle count of dfc830c flagged at 14.32 us. A settle of 5 cycles starts the count before the DAC has settled at ss, so the figure leans on the model's DAC path: with its delay and time constant 1.15 times as long, the flag reads 13.68 us at ss (doc/failures/logic-fine-count-pull-range.md).

The phase-step comparison takes the first correction, the residual summed over the five cycles after the step with the ring's own drift as the floor, and the decay constant where both recoveries can be fitted (doc/loop.md, What is compared). The model's pull runs on straight lines between the measured points beyond the lock point's cubic, since a smooth fit rounded off the pull's knee at ff (doc/failures/model-pull-knee.md).

The whole transistor deck with the logic in d_cosim (`make loop`) and the split's transistor half have their records in doc/loop.md. The split's settling run is not built, so no sign-off run prints loop.locked. In the clean-clone run of a1cf805 the bracket decks, started in lock, held static codes 4 LSB either side of the whole deck's null for ten judged cycles: all 11 decisions read early in both decks at tt and ss, and 10 of 11 read late below the null at ff, so split_bracket is missed (signoff/pending), and the worse deck gave -38.2 dBc and 8.60 mW at tt. The loop therefore settles outside the bracket at tt and ss, and a settle deck at the code that the pull deck's flip gives did not find where (doc/failures/loop-settle-code-from-pull-flip.md). The power excludes the logic, which runs in d_cosim, and the reference source.

doc/plots/tuning.png shows the ring bench's band table at the three corners from the first transistor loop's run, and doc/plots/lock_tt.png the DAC code and the output phase of the tt loop of that run. Both PNGs are generated by the scripts beside them (`python3 doc/plots/tuning.py BUILD_DIR PNG`, `python3 doc/plots/lock.py LOOP_RUN_DIR PNG`), which need matplotlib in addition to `requirements.txt`.

Other figures of the same runs:

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| DAC LSB as a share of frequency, codes 512 to 528 (at most 0.011 %) | 0.0088 % | 0.0089 % | 0.0087 % | ring |
| K_vreg, (df/f)/dVREG near 800 MHz | -0.018 /V | 0.057 /V | -0.029 /V | ring |
| ring core current near 800 MHz | 1.49 mA | 1.76 mA | 1.37 mA | ring |
| band and code of the 800 MHz null, detector loading stage 1 and 2 | 15, 369 | 30, 587 | 6, 243 | pull deck |
| pull's largest delay and advance | 165.4, 111.5 ps | 107.1, 75.1 ps | 247.8, 160.7 ps | pull deck |
| spur from the pulse alone, estimate | -35.0 dBc | -37.2 dBc | -33.9 dBc | pull deck |
| pulse width | 295 ps | 309 ps | 272 ps | pull deck |
| first correction of a 100 ps step, transistors and model | 52.0, 50.5 % | 32.1, 31.4 % | 74.9, 73.4 % | loop |
| cell bandwidth with R | 0.617 GHz | 0.452 GHz | 0.813 GHz | cell |
| cell bandwidth with R over without at equal swing | 0.965 | 0.970 | 0.960 | cell |
| first pole, second pole and zero from `model/cell.py` | 0.655, 10.2, 8.0 GHz | 0.476, 7.2, 5.6 GHz | 0.871, 13.9, 11.1 GHz | cell |
| vbp from the replica at band 16 and code 512 | 0.526 V | 0.572 V | 0.514 V | cell |
| series R in the cell, and the model's choice at the replica's point | 449, 824 ohm | 581, 1088 ohm | 362, 653 ohm | cell |
| regulator quiescent current at 3 mA of load | 0.58 mA | 0.55 mA | 0.63 mA | ldo |

The series resistors widen the cell's bandwidth at equal gain and equal tail current, which is the comparison of the reference paper. At the replica's own drop of 0.57 to 0.65 V they no longer widen it at equal swing (0.965, 0.970 and 0.960), which stays listed as cell_equal_swing (doc/failures/cell-equal-swing-running-point.md). The sizing script asks for 824, 1088 and 653 ohm there, but the longer resistor put band 0 at ff at 608.2 MHz, over range_low, and slowed the DAC's path through vbp at ss to 17.5 cycles, so R stays at 449, 581 and 362 ohm (doc/failures/cell-r-running-point-range.md).

## Tools and set-up

The project needs ngspice 45 with XSPICE and d_cosim (ivlng), Icarus Verilog 13, cocotb (installed into the venv from `requirements.txt`), GNU make, Python 3.11, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. signoff runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

No set-up step is needed in a fresh clone. Every make target that runs Python builds `build/venv` first, from Python 3.11 (`python3.11` on the PATH, or else a pyenv 3.11) and the packages in `requirements.txt`, and rebuilds it when `requirements.txt` changes. The targets put `build/venv/bin` first on the PATH, so pytest and the benches that signoff starts as `python3 benches/NAME.py` use the venv rather than the machine's Python. The first build needs the package index and takes under a minute.

Two commands cover normal use:

```
make loop CORNER=tt N=16                 # closed loop on transistors, logic in d_cosim, at one corner
make check                               # logic build, self-test, pytest, signoff run on every configuration, open list
```

`make loop` builds the logic's d_cosim image and runs the whole transistor deck through `signoff sim` at one corner, with the phase-step, pull and null decks in ngspice processes of their own beside it. The loop deck takes 26 CPU minutes at tt with KLU on the machine of 44741d7's run and 72.9 on the slower one of 277fe59's (34 to 51 with the default solver in the runs of doc/loop.md), with the whole deck's null (5 with KLU) beside it and the band table's null search ahead of both (1.1 to 1.6 CPU minutes, where the binary search that it replaced took 2.3 to 3.3). With `RIPPLE=10m@5meg` (ripple on the 1.8 V input) the ripple bench follows at the same corner, so the command prints spur, ripple jitter and lock state. The sign-off run no longer runs the whole deck: at tt its loop bench runs the split's transistor half in its place (doc/loop.md, doc/failures/ci-cpu-budget.md). `make check` builds the logic, runs its Icarus self-test and pytest, then `signoff run` on every configuration in `signoff/`, and prints the open list. It runs every configuration even when one fails, and fails if any of them does.

`make test` stops after pytest. `make cell CORNER=ss`, `make ring`, `make ldo`, `make pull` and `make ripple` run the other benches at one corner. The ripple deck holds static codes at the band table's null in place of the logic, starts in lock by a reference delay per corner and runs 23 reference cycles, and it refuses a jitter figure whose window drifts by more than 2 ps. The sign-off run has no pull bench of its own: the pull deck, taken in the loop's own conditions (doc/loop.md, Pull deck), runs in the loop bench for its phase-step comparison, which prints its figures as loop.pull_*, and in the model bench, whose plant takes the same curve; `make pull` runs it alone (`benches/long.toml`). `make bracket` runs the split's transistor half alone at any corner, `make sweep` walks the pulse's phase through the detector's zero both ways (doc/failures/detector-zero-hysteresis.md), and `make restart` and `make divider` run longer decks that the sign-off run leaves out (`benches/long.toml`); their results are recorded in doc/loop.md. `make model N=12` (any N from 12 to 16) runs the model bench at one corner (CORNER, tt by default) and prints the lock rows, the tracking bandwidth at the estimate's noise and at 6 ps, and the integrated jitter at that N, an estimate from .noise and impulse sensitivity by source (doc/model.md, Jitter estimate; `doc/plots/phase_noise.py` draws the jitter.json it writes); `NOISE_CHECK=1` adds the transient check of the ring's rate per volt at vbp, which the sign-off run leaves out. `make plant-json` copies the plant parameters of model bench runs at the three corners into `tests/cases/logic`, `make model-sizing` sweeps candidate logic constants against the lock rows, and `make model-lock` runs the logic's own constants alone (doc/model.md). `make logic` runs the logic bench (cocotb on Icarus). `make ring-gds` and `make datasheet` are not built yet and say so. `make clean` removes `build/`, the venv included.

No bench starts more ngspice processes at once than the machine has cores: each run holds a lock on one of as many slot files in the system's temporary folder (`benches/deck.py`), so benches started side by side, by signoff or by hand, wait for a free core rather than slow each other down.

`.ci/run` installs the system packages it uses (make, python3-venv, ca-certificates), checks that the machine's tools and kit are present, and calls `make check`.

## Repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit for each block |
| rtl/ | synthesisable SystemVerilog of the logic and its d_cosim wrapper |
| benches/ | ngspice benches run by signoff, and the deck helper they share |
| model/ | the delay-cell sizing model, the sampled loop model and the logic's bit-true twin |
| measure/ | waveform measurements of the loop bench (frequency, phase error, spur, lock criterion, power) |
| signoff/ | the configuration, the locked limits and the open list |
| tests/ | pytest tests, bench inputs and the logic bench in tests/cases/, planted faults in tests/faults/ |
| doc/ | register map, design review, design notes and the failures met on the way |
