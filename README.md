# oshen-tick

oshen-tick is the sampling clock of a 10-bit SAR converter on SKY130 at 1.8 V. An injection-locked differential ring multiplies a 50 MHz reference by N = 12 to 16 (600 to 800 MHz). Every reference edge fires a short pulse into the first ring stage, which pulls the ring's phase back to the reference. A slow bang-bang frequency-tracking loop trims the ring's tail current so that its free-running frequency stays at N times the reference, and each pulse only has noise to correct. The ring runs from its own PMOS-pass regulator at 1.5 V, and a second instance of the regulator feeds the clock path.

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

The table below comes from `bash .ci/run` in a clean clone of commit f11e1d7, on the schematic (no block is drawn yet), with an empty HOME: 69.5 minutes of wall time on 8 cores, 449.7 CPU minutes of user time and 3.4 of system time (the spec check 3285 s, the fault check 854 s, which caught both faults), ending SIGNOFF OPEN with exit 0. That is over the project's 60 minutes on this machine (doc/failures/ci-cpu-budget.md, sixth pass). The circuits are those of the run of 8d20a0d: the delay cell's segmented low-threshold loads (doc/cell.md), the quieter ring bias (doc/bias.md), the logic's acquisition step of 2 LSB a decision with a pull-in wait of 18, and the final gear's table sized on that plant, and every figure they print is that run's to the printed digit. What changed is the phase-step comparison, whose model now runs with the free deck's free-running error (doc/failures/model-step-free-running-error.md), the loop bench at ff, which now prints its figures where the comparison cannot be made, and the ldo bench's loop gain. Corners: tt (1.8 V, 27 C), ss (1.71 V, 125 C, passives high), ff (1.89 V, -40 C, passives low). doc/loop.md records the longer runs that the sign-off run leaves out, the whole deck's among them; the figures before the new cell and bias are in the run of e2adf19 (doc/bias.md, doc/cell.md and earlier versions of this table).

| Row | Limit | tt | ss | ff | Bench | State |
|---|---|---|---|---|---|---|
| range_low, band 0 at code 0 | at most 600 MHz | 436.8 | 309.9 | 592.2 | ring | met |
| range_high, band 31 at code 1023 | at least 800 MHz | 1148.1 | 828.7 | 1543.6 | ring | met |
| band_overlap | at least 0.5 % | 1.50 | 1.48 | 1.53 | ring | met |
| cell_bandwidth, with R over without at equal gain and tail current | at least 1.1 | 1.191 | 1.225 | 1.173 | cell | met |
| psrr at 5 MHz | at least 26 dB | 37.9 | 34.9 | 39.1 | ldo | met, with a transistor mirror as the load |
| regulated_rail | 1.45 to 1.55 V | 1.4992 | 1.4990 | 1.4995 | ldo | met |
| psrr_mismatch, 10 samples | at least 26 dB | | 34.7 to 35.5 | | ldo | met |
| ldo_phase_margin (the project's own), fast loop at 3 mA | at least 45 degrees | 56.2 | 58.3 | 55.0 | ldo | met; unity gain at 28.2, 22.1 and 35.0 MHz |
| ldo_phase_margin_bleed (the project's own), the bleed alone as load | at least 45 degrees | 49.2 | 53.4 | 47.2 | ldo | met |
| detector_offset (the project's own) | -20 to 20 ps | 19.5 | 5.9 | 28.4 | loop (the pull bench's deck) | unmet at ff, listed |
| lock_range (the project's own) | at least 0.507 % | 0.480 | 0.319 | 0.761 | loop (the pull bench's deck) | unmet at tt and ss, listed |
| lock_typical, lock_corners, closed loop on transistors | 1 | not printed | not printed | not printed | loop | listed: the split's settling run is not built |
| split_bracket (the project's own), the split's transistor half | 1 | 0 | 0 | 0 | loop | missed, listed: every judged decision early in both decks at tt and ss, all early above the null and one early below it at ff |
| spur at 50 MHz, N = 16 | at most -32 dBc | -38.2 | -38.2 | -36.7 | loop (the worse bracket deck) | met |
| power at 800 MHz from 1.8 V | at most 10 mW | 8.59 | | | loop (the worse bracket deck) | met (8.51 at ss and 9.18 at ff, not judged) |
| ripple_jitter, 10 mV at 5 MHz | at most 35 ps | 20.7 | 30.9 | 22.6 | ripple (static codes) | met; stretch (20 ps) missed at every corner |
| lock_time, power-up to phase settled, worst of N = 12 to 16 | at most 15 us | 11.00 | 12.62 | 10.32 | model | met |
| lock_flag_time | at most 15 us | 13.46 | 14.36 | 12.86 | model | met |
| tracking_bandwidth, worst of N, at the jitter estimate's timing noise at the detector | 240 to 360 kHz | 220.6 | 175.1 | 236.2 | model | unmet, listed |
| tracking_bandwidth_6ps (the project's own), worst of N, 6 ps at the detector | 240 to 360 kHz | 343.8 | 283.9 | 261.6 | model | met |
| jitter, 10 kHz to 25 MHz at 800 MHz (estimate) | at most 8 ps (stretch 6) | 7.92 | 9.72 | 7.22 | model | met at tt and ff, unmet at ss, listed; stretch missed |
| model_agreement, 100 ps reference step | at most 20 % | 15.0 | 16.9 | no value | loop | met at tt and ss; at ff both recoveries fall under a tenth of the step after one pulse, so no decay can be fitted and no value is printed; listed |
| logic_bench, failures of the logic bench | 0 | 0 of 128 cases | | | logic | met; the logic fault is caught |
| logic_cases | at least 6 | 128 | | | logic | met |
| reset_unknown, reset_checked | 0, at least 20 | 0, 4656 | | | reset | met |
| duty, flow rows | | | | | | not built, listed in signoff/pending |

The model rows come from the model bench (`benches/model.py`): the blocks on the schematic through `signoff sim`, then the sampled loop model of `model/loop.py` closed around the logic's bit-true twin (`model/twin.py`). The lock rows are the worst over N = 12 to 16, fine-count residuals of plus and minus one count around the fine search's aim (5/16 of a count above 16N) and 16 injection-on phases. `make model-lock` runs the same sweep on the plant parameters that the model bench wrote at each corner at 42dbc4a (tests/cases/logic/plant_*.json): 11.00, 12.62 and 10.32 us to phase settled and 13.46, 14.36 and 12.86 us to the flag, as the sign-off runs of 8d20a0d and f11e1d7 gave. With the slower DAC path through vbp at ss the acquisition gear steps 2 LSB a decision after a pull-in wait of 18 pulses; at 8 LSB the same plant flagged at 24.88 us at ss (doc/failures/logic-acquisition-dac-path-lag.md). The lock figures hold with the fine search aimed above 16N, a new alignment after a slip in acquisition and the acquisition gear ending on its second held reversal (doc/failures/model-slow-residual-beyond-advance.md, logic-slip-after-alignment.md, logic-acquisition-transit-reversal.md). The logic bench runs the RTL in Icarus under cocotb around the same model, with the plant fitted at tt, ss and ff (tests/cases/logic/plant_*.json, generated by the model bench), and checks the RTL against the twin at every edge.

The whole transistor deck with the logic in d_cosim (`make loop`) is judged against the null of the whole deck itself (injection off, run beside the loop deck: 459.7 at tt, where the band table's light deck gives 458; doc/failures/loop-null-deck.md). Its last sign-off run at tt (clean clone of 277fe59, as 44741d7 and f5d3e0d) stepped the DAC from 462 down to 457 and up to 474 at half an LSB a decision and ended at 469, 9.3 codes above that null, so it read locked 0; earlier runs and the runs at ss and ff are in doc/loop.md. In the sign-off runs of 8d20a0d and f11e1d7 the split's transistor half that replaced it held static codes 4 LSB either side of the whole deck's null (368.9 at tt): every judged decision read early in both decks at tt and ss, so split_bracket is missed (signoff/pending), each of the 16 judged cycles held 16 output cycles, and the worse deck gave -38.2 dBc and 8.59 mW at tt. The bias draws about 1.3 mA more than the bias of e2adf19, which gave 6.85 mW. The power excludes the logic, which runs in d_cosim, and the reference source.

The sign-off run of 82e99d3 is the first with tail_dac's LSB bits steered into a dump diode, which removed a glitch of about 32 LSB at a major carry that had kicked the tt loop's phase by up to 25 ps (doc/failures/dac-lsb-carry-glitch.md). Its tt loop stopped acquisition 1.7 codes below the null instead of 3 or more, then stepped up to 464, 4.3 codes above, with every decision of the last 39 cycles late: locked 0, drift -3.9 ps, spur -36.7 dBc, power 6.83 mW, 38.0 CPU minutes for the loop deck. One DAC code moves the settled phase by under 1 ps at tt, so 4 LSB is about 3.5 ps of detector zero (doc/failures/loop-detector-zero-per-code.md).

The detector decides on five sixths of stage 1 and one sixth of stage 2. Shares of 0.14 and 0.25 moved the tt loop's end by about 120 codes per unit share and the ff loop's by about 150, and tt wants about one sixth where ff wants about 0.3, so the detector's zero does not track the lock point over corners. The pull bench now fires its pulses 16 ring periods apart, the loop's own spacing, and puts the decision flip 38, 29 and 15 ps from its lock point at tt, ss and ff.

doc/plots/tuning.png shows the ring bench's band table at the three corners from the first transistor loop's run, and doc/plots/lock_tt.png the DAC code and the output phase of the tt loop of that run. Both PNGs are generated by the scripts beside them (`python3 doc/plots/tuning.py BUILD_DIR PNG`, `python3 doc/plots/lock.py LOOP_RUN_DIR PNG`), which need matplotlib in addition to `requirements.txt`.

Other figures of the same run (the loop bench's at ff from its run at b1054ba):

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| DAC LSB as a share of frequency, codes 512 to 528 (at most 0.011 %) | 0.0088 % | 0.0089 % | 0.0087 % | ring |
| K_vreg, (df/f)/dVREG near 800 MHz | -0.018 /V | 0.057 /V | -0.029 /V | ring |
| VREG at the top band and code | 1.4991 V | 1.4990 V | 1.4994 V | ring |
| ring core current near 800 MHz | 1.49 mA | 1.76 mA | 1.37 mA | ring |
| band and code of the 800 MHz null, detector loading stage 1 and 2 | 15, 369 | 30, 587 | 6, 243 | loop (pull deck) |
| pull slope at the lock point (beta), every pulse | 0.37 | 0.34 | 0.61 | loop (pull deck) |
| spur from the pulse alone, estimate | -33.5 dBc | -35.3 dBc | -31.5 dBc | loop (pull deck) |
| o1n below the ring's own low during a pulse, worst | 0.34 V | 0.25 V | 0.44 V | loop (pull deck) |
| pulse width | 295 ps | 309 ps | 272 ps | loop (pull deck) |
| cell bandwidth with R over without at equal swing | 1.092 | 1.141 | 1.067 | cell |
| cell bandwidth with R | 0.82 GHz | 0.65 GHz | 1.04 GHz | cell |
| first pole, second pole and zero from `model/cell.py` | 0.86, 10.5, 8.4 GHz | 0.68, 7.5, 6.0 GHz | 1.10, 14.2, 11.5 GHz | cell |
| series R in the cell, and the model's choice | 449, 501 ohm | 581, 582 ohm | 362, 426 ohm | cell |
| regulator quiescent current at 3 mA of load | 0.58 mA | 0.55 mA | 0.63 mA | ldo |

The series resistors widen the cell's bandwidth at equal gain and equal tail current, which is the comparison of the reference paper, and with the segmented low-threshold loads (doc/cell.md) they also widen it at equal swing, by 1.092, 1.141 and 1.067 at tt, ss and ff; the aim of 1.1 at every corner is met at ss only and stays listed as cell_equal_swing with its attempts (doc/failures/cell-equal-swing-corners.md). The cell carries the R that `model/cell.py` chooses at ss, the corner whose room at the top band caps it, and the bench prints the script's choice at every corner.

## Tools and set-up

The project needs ngspice 45 with XSPICE and d_cosim (ivlng), Icarus Verilog 13, cocotb (installed into the venv from `requirements.txt`), GNU make, Python 3.11, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. signoff runs the benches at every corner and holds each figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

No set-up step is needed in a fresh clone. Every make target that runs Python builds `build/venv` first, from Python 3.11 (`python3.11` on the PATH, or else a pyenv 3.11) and the packages in `requirements.txt`, and rebuilds it when `requirements.txt` changes. The targets put `build/venv/bin` first on the PATH, so pytest and the benches that signoff starts as `python3 benches/NAME.py` use the venv rather than the machine's Python. The first build needs the package index and takes under a minute.

Two commands cover normal use:

```
make loop CORNER=tt N=16                 # closed loop on transistors, logic in d_cosim, at one corner
make check                               # logic build, self-test, pytest, signoff run on every configuration, open list
```

`make loop` builds the logic's d_cosim image and runs the whole transistor deck through `signoff sim` at one corner, with the phase-step, pull and null decks in ngspice processes of their own beside it. The loop deck takes 26 CPU minutes at tt with KLU on the machine of 44741d7's run and 72.9 on the slower one of 277fe59's (34 to 51 with the default solver in the runs of doc/loop.md), with the whole deck's null (5 with KLU) beside it and the band table's null search ahead of both (1.1 to 1.6 CPU minutes, where the binary search that it replaced took 2.3 to 3.3). With `RIPPLE=10m@5meg` (ripple on the 1.8 V input) the ripple bench follows at the same corner, so the command prints spur, ripple jitter and lock state. The sign-off run no longer runs the whole deck: at tt its loop bench runs the split's transistor half in its place (doc/loop.md, doc/failures/ci-cpu-budget.md). `make check` builds the logic, runs its Icarus self-test and pytest, then `signoff run` on every configuration in `signoff/`, and prints the open list. It runs every configuration even when one fails, and fails if any of them does.

`make test` stops after pytest. `make cell CORNER=ss`, `make ring`, `make ldo`, `make pull` and `make ripple` run the other benches at one corner. The ripple deck holds static codes at the band table's null in place of the logic and runs 23 reference cycles. The sign-off run has no pull bench of its own: the pull deck, taken in the loop's own conditions (doc/loop.md, Pull deck), runs in the loop bench for its phase-step comparison, which prints its figures as loop.pull_*, and in the model bench, whose plant takes the same curve; `make pull` runs it alone (`benches/long.toml`). `make bracket` runs the split's transistor half alone at any corner, `make sweep` walks the pulse's phase through the detector's zero both ways (doc/failures/detector-zero-hysteresis.md), and `make restart` and `make divider` run longer decks that the sign-off run leaves out (`benches/long.toml`); their results are recorded in doc/loop.md. `make model N=12` (any N from 12 to 16) runs the model bench at one corner (CORNER, tt by default) and prints the lock rows, the tracking bandwidth at the estimate's noise and at 6 ps, and the integrated jitter at that N, an estimate from .noise and impulse sensitivity by source (doc/model.md, Jitter estimate; `doc/plots/phase_noise.py` draws the jitter.json it writes); `NOISE_CHECK=1` adds the transient check of the ring's rate per volt at vbp, which the sign-off run leaves out. `make plant-json` copies the plant parameters of model bench runs at the three corners into `tests/cases/logic`, `make model-sizing` sweeps candidate logic constants against the lock rows, and `make model-lock` runs the logic's own constants alone (doc/model.md). `make logic` runs the logic bench (cocotb on Icarus). `make ring-gds` and `make datasheet` are not built yet and say so. `make clean` removes `build/`, the venv included.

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
