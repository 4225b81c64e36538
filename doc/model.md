# Sampled loop model

The loop model (`model/loop.py`) follows the ring once a reference cycle. It carries the ring's phase between pulses at the free-running frequency that band, tracking code and VREG set, lets each pulse pull the phase back along the pull curve that the pull deck measures on transistors, and hands the bang-bang detector's decision and the divider's div4 edges to the logic. The logic is the bit-true twin (`model/twin.py`) with its frequency counter model, so the lock sweep (`model/lock.py`) runs the whole start-up, from power-up through the regulator wait, the band search, the fine search, injection, the pull-in wait and both gears to the lock flag. The model bench (`benches/model.py`, `make model`) measures every parameter at its corner on the schematic and then runs the sweep.

## Equations

The ring's phase psi counts its rising crossings, so a crossing falls at every integer. Reference edge k comes at t_k, and cycle k runs from t_k to t_k+1.

- Drift: psi(t_k+1) = psi(t_k) + f_k T_ref, with f_k = f(band, u_k) (1 + K_vreg dVREG) (1 + e), where u_k is the DAC filter's output averaged over the cycle and e an imposed share of frequency (a residual or a drift).
- DAC path: the code c steps at the reference edge. After a delay D a share a of the step reaches the ring at once and the rest through one pole, u = a c(t - D) + (1 - a) v with tau dv/dt = c(t - D) - v. a is negative where the ring first moves the wrong way (see DAC path below). The average over the cycle is computed in closed form.
- Pulse at t_k+1, injection on: the phase share x = frac(psi) and psi is moved back by sigma(x). sigma is the measured shift over the ring period against x, delay positive.
- Detector: early = 1 when x, less the lock point and the detector's offset, wrapped to half a period either side, is positive.
- Divider: alignment sets the counted edge to the ring edge nearest the lock point under the pulse that follows align_req. Counted edges then come every N ring edges, and a pulse has a decision (valid) only when the nearest counted edge lies within half a ring period of psi less the lock point. A ring that slips a period therefore leaves the window, and its counted edge stays a period away until the next alignment.
- div4: a rising edge at every fourth integer of psi, its time within the cycle interpolated.

In lock the pulse phase settles where sigma(x) equals the drift per cycle, so a fast ring settles ahead of the lock point and a slow one behind it, and a linear pull of slope beta removes the share beta of a phase error at every pulse.

## Parameters and where they come from

Every parameter is measured by the model bench at its corner, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and no other bench's results are read.

| Parameter | Deck | Runs |
|---|---|---|
| f(band, code) | the ring bench's free-running deck (`ring.run_batch`) with the codes through kit inverters on VREG, 6 settling and 8 measured cycles | the bands the band search visits at code 512, both DAC ends of each band the fine search picks, and two codes 8 either side of each N's settle point (the code where the band's line between its ends meets N x 50 MHz) |
| K_vreg | the same deck with VREG from an ideal source at 1.485 and 1.515 V | N = 16's settle point |
| pull curve sigma, lock point, beta, detector offset | the pull deck in the loop's own conditions (`pull.run_pull`): the whole deck at static codes, tspc_div's window and the detector on the ring, the reference with the loop's duty and edges, 200 time steps a period, 39 reference edges with the phase moved in steps and a walk (doc/loop.md, Phase step, Pull deck) | the band table's null for N = 16 (`deck.find_null`), where the loop bench runs the same deck |
| D, tau, a | the ring bench's DAC path deck (`ring.dac_path`, below) without its band step: a free-running ring with its ldo, bias and DAC, codes through kit inverters, stepped across the six LSB bits of the segment that holds N = 16's settle point once the ring's start-up drift has ended, fitted over 8 reference cycles | N = 16's settle point |

The ring points are taken lazily. The sequencer runs from power-up to TRACK at every N, every point it needs stops the runs that need it, and the points are measured in one deck before the runs start again. f(band, code) is piecewise linear through a band's measured codes. A band that the sweep visits without a measurement of its own (only in a search after a failed attempt) is interpolated from its neighbours, and the bench logs it.

The plant's parameter set is written to `plant.json` in the run folder. `make plant-json` copies the runs at the three corners to `tests/cases/logic/plant_{tt,ss,ff}.json` with a note of where they came from, and `PlantParameters.load` refuses a file with a missing, garbled or non-finite entry.

## Assumptions

- The pull at N other than 16 is the N = 16 curve scaled to the ring period: its shift and phase as shares of the period are the same at every N. The detector's offset is a time and is not scaled.
- The pull curve is a cubic through the points within a tenth of a period of the lock point, and beyond it straight lines between the measured points, crossfaded between 0.05 and 0.08 of a period. Its extremes are the largest measured shifts. A smooth fit of three harmonics, used before, rounded off the pull's knee at ff (doc/failures/model-pull-knee.md). The ring's own settling after a pulse is inside the measured shift.
- The pulse is centred on the reference edge. The reference path's delay only relabels the phase.
- A band step reaches the ring at once, although vbp takes several reference cycles to settle after it (the ring bench's vbp_band_settle_cycles, DAC path below). The DAC's filter was measured on LSB steps, and the faster part seen at a segment boundary is left out (doc/failures/model-dac-step-deck.md).
- The ring runs whenever ldo_en is high, with VREG settled. The regulator's start-up is not modelled.
- The divider's window is one ring period wide and centred on the lock point. div4 divides the ring by four and is not restarted by the alignment.
- The lock sweep runs noiseless, so a decision is exact. Noise enters only the jitter estimate below, which also gives the detector's timing noise for the tracking bandwidth.

## Plant interface

`Plant(parameters, n, phase=0.0, divider_phase=0, div4_phase=0, dac=512)` holds one ring. `parameters` comes from `PlantParameters.load(path)`.

| Call or attribute | Meaning |
|---|---|
| `step(band, dac, inj_en, align_req, ldo_en=True, reference=True, period=T_REF, n=None)` | one reference cycle from a rising edge to the next, with the logic's outputs of that cycle (inj_en as it is after the falling edge). Returns `(early, valid, div4_edge_times)`: the detector's outputs for the pulse at the edge that ends the cycle, which the logic takes one edge later, and the div4 rising-edge times within the cycle in seconds from its start |
| `reference=False` | the reference edge that ends the cycle is missing: no pulse, no decision, div4 keeps running for `period` |
| `period` | length of the cycle, so a reference phase step is one longer cycle |
| `n` | a new division ratio from this cycle on |
| `ldo_en=False` | the ring's regulator is off and the ring stops |
| `impose_residual(counts, band, code)` | sets the ring's frequency at (band, code) to that many counts of the fine search's last count off N x 50 MHz |
| `kick` | ring periods added at the next pulse (1.0 makes the ring slip) |
| `harmonic` | +1 or -1 runs the ring at (N + harmonic) / N of its tuned frequency, so injection holds it at a neighbouring harmonic |
| `drift` | share of frequency added every cycle, which walks the loop to a DAC end |
| `vreg` | VREG less its nominal, in volts, through K_vreg |
| `next_phase` | the ring's phase share at the next pulse |
| `phase_s`, `pulsed`, `frequency_error()`, `code` | the last pulse's phase from the lock point, whether it fired, the ring's frequency error over the last cycle and the DAC filter's output |

`twin.frequency_count(div4_edges, ref_edges, gate_edge, length)` turns absolute div4 and reference edge times into the count and the edge at which count_ready arrives. `lock.run` shows the whole loop wired up.

## Lock sweep

The sweep runs, at every N from 12 to 16, fine-count residuals of -1 and +1 count around the fine search's aim and 16 injection-on phases over the ring period (160 runs a corner). The search aims 5/16 of a count above its target (doc/registers.md, Fine search), so the ring starts 0.69 of a count slow or 1.31 counts fast. At the first entry to TRACK that share of frequency is imposed on the searched code and the ring's phase at the first pulse is set. A search after a failed attempt then sees the ring with that offset.

- model.lock_us is the worst time from power-up (the first reference edge, with reset low for two edges) to the pulse from which the pulse phase stays within 10 ps of its final value, the circular mean of the last 64 cycles. The run goes on for 192 cycles after the flag. A run with a pulse outside that band among its last 64 has not settled, and counts as a run without lock.
- model.lock_flag_us is the worst time from power-up to the lock flag.
- A run without the flag in 2500 cycles (50 us) prints 999.

The bench also prints, at each N, the largest frequency error on each side from which injection alone pulls in, with the DAC still, from 32 phases within 256 cycles (`pullin_advance_pct` for a slow ring, `pullin_delay_pct` for a fast one). The log gives one count and the fine search's extremes of residual beside them, and says where a side falls short of them.

## Tracking bandwidth

For a phase x at the detector in Gaussian timing noise sigma, the decision's mean is sqrt(2 / pi) x / sigma. The pull settles the phase at the drift over the pull's slope s at the detector's zero, and one final-gear decision moves the drift by step / 128 of an LSB, an LSB being lsb T_ref seconds a cycle at the settle point. The step is `twin.final_step(GAIN, band)`, the entry of the logic's table for the band where N settles scaled by 2^(GAIN - 4) (doc/registers.md). The loop is then one integrator, and

bandwidth = f_ref / (2 pi) x (step / 128) lsb T_ref sqrt(2 / pi) / (sigma s).

sigma is the rms of the pulse phase at the detector in the jitter estimate's closed-loop run with every source on (detector_timing_ps), at the corner, and model.track_bw_khz is the value furthest from 300 kHz over N. The bench also prints the same bandwidth at 6 ps of timing noise at the detector (track_bw_6ps_khz, and its value at each N), for which the final gear's table is sized and which the project's row tracking_bandwidth_6ps holds to 240 to 360 kHz. `lock.TIMING_NOISE`, 4.1 ps, the plan's budget for the terms the detector sees, is used only where no estimate is given (the sizing scripts). The output path and the tracking dither are outside the detector's view. The bandwidth figures depend on the final gear's table, so they are given with the logic under Lock time.

## Jitter estimate

ngspice has no periodic noise analysis and its devices are silent in a transient, so the integrated jitter is an estimate from .noise and impulse sensitivity, carried through the sampled loop. `benches/noise.py` measures the sources at N's settle point (band and code) and `model/jitter.py` shapes them. Every figure here comes from the model fed by schematic benches.

Sources:

- **Ring core.** One free-running transient (ldo, bias, DAC, ring core, both d2s, out_buffer into 200 fF, the detector's load) kicks o1p and then o1n with 0.2 fC at 12 phases each, two periods apart, and a second transient runs without kicks. The deck takes the ring's period, its time step (100 a period) and every run length from the N in use. Each kick's timing shift, read before the next kick, gives the impulse sensitivity h (seconds of advance a coulomb). Stages 2 to 4 take stage 1's h shifted by an eighth of a period a stage. At 8 operating points a period the eight ring nodes are held at the transient's voltages by ideal sources, and a .noise analysis (default solver, because KLU breaks it) reads the sum of h times each source's current. That sum is the ring's timing rate, whose density S(f) gives the free-running ring's timing density S(f) / (2 pi f)^2. The white part of each device is averaged over the period. A device's flicker is slow, so its parts add with the sign of that device's DC transfer at each point (`tf` through a zero current source across its channel). Without signs the flicker at 10 kHz would be 190 to 320 times larger in the run of 649c1d2, an upper bound that the bench also logs.
- **Bias, DAC and regulator.** These reach the ring only through vbn, vbp, vfine and VREG. The mean over the period of each point's DC transfer from a zero-volt source on that input gives the ring's timing rate per volt. One .noise of the sum of those four rates times the node voltages keeps the correlation between the nodes, and its device contributions are grouped by block. Two transients with vbp moved by 10 mV check the largest transfer. The check costs about half a CPU minute a corner and the fault check runs the model bench again at every corner, so the sign-off run leaves it out and logs that it was not run. `make model NOISE_CHECK=1` runs it and prints rate_per_v_vbp_transient. On an earlier design, whose rate at vbp was five times larger, it agreed with the frozen points within 7 % at every corner (model bench at 2ec4894, -10.3 against -10.0 /V at tt). It was not run at 649c1d2. The transfer from the regulator's output with the bias following is a small difference of the VREG and vbp terms. At 649c1d2 it is 4 to 11 times the transient K_vreg at tt and ss and of the other sign at ff, so the regulator's line is the least certain.
- **Reference path.** ref_buffer and pulse_gen on their own regulator (VREGC) are kicked once at every crossing of their nodes between the reference edge and the pulse's end, one kick a reference cycle, and the shift of the pulse's centre gives each crossing's sensitivity. At each crossing every node is held and a .noise reads that node's current times its sensitivity. A crossing of width w (swing over slope) adds w (S_white / f_ref + w S_flicker(f)) to the pulse's timing density. The reference deck's largest time step is 20 ps. At 40 ps an earlier design read the reference path 2.6 to 3.5 times higher than at 20 ps (clean-clone run of 277fe59 against the model bench at 2ec4894), so 40 ps is not converged. No run at 10 ps was made, so whether 20 ps is converged is not known.
- **Output path.** The same at every crossing of the output d2s and out_buffer nodes ahead of one output edge, the ring's own shift taken out, as a density at the output's edge rate.

The loop: the bit-true twin and the plant lock from power-up (residual 0, injection at phase 0), and at the flag a seeded noise sequence starts. Each reference cycle the ring gains a timing step whose density is T_ref^2 S(f), and the pulse moves by the reference path's timing. The pull acts on the noisy phase, the detector decides on it and the integrator follows, so the injection's shaping, the tracking loop and its dither are all in the run. After 1024 cycles, 32768 cycles of the output timing (the pulse phase less the reference path's timing) give a Welch spectrum, integrated from 10 kHz to 25 MHz. Each source runs alone, the noiseless loop gives the dither, and all together give model.jitter_rms_ps, with the output path added in quadrature. As a check of the shaping, a white ring noise of 2e-15 /Hz on a tt plant of an earlier design gave 4.70 ps through the loop, against 4.61 to 4.90 ps from the linear shaping S T_ref^2 / |1 - (1 - beta) z^-1|^2 with beta between the local fit's 0.59 and the slope at the detector's zero, 0.76.

The bias, DAC and regulator are also split by the ring input they arrive through. A .noise of each input's own voltage (vbn, vbp, vfine and VREG, the same deck and points) times the square of the ring's rate per volt there gives that input's rate density, and the loop's shaping turns it into a share (jitter_node_vbn_ps and so on for the three groups together, jitter_bias_node_vbn_ps and so on for the bias alone). The shaping is that of the bias's own run through the loop, its output density less the noiseless dither over the ring's timing increment density, so the split takes the loop as linear at the bias's noise level. The inputs are correlated (the replica's fast response on vbp partly cancels vbn's noise), so the node shares do not add in quadrature to jitter_bias_ps. The bench also logs the eight largest devices of the bias group and of the regulator group with their shares through the same shaping. The node split serves the budget's lines of 1.5 ps for each of vbn and vfine.

The free-running ring's phase noise at 1 MHz with every source (model.pn_1mhz_dbc) and its figure of merit, FOM = 20 log10(f0 / 1 MHz) - L(1 MHz) - 10 log10(P / 1 mW) (model.fom_db), are printed beside them. f0 is the ring's own frequency in the noise deck, and P is the ring core's power from VREG (its current through the ring core times VREG) at N's settle point, the mean of the two ring runs either side of it, which leaves out the bias, the DAC, the regulator and the output path. Published ring oscillators reach 150 to 165 dB.

![Phase noise by source](plots/phase_noise_tt.png)

`python3 doc/plots/phase_noise.py RUN/jitter.json doc/plots/phase_noise_tt.png` draws the picture from the jitter.json that the model bench writes. The free-running line includes every source, and the dot marks L(1 MHz) with the figure of merit. The picture is from `signoff sim signoff/oshen_tick.toml model --corner tt` at 590f3b0 (schematic, estimate, 7.92 ps in all and 6.35 ps from the bias). Its circuits are those of the run in Figures below, but its pull curve is the pull bench's older deck, and it has not been redrawn from the run of 649c1d2 (7.46 and 5.86 ps).

What the estimate leaves out: noise at the ring's harmonics folding down through the impulse sensitivity's harmonics for the slow sources (their transfer is taken at DC), the internal nodes' own capacitance between the frozen points (they are solved at DC), noise on the detector's decision, and the reference source itself, which the bench takes as ideal.

## Figures

All figures below come from one run of the model bench, `signoff sim signoff/oshen_tick.toml model --corner tt,ss,ff -j 3` at 649c1d2, on the schematic. The lock rows and the tracking bandwidth of that run belong to logic that is being changed, so they are not given here, and the current ones are under Lock time.

The plant, measured by the bench's schematic decks (the pull deck at the band table's null, the DAC path and K_vreg at N = 16's settle point):

| Figure | tt | ss | ff |
|---|---|---|---|
| band table's null for N = 16, band and code | 15, 369 | 30, 587 | 6, 243 |
| lock point (ps after the ring's rising crossing) | 33.3 | 44.8 | 15.2 |
| beta | 0.598 | 0.401 | 0.866 |
| detector offset (ps) | +12.6 | -38.8 | +2.0 |
| lock range (%) | 0.558 | 0.375 | 0.803 |
| pull extremes, delay and advance (ps) | 165.4, 111.5 | 107.1, 75.1 | 247.8, 160.7 |
| K_vreg (/V) | +0.0140 | +0.107 | -0.0135 |
| DAC path, codes stepped and band | 320 to 383, 15 | 576 to 639, 30 | 192 to 255, 6 |
| DAC path, delay D and time constant tau (reference cycles) | 0.50, 3.00 | 0.75, 4.36 | 0.39, 2.62 |
| DAC path, first share a and dac_wrong_way_share | +0.000, 0 | -0.003, 0 | +0.009, 0 |
| start-up drift ended, code step at (ns) | 160.8, 200 | 200.8, 200.8 | 160.9, 200 |
| ring points measured | 32 | 33 | 29 |
| cpu_minutes of the bench | 24.04 | 25.88 | 26.20 |

These are the curve and figures that doc/loop.md (Phase step, Figures) gives for the same deck in the pull bench's run at 649c1d2. The detector_offset and lock_range rows read the loop bench's run of that deck, not the model bench's. At ss the DAC path deck did not see the start-up drift end by 200 ns, so the bench ran its 600 ns plain run and stepped again at 200.8 ns. At ss the sweep's searches after a failed attempt visited bands 16, 26 and 29 without a measurement of their own, and the bench interpolated them from their neighbours.

Settle points (band, code and DAC step in % a code, from the bench's ring points through kit inverters):

| N | tt | ss | ff |
|---|---|---|---|
| 12 | 6, 460.8, 0.00630 | 17, 148.8, 0.00469 | 0, 135.3, 0.00927 |
| 13 | 8, 524.9, 0.00599 | 19, 896.5, 0.00393 | 1, 427.2, 0.00837 |
| 14 | 10, 644.4, 0.00530 | 23, 543.8, 0.00361 | 2, 764.8, 0.00831 |
| 15 | 13, 190.1, 0.00538 | 27, 243.9, 0.00314 | 4, 483.5, 0.00710 |
| 16 | 15, 366.8, 0.00450 | 30, 590.3, 0.00302 | 6, 242.4, 0.00703 |

Pull-in limits, from the model on that plant (pullin_advance_pct and pullin_delay_pct, the largest error in % from which injection alone pulls a slow and a fast ring in):

| N | tt | ss | ff |
|---|---|---|---|
| 12 | 0.748, 1.035 | 0.491, 0.675 | 1.090, 1.616 |
| 13 | 0.690, 0.955 | 0.454, 0.622 | 1.006, 1.492 |
| 14 | 0.642, 0.887 | 0.421, 0.578 | 0.934, 1.386 |
| 15 | 0.599, 0.828 | 0.394, 0.539 | 0.872, 1.293 |
| 16 | 0.562, 0.776 | 0.368, 0.506 | 0.817, 1.212 |

At tt and ff both sides reach past the residual that the run's fine search (counts of 64 cycles) can leave. At ss the delay side falls just short of the residual's fast end at every N (0.506 against 0.513 % at N = 16, 0.675 against 0.684 % at N = 12), and the bench logs that at each N.

Jitter and phase noise at N = 16, estimates from .noise and impulse sensitivity through the sampled loop model (ps rms, 10 kHz to 25 MHz, unless stated):

| Figure | tt | ss | ff |
|---|---|---|---|
| ring core | 3.81 | 3.88 | 3.37 |
| bias (ring_bias) | 5.86 | 6.02 | 4.67 |
| DAC and its code drivers | 1.07 | 1.18 | 0.81 |
| regulator (ring) | 1.69 | 4.31 | 1.16 |
| reference path | 2.12 | 1.30 | 3.86 |
| output path | 0.58 | 0.54 | 0.66 |
| tracking dither | 0.58 | 0.70 | 0.43 |
| **model.jitter_rms_ps** | **7.46** | **8.37** | **7.00** |
| timing noise at the detector (detector_timing_ps) | 7.31 | 8.37 | 6.34 |
| bias through vbn, vbp, vfine, VREG (jitter_bias_node_*_ps) | 0.23, 5.82, 0.004, 0.21 | 0.52, 6.45, 0.009, 0.29 | 0.72, 5.21, 0.012, 0.15 |
| bias, DAC and regulator through vbn, vbp, vfine, VREG (jitter_node_*_ps) | 0.23, 13.05, 0.02, 13.13 | 0.53, 13.69, 0.04, 16.18 | 0.73, 11.57, 0.08, 11.21 |
| ring's rate per volt at vbn, vbp, vfine, VREG (/V) | 0.187, -1.817, 0.0075, 2.013 | -0.278, -1.352, -0.0083, 1.769 | -0.933, -2.229, -0.0396, 2.385 |
| rate per volt at VREG with the bias following (/V) | 0.151 | 0.420 | 0.129 |
| bias group's largest devices | xmn0 2.97, xmsw 2.28, xmr1 2.01, xm5 of each replica cell 1.55 | xmsw 3.33, xmn0 2.10, xmr1 1.57, xm5 of each replica cell 1.25 | xmn0 2.02, xm5 of each replica cell 1.86, xmsw 1.75, xmr1 1.28 |
| regulator group's largest devices | xm2 0.73, xm1 0.72, xn2 0.52, xr1 0.52 | xm2 1.80, xm1 1.79, xn2 1.30, xr1 1.29, xn1 1.25 | xm2 0.49, xm1 0.49, xr1 0.36, xn2 0.36 |
| free-running ring, L(100 kHz), L(1 MHz) (model.pn_1mhz_dbc), L(10 MHz), every source (dBc/Hz) | -59.6, -85.95, -111.2 | -61.5, -86.70, -111.1 | -59.1, -86.03, -111.3 |
| ring core's flicker corner (MHz) | below 0.01 | below 0.01 | 0.032 |
| ring core power from VREG (ring_core_mw, mW) | 2.26 | 2.63 | 2.08 |
| model.fom_db (dB) | 140.5 | 140.6 | 140.9 |

The jitter row (8 ps) is met at tt and ff and missed at ss by 0.37 ps, and the stretch figure (6 ps) is missed at every corner. The bias is the largest source at every corner, led by vbn's diode (xmn0), the swing reference's sink (xmsw) and the reference mirror (xmr1). At ss the regulator comes next (4.31 ps), because the ring's rate per volt of VREG with the bias following is 0.42 /V there against 0.13 to 0.15 /V at the other corners, and no single device of the ldo carries it (doc/failures/jitter-ss-regulator-pair.md). vbn's share from the bias is 0.23 to 0.72 ps and vfine's at most 0.012 ps (0.08 ps with the DAC), within their lines of 1.5 ps. With the DAC and the regulator added, vbp and VREG each carry 11 to 16 ps. The regulator's noise moves VREG and, through the bias that runs on VREG, vbp the same way, and the ring answers the two with rates of opposite sign, so they cancel to the regulator's own line. Those two node figures are therefore no budgets of their own, and the bias-alone split is the one to read. The figure of merit of about 140.5 dB lies 10 to 25 dB below published ring oscillators. The ring core's flicker corner lies below the lowest offset of the grid at tt and ss.

The circuits are those of the model bench at 590f3b0, which read 7.92, 9.72 and 7.22 ps. The run of 649c1d2 differs from it in the bench, whose pull now comes from the deck in the loop's own conditions at the band table's null.

![Model lock transient](plots/lock_model_tt.png) ![Loop bench, transistors](plots/lock_tt.png)

The left picture is the model at tt, N = 16, residual +1 count around the aim, injection at phase 0: regulator wait (grey), band search (blue), fine search (green), TRACK, the settled phase (dotted) and the flag (solid). It was drawn at 140fb15 by `python3 doc/plots/lock_model.py tests/cases/logic/plant_tt.json doc/plots/lock_model_tt.png`, from the tt plant file and the logic of that commit, before the plant files were taken from the run above. The right one is the transistor loop of the clean-clone sign-off run of 3c2cfab at tt from its preset, which has no search (`doc/plots/lock.py`). No comparison on the same start is made here.

## Bench cost

The model bench runs at every corner in the sign-off run, and again at every corner under its circuit fault. It runs the ring points of each search batch in up to four ngspice processes, and K_vreg, the DAC step, the pull deck and the ring and reference noise decks side by side once the settle points are known, all at niceness 5. `BENCH_PROCESSES` (4 when unset, as in the sign-off run) sets how many ngspice processes the ring and model benches run side by side. Below 4 the model bench also runs its five plant and noise decks one after another, since each can start two processes. CPU time is the same either way. At ss the first ring run is sized for 650 MHz, because band 16 at mid code runs near 590 MHz there and a run sized for the other corners' 1.1 GHz would come out short and run again.

The noise decks are kept short, since they feed only the jitter estimate and the tracking bandwidth. The ring deck starts kicking after 25 ns, kicks every 2 periods and kicks the output path every period, and the reference deck settles 2 cycles ahead of its kicks. doc/failures/ci-cpu-budget.md (Fourth pass) gives what the cut moved.

The run of 649c1d2 (`signoff sim signoff/oshen_tick.toml model --corner tt,ss,ff -j 3`, schematic) ran the three corners at once, took 18.8, 17.4 and 21.4 minutes of wall time (from the run folder's file times) and printed cpu_minutes of 24.04, 25.88 and 26.20. Its log gives CPU time only for the runs of the band table's null search and for the DAC path deck, and the ngspice .log files in the run folder hold no timing, so the rest cannot be split by deck. The table adds up the CPU times that the log prints and gives the remainder of cpu_minutes:

| Deck, CPU minutes | tt | ss | ff |
|---|---|---|---|
| null search (`deck.find_null`), 40 ns probes and 120 ns runs of the whole deck | 4.37 (6 runs) | 4.53 (5 runs) | 4.09 (8 runs) |
| DAC path (`ring.dac_path`) | 1.56 (one step run) | 8.58 (a step run 3.22, the 600 ns plain run 2.99, a second step run 2.37) | 6.32 (one step run) |
| the rest: search and settle batches, K_vreg, pull deck, noise decks and the Python model | 18.11 | 12.77 | 15.79 |

A deck's CPU time moves a great deal with the load around it, so these figures compare decks only roughly. The same null-search runs took 1.7, 1.6 and 2.6 CPU minutes in the pull bench's run of 649c1d2 (`signoff sim benches/long.toml pull --corner tt,ss,ff`, whose figures doc/loop.md gives), and the DAC path's 360 ns step run took 1.56, 3.22 and 6.32 CPU minutes at tt, ss and ff. The pull deck's own time is printed by neither bench. The pull bench took 15.0, 15.3 and 16.0 CPU minutes for its null search and pull deck together.

## The ring bench's settle points

The ring bench prints, for each N, the band whose mid-code frequency (read off the band's line between its DAC ends) is nearest N x 50 MHz, the code on that line, and the DAC's step from two runs 8 codes either side. They are settle_band_nNN, settle_code_nNN and lsb_pct_nNN in every sign-off run.

The ring bench drives its codes at 1.8 V through 1 kOhm, and its ring runs faster than the same ring with its codes through kit inverters on VREG, as the logic drives them (about 1.2 % at tt on an earlier design, doc/failures/logic-final-gear-band-spread.md). Its settle points therefore sit lower than the model bench's, and the model bench measures its own with the kit drive (Figures, above).

## DAC path

The DAC tunes the ring only through vbp. Its current goes to the fine tails of the four cells and of the replica, and the replica lowers vbp until the swing is back, which speeds the ring up. At fixed vbp a larger tail can slow the ring instead, so the path may have a part that acts at once in the wrong direction and a part that waits for the replica (doc/failures/dac-step-at-fixed-vbp.md). The ring bench measures both at N = 16's settle point (its settle_band_n16 and settle_code_n16) at every corner:

- The step at fixed vbp (dac_fixed_vbp_pct, % a code with sign). The two runs 8 codes either side of the settle point run again with a source holding the ring's vbp at the mean vbp of those runs, while the replica drives a node of its own. The same two runs with vbp following give dac_through_vbp_pct (lsb_pct_n16).
- The step response through vbp (`ring.dac_path`). A free-running ring with its ldo, bias and DAC, codes through kit inverters, steps its code across the six LSB bits of the segment that holds the settle point. The step comes once the ring's start-up drift has ended, judged from the waveform ahead of it: the frequency over each reference cycle moves by less than 0.005 % from one cycle to the next over 3 cycles in a row. The step comes at 200 ns when that holds there, and otherwise a plain run of 600 ns finds where it holds and the step runs again from there (doc/failures/dac-step-startup-drift.md). After a delay D a share a of the change comes at once and the rest with a time constant tau, fitted over 8 reference cycles to the frequency of each ring period. Periods within 3 ns of the step, where the bits' switching dips the frequency, are left out, so a delay shorter than the first period kept cannot be told apart from a first share. It is taken as zero, with its effect in a. dac_wrong_way_share is read without the fit: the largest mean move against the final change over a quarter of a reference cycle within 2 cycles of the step, as a share of that change, 0 when there is none.
- vbp's settling after a band step. 8 reference cycles after the code step the band steps up by one (down from band 31). vbp's mean over each ring period is timed to 1 % of its step (vbp_band_settle_cycles), with the overshoot in % of the step (vbp_band_overshoot_pct). vbp_band_settled is 0 when vbp is still outside 1 % in the last reference cycle of the run, and the cycle count is then only a lower bound.
- The swing, at both DAC ends of every band, from the band table's runs (swing_bNN_v gives the end further from 0.4 V, and the log gives both).

The ring bench prints these in every sign-off run. The model bench runs the same code step at its own settle point (codes through kit inverters as in the ring bench's deck, without the band step) and writes D, tau and a to plant.json. The model's DAC path takes a negative a. In the model bench's run of 649c1d2 (Figures) no corner moved the wrong way within 2 cycles, the first share stayed within 0.01 of zero, and tau was 60, 87 and 52 ns at tt, ss and ff. The replica is therefore fast enough that the held part does not show.

## Lock time

The logic as built now: ACQ 8 (2 LSB a decision), a pull-in wait of 12, fine settle 5, two fine counts of 112 cycles with the target at 28N and no aim offset, alignment on the 8th pulse, two held reversals, a tie in the band search going to the higher band, a lock window of 128 cycles and the final gear's table by band from the ring logs and the plant files below. `make model-lock` at 3ffd516 on the committed plant files (model, plant parameters that the model bench measured on the schematic with the pull curve taken in the loop's own conditions, 6d872bc). Worst over both residuals and 16 injection-on phases:

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_us, N = 12 to 16 | 10.36, 10.36, 10.36, 10.38, 10.28 | 11.48, 11.12, 11.26, 11.14, 11.00 | 10.82, 10.82, 9.72, 9.70, 9.82 |
| lock_flag_us, N = 12 to 16 | 12.82, 12.84, 12.86, 12.88, 12.80 | 13.32, 13.32, 13.44, 13.44, 13.42 | 13.36, 13.36, 12.60, 12.58, 12.54 |
| runs without a flag | 0 of 160 | 0 of 160 | 0 of 160 |
| latest flag | N = 15, -1 count, phase 0 | N = 14, +1 count, phase 0, and N = 15, +1 count, phase 0.250 | N = 12 and 13, -1 count, phase 0 |

The steps of the latest flag, from `lock.milestones()`, in reference cycles from power-up:

| Step | tt, N = 15 | ss, N = 15 | ff, N = 12 |
|---|---|---|---|
| reset, the write of N and the regulator wait | 56 | 56 | 56 |
| band search | 147, at 203 | 147, at 203 | 186 with band 0, at 242 |
| fine search, two counts of 112 with 5 cycles of settling each, and the divider | 251, at 454 | 251, at 454 | 251, at 493 |
| injection on, pull-in wait, alignment and acquisition to the final gear | 62, at 516 | 90, at 544 | 47, at 540 |
| phase within 10 ps of its final value (lock_time, limit 750) | at 518 (10.38 us) | at 556 (11.14 us; 11.48 us at N = 12) | at 540 (10.82 us) |
| lock window, flag (lock_flag_time, limit 750) | at 644 (12.88 us) | at 672 (13.44 us) | at 668 (13.36 us) |

Both rows are met at every N and corner, and the flag comes by the 13.5 us target at every corner, 0.06 us inside it at ss. The 112-cycle count with a settle of 5 costs 82 cycles (1.64 us) against two 64-cycle counts with 12 cycles of settling. One count of it is 0.30 % at N = 12, within the pull's reach of 0.675 % of a fast ring and 0.491 % of a slow one at ss, so the residual stays clear of the pull's edge without an aim offset (Logic: the fine search's residual reached the edge of the pull range at ss, The 112-cycle count). `make logic` at 3ffd516 (cocotb on Icarus, the RTL against the twin at every edge, 128 cases) reads the latest flag at 12.88, 13.52 and 13.36 us at tt, ss and ff; its ss figure, 0.02 us past the target, is timed from reset release with the bench's own settling rule (Logic registers, Closed-loop bench), and the lock rows are judged by the model bench.

With the 128-cycle count, a settle of 8 and an aim of 3/16, `make model-lock` at 4caef74 on the same files read lock_us 11.10, 12.08 and 11.48 us and the flag 13.50, 14.32 and 14.12 us at tt, ss and ff.

The same sweep at 6d872bc, with the 64-cycle count, an aim of 5/16, a wait of 18 and a settle of 12 on these plant files, read lock_us 9.36, 17.86 and 9.68 us and the flag 11.84, 20.08 and 12.24 us at tt, ss and ff.

The tables below are the earlier logic's, on the earlier plant files.

The logic before the longer fine count: ACQ 8 (2 LSB a decision), a pull-in wait of 18, fine settle 12, alignment on the 8th pulse, aim 5/16 of a count, two held reversals, a tie in the band search going to the higher band without a recount, a lock window of 128 cycles and the final gear's table by band from the ring and model runs at 42dbc4a. `make model-lock` at b279743 on the committed plant files (model, plant parameters that the model bench measured on the schematic at 42dbc4a, with the segmented loads and the bias of doc/bias.md). Worst over both residuals and 16 injection-on phases:

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_us, N = 12 to 16 | 9.40, 9.34, 9.44, 9.44, 9.32 | 11.40, 10.72, 10.94, 10.84, 10.68 | 9.70, 9.62, 8.82, 8.84, 8.76 |
| lock_flag_us, N = 12 to 16 | 11.82, 11.82, 11.86, 11.90, 11.82 | 12.74, 12.58, 12.58, 12.74, 12.54 | 12.18, 12.12, 11.34, 11.38, 11.30 |
| runs without a flag | 0 of 160 | 0 of 160 | 0 of 160 |
| latest flag | N = 15, +1 count, phase 0.312 | N = 12, +1 count, phase 0.375 (N = 15, +1, 0.750 flags at the same cycle) | N = 12, +1 count, phase 0.875 |

The steps of the latest flag, from `lock.milestones()`, in reference cycles from power-up:

| Step | tt, N = 15 | ss, N = 12 | ff, N = 12 |
|---|---|---|---|
| reset, the write of N and the regulator wait | 56 | 56 | 56 |
| band search | 147, at 203 | 147, at 203 | 186 with band 0, at 242 |
| fine search and the divider | 169, at 372 | 169, at 372 | 169, at 411 |
| injection on, pull-in wait, alignment and acquisition to the final gear | 95, at 467 | 137, at 509 | 70, at 481 |
| phase within 10 ps of its final value (lock_time) | at 471 (9.44 us) | at 569 (11.40 us) | at 484 (9.70 us) |
| lock window, flag (lock_flag_time) | at 595 (11.90 us) | at 637 (12.74 us) | at 609 (12.18 us) |

Both rows are met at every N and corner, and the flag comes by 13.5 us everywhere, 0.76 us inside it at ss. The recount of a tie had cost 78 cycles at tt and ss, N = 15 and ff, N = 16, which were the latest flags before (13.46, 14.36 and 12.86 us, doc/failures/logic-band-tie-recount.md). At every tie on these files the recount had picked the higher band, so the settle bands and the tracking bandwidth at 6 ps (261.6 to 343.8 kHz over N and corners, `lock.settle_bandwidth` at GAIN 4) stay as they were. At ss the acquisition is now the longest step: the ring starts 1.31 counts fast and the DAC walks about 145 codes at 2 LSB a decision.

The plant files will be taken again from a pull curve measured in the loop's own conditions, so the same sweep was run in the twin with the committed plants' pull scaled and with a slower DAC path (shift and local slope multiplied together, which scales beta and both pull-in limits):

| Plant change | tt flag (us) | ss flag (us) | ff flag (us) |
|---|---|---|---|
| pull x 1.15 | 11.86 | 12.60 | 12.14 |
| pull x 1.3 | 11.86 | 12.58 | 12.10 |
| pull x 1.5 | 11.78 | 12.58 | 12.10 |
| pull x 0.9 | 11.90 | 20.02 | 12.20 |
| pull x 0.85 | 11.96 | 20.28 | 12.14 |
| DAC delay and time constant x 1.15 | 11.90 | 26.60 | 12.12 |

A steeper pull keeps every corner within 12.6 us. At ss the margin is in the plant, not in the logic:

- With the pull 10 % weaker, 3 of the 160 ss runs search again (N = 12, 13 and 15, one count above the aim). The ring starts near the delay side's reach, its pulses settle close to half a period from the lock point, and the detector's sign there follows the wrap, so the acquisition walks the wrong way before it finds the null. The old logic missed the same way (33 us at x 0.85).
- With a DAC path 15 % slower, 16 runs at ss, N = 13 (one count below the aim) search again. N = 13 settles at code 896 there, the slow residual moves the null about 85 codes up, and with the slower path the fine search lands at code 1023, short of the null.

Neither is reached on the committed files, and none of the pull-in waits and acquisition steps that we tried removes them (doc/failures/logic-band-tie-recount.md).

The logic of 590f3b0 (the same constants, with the tie recounted), `make model-lock` on the committed plant files: lock_us 11.00, 12.62 and 10.32 us and the flag 13.46, 14.36 and 12.86 us at tt, ss and ff, the latest at tt and ss, N = 15 and at ff, N = 16. The acquisition step had come down from 8 LSB a decision to 2, at which the same plant flagged at 24.88 us (doc/failures/logic-acquisition-dac-path-lag.md).

The logic as built (ACQ 10, pull-in wait 12, fine settle 12, alignment on the 8th pulse, aim 5/16 of a count, two held reversals, a new alignment after a slip in acquisition, a lock window of 128 cycles and the final gear's table by band), `make model-lock` at commit cf9802d on the committed plant files (model, with plant parameters that the model bench measured on the schematic with the default solver). Worst at each corner over N = 12 to 16, both residuals and 16 injection-on phases:

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_us (worst N) | 9.92 (N = 14) | 9.36 (N = 12) | 9.74 (N = 14) |
| lock_flag_us (worst N) | 12.38 (N = 13 and 14) | 11.16 (N = 14) | 10.86 (N = 14) |
| runs without a flag | 0 of 160 | 0 of 160 | 0 of 160 |

The steps of the latest flag at each corner, from `lock.milestones()`, in reference cycles from power-up (the first reference edge, with reset low for two edges):

| Step | tt, N = 13, +1 count, phase 0 | ss, N = 14, +1 count, phase 0.875 | ff, N = 14, +1 count, phase 0.438 |
|---|---|---|---|
| reset, the write of N and the regulator wait | 56 | 56 | 56 |
| band search | 225, at 281 | 147, at 203 | 147, at 203 |
| fine search, two counts of 64 with 12 cycles of settling each, and the divider | 169, at 450 | 169, at 372 | 169, at 372 |
| injection on, pull-in wait, alignment and acquisition to the final gear | 41, at 491 | 58, at 430 | 43, at 415 |
| phase within 10 ps of its final value (lock_time, limit 750) | at 494 (9.90 us) | at 447 (8.96 us) | at 486 (9.74 us) |
| lock window of 128 cycles, flag (lock_flag_time, limit 750) | at 619 (12.38 us) | at 558 (11.16 us) | at 543 (10.86 us) |

The band search at tt, N = 13 and 14 recounts a tie at 32 cycles, which costs 78 cycles, and that start gives the latest flag. Its flag keeps 131 cycles (2.62 us) within the lock_flag_time limit and 56 cycles (1.12 us) within 13.5 us. The tie's recount is the next lever if more margin is needed. At ff, N = 14 the phase settles 71 cycles into the final gear, after the gear change, because the injection-on phase of 0.438 of a period starts the ring near the pull's unstable point.

With a window of 256 cycles the same sweep gave a flag at 747 cycles (14.94 us) at tt, 3 cycles within the limit. The clean-clone sign-off runs with KLU, whose model bench measures its own plant, read lock_us 10.36, 9.46 and 9.36 us and the flag 14.96, 13.66 and 13.40 us with that window (README, Results). The shorter window moves the worst flag at every N and corner 128 cycles (2.56 us) earlier, and the band table moves the worst phase-settled time by -0.20 to +0.32 us. The model bench with KLU at f859d3e, run in a copy whose bench ran its decks in two processes in place of four to keep to two cores (`signoff sim signoff/oshen_tick.toml model --corner C`, schematic), measured its own plant and read lock_us 10.28, 9.24 and 9.68 us and the flag 12.40, 11.10 and 10.84 us at tt, ss and ff. The whole sign-off run has not been repeated with the new logic.

Since the DAC's step comes after the ring's start-up drift (DAC path, above), the model bench measures a slightly slower DAC path, and the lock rows move by up to a few hundred ns. `signoff sim signoff/oshen_tick.toml model --corner C` on two ngspice processes, schematic, model:

Every row stays met at every N and corner, and no run went without a flag. `make model-lock` on the committed plant files gives the same figures at c5e51ba and at 3c37d71 (9.92, 9.36 and 9.74 us to phase settled, 12.38, 11.16 and 10.86 us to the flag), since those files keep their old DAC path, and `python3 -m model.sizing --current` on the three plant.json files of the runs below gives exactly the model bench's rows. At ss the worst lock_us moves from N = 12 to N = 14 (8.74 to 9.72 us there), where the DAC's time constant grew from 2.91 to 3.27 cycles and its delay from 0.15 to 0.41 cycles. The bench's CPU time at ss rose by more than the DAC path's 0.35 CPU minutes, and the after run shared the machine with more work, so that rise is not all the bench's own.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_us before, c5e51ba (the benches of 7de1ef6) | 10.28 (N = 13) | 9.24 (N = 12) | 9.68, not rerun (the model bench at f859d3e) |
| lock_us with the DAC step after the drift, 2d3290f, ba7930a, 3c37d71 | 10.38 (N = 13) | 9.72 (N = 14) | 9.68 (N = 14) |
| lock_flag_us before | 12.40 (N = 13) | 11.10 (N = 14) | 10.84, not rerun |
| lock_flag_us after | 12.50 (N = 13) | 11.08 (N = 14) | 10.88 (N = 15) |
| D, tau, a before | 0.33, 2.72, +0.039 | 0.15, 2.91, +0.041 | 0.24, 2.46, +0.006 (643fe39) |
| D, tau, a after | 0.32, 2.81, +0.006 | 0.41, 3.27, -0.002 | 0.20, 2.47, -0.013 |
| step deck starts at (ns), fitted over | 70, 55 to 220 | 70, 55 to 220 | 70, 55 to 220 |
| step deck starts at (ns), fitted over, after | 200, 140 to 360 | 200, 140 to 360 | 200, 140 to 360 |
| cpu_minutes of the bench, before and after | 13.12, 13.29 | 11.76, 14.12 | not rerun, 13.69 |

The model's circuit fault (ring_injection_tail_digit, below) still misses lock_flag_time at every corner with the shorter window: the model bench in a copy of cf9802d with the patch applied (same command, two processes) read lock_flag_us 15.06, 22.22 and 18.40 us at tt, ss and ff. At tt it misses by 0.06 us only (N = 13, 753 cycles, the faulted ring's first 128-cycle window failing and its second passing), where the 256-cycle window gave 19.94 us. The same runs read model.track_bw_6ps_khz 480, 524 and 438 kHz, because the weaker pull has a smaller slope, so the tracking_bandwidth_6ps row misses under the fault at every corner as well.

## Sizing

`make model-sizing` sweeps candidate constants over the three committed plant files at every N, residual and phase (about 80 minutes on two processes). The table below is its run at 8c19d3e. An alignment on a later pulse is not a parameter of the logic, so the rows that try it set the twin's module constant in the sizing process only. The table gives the worst lock and flag times in us.

| ACQ | pull-in wait | fine settle | align pulse | tt lock / flag us (runs without a flag) | ss lock / flag us (runs without a flag) | ff lock / flag us (runs without a flag) | worst flag us |
|---|---|---|---|---|---|---|---|
| 6 | 8 | 12 | 8 | 22.48 / 24.66 (0) | 28.52 / 32.56 (0) | 14.10 / 19.42 (0) | 32.56 |
| 7 | 8 | 12 | 8 | 22.24 / 24.68 (0) | 28.06 / 32.56 (0) | 14.34 / 18.00 (0) | 32.56 |
| 8 | 8 | 12 | 8 | 21.78 / 24.68 (0) | 27.58 / 32.56 (0) | 13.86 / 18.00 (0) | 32.56 |
| 9 | 8 | 12 | 8 | 20.80 / 24.68 (0) | 32.42 / 33.66 (0) | 12.90 / 18.00 (0) | 33.66 |
| 10 | 8 | 12 | 8 | 18.90 / 24.68 (0) | 34.90 / 38.70 (0) | 10.98 / 13.12 (0) | 38.70 |
| 6 | 10 | 12 | 8 | 17.58 / 20.88 (0) | 27.20 / 32.74 (0) | 14.10 / 19.42 (0) | 32.74 |
| 7 | 10 | 12 | 8 | 17.38 / 19.72 (0) | 25.80 / 29.46 (0) | 9.04 / 14.30 (0) | 29.46 |
| 8 | 10 | 12 | 8 | 16.90 / 19.58 (0) | 25.64 / 29.26 (0) | 8.62 / 13.64 (0) | 29.26 |
| 9 | 10 | 12 | 8 | 15.94 / 19.58 (0) | 25.96 / 28.34 (0) | 8.70 / 13.32 (0) | 28.34 |
| 10 | 10 | 12 | 8 | 14.02 / 19.58 (0) | 36.20 / 38.74 (0) | 9.36 / 13.14 (0) | 38.74 |
| 6 | 12 | 12 | 8 | 15.48 / 20.92 (0) | 26.18 / 31.68 (0) | 14.14 / 19.46 (0) | 31.68 |
| 7 | 12 | 12 | 8 | 14.46 / 19.76 (0) | 25.48 / 29.46 (0) | 9.08 / 14.34 (0) | 29.46 |
| 8 | 12 | 12 | 8 | 14.12 / 19.20 (0) | 25.00 / 29.12 (0) | 8.66 / 13.68 (0) | 29.12 |
| 9 | 12 | 12 | 8 | 13.86 / 18.90 (0) | 24.68 / 29.12 (0) | 8.74 / 13.36 (0) | 29.12 |
| 10 | 12 | 12 | 8 | 13.94 / 18.76 (0) | 24.04 / 28.34 (0) | 9.40 / 13.18 (0) | 28.34 |
| 6 | 16 | 12 | 8 | 15.56 / 21.00 (0) | 26.34 / 31.84 (0) | 14.22 / 19.54 (0) | 31.84 |
| 7 | 16 | 12 | 8 | 14.54 / 19.84 (0) | 24.34 / 29.70 (0) | 9.16 / 14.42 (0) | 29.70 |
| 8 | 16 | 12 | 8 | 14.20 / 19.28 (0) | 24.20 / 29.48 (0) | 8.74 / 13.76 (0) | 29.48 |
| 9 | 16 | 12 | 8 | 13.94 / 18.98 (0) | 24.38 / 29.42 (0) | 8.82 / 13.44 (0) | 29.42 |
| 10 | 16 | 12 | 8 | 14.02 / 18.84 (0) | 26.84 / 31.86 (0) | 9.48 / 13.26 (0) | 31.86 |
| 6 | 20 | 12 | 8 | 15.64 / 21.08 (0) | 26.50 / 31.94 (0) | 14.30 / 19.62 (0) | 31.94 |
| 7 | 20 | 12 | 8 | 14.62 / 19.92 (0) | 28.66 / 34.00 (0) | 9.24 / 14.50 (0) | 34.00 |
| 8 | 20 | 12 | 8 | 14.28 / 19.36 (0) | 23.16 / 28.42 (0) | 8.82 / 13.84 (0) | 28.42 |
| 9 | 20 | 12 | 8 | 14.02 / 19.06 (0) | 24.54 / 29.58 (0) | 8.90 / 13.52 (0) | 29.58 |
| 10 | 20 | 12 | 8 | 14.10 / 18.92 (0) | 25.44 / 29.54 (0) | 9.56 / 13.34 (0) | 29.54 |
| 6 | 30 | 12 | 8 | 16.92 / 22.36 (0) | 25.38 / 30.88 (0) | 14.50 / 19.82 (0) | 30.88 |
| 7 | 30 | 12 | 8 | 15.26 / 20.58 (0) | 24.62 / 29.96 (0) | 9.44 / 14.70 (0) | 29.96 |
| 8 | 30 | 12 | 8 | 14.48 / 19.56 (0) | 23.90 / 29.16 (0) | 9.02 / 14.04 (0) | 29.16 |
| 9 | 30 | 12 | 8 | 14.22 / 19.26 (0) | 23.86 / 28.78 (0) | 9.10 / 13.72 (0) | 28.78 |
| 10 | 30 | 12 | 8 | 14.30 / 19.12 (0) | 24.88 / 28.58 (0) | 9.76 / 13.54 (0) | 28.58 |
| 10 | 8 | 6 | 8 | 20.16 / 24.46 (0) | 26.86 / 28.10 (0) | 12.44 / 17.76 (0) | 28.10 |
| 10 | 8 | 8 | 8 | 20.24 / 24.54 (0) | 34.74 / 38.54 (0) | 13.24 / 17.02 (0) | 38.54 |
| 9 | 12 | 12 | 12 (not in the RTL) | 10.04 / 15.06 (0) | 25.98 / 29.30 (0) | 8.76 / 13.38 (0) | 29.30 |
| 9 | 12 | 8 | 12 (not in the RTL) | 12.28 / 17.34 (0) | 23.88 / 28.18 (0) | 8.60 / 13.22 (0) | 28.18 |
| 10 | 12 | 12 | 12 (not in the RTL) | 10.06 / 14.82 (0) | 22.76 / 28.34 (0) | 9.42 / 13.20 (0) | 28.34 |
| 10 | 12 | 8 | 12 (not in the RTL) | 12.64 / 17.12 (0) | 24.22 / 28.18 (0) | 9.26 / 13.04 (0) | 28.18 |
| 9 | 16 | 12 | 12 (not in the RTL) | 10.10 / 15.12 (0) | 24.38 / 29.42 (0) | 8.82 / 13.44 (0) | 29.42 |
| 9 | 16 | 8 | 12 (not in the RTL) | 12.38 / 17.44 (0) | 23.06 / 28.00 (0) | 8.66 / 13.28 (0) | 28.00 |
| 10 | 16 | 12 | 12 (not in the RTL) | 10.12 / 14.88 (0) | 25.36 / 29.36 (0) | 9.48 / 13.26 (0) | 29.36 |
| 10 | 16 | 8 | 12 (not in the RTL) | 12.74 / 17.22 (0) | 25.08 / 29.14 (0) | 9.32 / 13.10 (0) | 29.14 |
| 9 | 16 | 12 | 16 (not in the RTL) | 10.12 / 15.14 (0) | 24.36 / 29.42 (0) | 8.84 / 13.46 (0) | 29.42 |
| 9 | 16 | 8 | 16 (not in the RTL) | 19.78 / 23.12 (0) | 24.26 / 29.26 (0) | 8.68 / 13.30 (0) | 29.26 |
| 10 | 16 | 12 | 16 (not in the RTL) | 10.14 / 14.90 (0) | 24.98 / 29.42 (0) | 9.50 / 13.28 (0) | 29.42 |
| 10 | 16 | 8 | 16 (not in the RTL) | 17.86 / 23.12 (0) | 25.12 / 29.18 (0) | 9.34 / 13.12 (0) | 29.18 |

Fine-search settle times below 12 cycles made tt worse, because the DAC's filter (2.5 to 2.9 cycles) leaves the end of the step inside the count. A fine-search target one count above 16N, tried as residuals of 0 and +2 counts, made every corner worse.

With the RTL's alignment the script keeps ACQ 10 and a wait of 8, the best at ff, the only corner that holds there. A wait of 12 costs ff 0.06 us, saves tt 5.9 us, and is the best row with the later alignment, so we recommend it in both cases. We recommend these reset values for the logic:

| Constant | Now | Recommended |
|---|---|---|
| GAIN[7:4], ACQ | 6 (half an LSB) | 10 (8 LSB a decision) |
| PULL_IN_WAIT | 30 | 12 |
| FINE_SETTLE | 12 | 12 |
| alignment pulse (fixed in the RTL) | 8 | 12 |

With all four, tt (14.82 us) and ff (13.20 us) hold the flag within 15 us and ss does not (28.34 us). With the first three alone the flag comes at 18.76, 28.34 and 13.18 us. ss needs a design change: the slow residual must stay off the pull's advance side, or the advance side must reach one count.

The table above was run before three changes to the logic, which it led to:

- the fine search aims 5/16 of a count above 16N, so that its residual lies mostly on the delay side of the pull (doc/failures/model-slow-residual-beyond-advance.md);
- a slip in the acquisition gear aligns the divider again at once, instead of at the watchdog's 200th count (doc/failures/logic-slip-after-alignment.md);
- the acquisition gear ends on the second held reversal, because a ring still pulling in can make the first (doc/failures/logic-acquisition-transit-reversal.md, which gives the sweeps of pull-in wait and aim with and without it).

With them the alignment stays on the 8th pulse, and ACQ 10, a pull-in wait of 12 and a fine settle of 12 are the logic's reset values; the lock-time table above is theirs. The grid's rows are not rerun with the new logic; `make model-lock` runs the logic's own constants alone.

### The 128-cycle fine count

With the fine count at 128 cycles we sized the aim, the pull-in wait and the fine settle again on the committed plant files of 6d872bc, in a narrow sweep around the constants of the time. Each row is `model.sizing.evaluate` at every N, both residuals and 16 phases, with the twin and the final gear's table of 4caef74 and the constants of the row. No row had a run without a flag.

| ACQ | pull-in wait | fine settle | aim (sixteenths) | tt lock / flag us | ss lock / flag us | ff lock / flag us | worst flag us |
|---|---|---|---|---|---|---|---|
| 8 | 18 | 12 | 5 | 11.34 / 13.82 | 12.52 / 14.60 | 11.70 / 14.40 | 14.60 |
| 8 | 12 | 8 | 3 | 11.10 / 13.50 | 12.08 / 14.32 | 11.48 / 14.12 | 14.32 |
| 8 | 12 | 12 | 3 | 11.14 / 13.66 | 12.24 / 14.48 | 11.58 / 14.28 | 14.48 |
| 8 | 12 | 8 | 2 | 11.06 / 13.56 | 12.02 / 14.24 | 11.56 / 14.10 | 14.24 |
| 8 | 12 | 8 | 4 | 11.10 / 13.56 | 12.14 / 14.40 | 11.44 / 14.14 | 14.40 |
| 8 | 12 | 8 | 5 | 11.08 / 13.54 | 12.44 / 14.42 | 11.62 / 14.16 | 14.42 |
| 8 | 10 | 8 | 3 | 11.06 / 13.46 | 13.76 / 15.40 | 11.44 / 14.08 | 15.40 |
| 8 | 14 | 8 | 3 | 11.14 / 13.54 | 12.04 / 14.28 | 11.52 / 14.16 | 14.28 |
| 8 | 16 | 8 | 3 | 11.18 / 13.58 | 12.08 / 14.32 | 11.56 / 14.20 | 14.32 |
| 8 | 12 | 10 | 3 | 11.06 / 13.58 | 12.16 / 14.40 | 11.56 / 14.20 | 14.40 |
| 8 | 12 | 6 | 3 | 10.90 / 13.42 | 12.00 / 14.24 | 11.34 / 14.04 | 14.24 |
| 8 | 18 | 12 | 3 | 11.26 / 13.78 | 12.36 / 14.52 | 11.70 / 14.40 | 14.52 |
| 8 | 12 | 12 | 5 | 11.22 / 13.70 | 12.60 / 14.58 | 11.58 / 14.28 | 14.58 |
| 8 | 18 | 8 | 3 | 11.22 / 13.62 | 12.12 / 14.36 | 11.60 / 14.24 | 14.36 |
| 8 | 18 | 8 | 5 | 11.20 / 13.66 | 12.36 / 14.44 | 11.74 / 14.28 | 14.44 |
| 7 | 12 | 8 | 3 | 11.08 / 13.94 | 12.22 / 15.26 | 11.54 / 14.46 | 15.26 |
| 9 | 12 | 8 | 3 | 11.04 / 13.30 | 12.74 / 13.84 | 11.48 / 13.98 | 13.98 |

With the other two at their new values, each change we kept moves the flag earlier at every corner. The aim of 3/16 in place of 5/16 gains 0.04, 0.10 and 0.04 us at tt, ss and ff, the wait of 12 in place of 18 gains 0.12, 0.04 and 0.12 us, and the settle of 8 in place of 12 gains 0.16 us at each corner. lock_time moves with them, except that the aim costs 0.02 us at tt. A wait of 10 misses at ss (15.40 us). Two rows are better still and were not taken:

- ACQ 9 gives the earliest flag at ss (13.84 us) but adds 0.66 us to lock_time there. With the DAC path 15 % slower (delay and time constant of every plant file scaled by 1.15) its flag at ss comes at 16.46 us.
- A settle of 6 gains 0.06 to 0.08 us more, but the count then opens with about 30 % of the DAC's step still to come at ss (time constant 4.36 cycles), which leans on the first-order DAC path more than we want for that margin.

The same sweep with the DAC path 15 % slower:

| ACQ | pull-in wait | fine settle | aim (sixteenths) | tt lock / flag us | ss lock / flag us | ff lock / flag us |
|---|---|---|---|---|---|---|
| 8 | 18 | 12 | 5 | 11.44 / 13.90 | 12.54 / 14.72 | 11.94 / 14.46 |
| 8 | 12 | 8 | 3 | 11.10 / 13.56 | 12.48 / 14.36 | 11.62 / 14.14 |
| 8 | 12 | 6 | 3 | 11.12 / 13.48 | 12.40 / 14.28 | 11.56 / 14.06 |
| 8 | 12 | 12 | 3 | 11.26 / 13.72 | 12.64 / 14.52 | 11.80 / 14.30 |
| 9 | 12 | 8 | 3 | 11.40 / 13.38 | 13.40 / 16.46 | 11.58 / 14.00 |

From this sweep the logic took ACQ 8, `PULL_IN_WAIT` 12, `FINE_SETTLE` 8 and `FINE_OFFSET` 3, with the flag within 13.5 us at tt only (13.50, 14.32 and 14.12 us at tt, ss and ff). The count was then shortened to 112 cycles with the target at 28N, `FINE_SETTLE` 5 and `FINE_OFFSET` 0, which are the logic's reset values now: `make model-lock` at 3ffd516 (model, on the committed plant files) puts the flag at 12.88, 13.44 and 13.36 us at tt, ss and ff (Lock time above).

The final gear's table by band was sized again on the new plant files (`python3 -m model.sizing --table` with the three ring logs and the three plant files). The tracking bandwidth at 6 ps, `lock.settle_bandwidth` at GAIN 4 at 4caef74, is within the 240 to 360 kHz of tracking_bandwidth_6ps at every N and corner:

| Corner | N = 12 | N = 13 | N = 14 | N = 15 | N = 16 | worst of N (kHz) |
|---|---|---|---|---|---|---|
| tt | 354.9 (band 6) | 304.3 (band 8) | 284.7 (band 10) | 320.0 (band 13) | 293.6 (band 15) | 354.9 |
| ss | 316.0 (band 17) | 295.6 (band 19) | 299.6 (band 23) | 284.5 (band 27) | 296.5 (band 30) | 284.5 |
| ff | 301.5 (band 0) | 288.4 (band 1) | 318.4 (band 2) | 299.0 (band 4) | 269.4 (band 6) | 269.4 |

The worst of N is the one furthest from 300 kHz, as the model bench takes it. tt, N = 12 keeps 5.1 kHz within the upper limit.

## Planted fault

The circuit fault that the sign-off configuration plants for the model rows (`tests/faults/ring_injection_tail_digit.patch`, entry ring_injection_tail_digit) sets the injection tail in ring_core to m=12 where the design has m=22. The unit count is a bare number on the tail's device line, so a mistyped digit there is an easy slip, and the model bench still runs every deck with it. Each pulse then carries 12 units of tail current, and the pull shrinks on both sides. The pull-in limits shrink with it, so more starts need the acquisition gear to bring the frequency in, and the lock flag comes late. The entry names lock_flag_time, and the check needs that row to hold without the fault at every corner.

A dropped digit (m=2) is no use as a fault. Tried at tt on an earlier design, it made every pulse of the pull deck delay the ring, so the pull never crossed zero, the deck found no lock point and the bench stopped without figures.

The fault has not been run on the current design outside the sign-off run. Its current figures are those of the sign-off run's fault check, which runs the model bench in a patched copy at every corner. On earlier designs that check caught the fault by lock_flag_time at every corner (doc/failures/ci-cpu-budget.md).

## Not in the model

- Noise on the decisions, the detector's hysteresis (design review row 27) and the faster part of the DAC's step at a segment boundary.
