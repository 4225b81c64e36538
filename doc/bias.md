# Ring bias

ring_bias sets the ring's two bias voltages. vbn is the tails' gate voltage, from a reference current that VREF forces across kit poly resistors. vbp is the triode loads' gate voltage, which a replica loop sets so that a fully steered cell drops a fixed voltage across its load. The drop, and so the ring's swing, follows VREF and the ratio of two poly resistors, not the sheet resistance. The DAC reaches the ring only through vbp: its current runs through the fine tails of the ring and the replica alike, and the replica moves vbp to keep the swing.

The bias's noise reaches the output almost whole. Injection turns a slow frequency error y into a timing offset y T_ref / beta, so whatever moves the ring's frequency passes flat from the tracking loop's bandwidth up to the injection's (about 4 MHz at beta 0.5), and with the older loads the ring moved by about -9.6 /V of vbp and -4.6 /V of vbn at tt. The segmented loads of the delay cell (doc/cell.md) bring that to -1.8 /V of vbp and 0.19 /V of vbn, and the design below cuts the noise at its sources. A low-pass between the replica and the ring would also delay the DAC, and a trial with one no longer locked (design review, row 42).

## Design

| Part | Devices | Reason |
|---|---|---|
| replica | two delay_cell instances, inp at VREG and inn at VSS, outn (y) read by the amplifier | The replica follows the cell's load, series R and capacitors whatever they become. Its tails' noise moves the loads of all four ring cells at once, so two cells halve its power |
| vbn generator | I_REF of 20 uA from VREF across 60 kOhm, copied four times (xmr2 w 80) into eight diode units (xmn0 w 4 l 1, m 4), 40 pF of MOS capacitance on vbn | Four times the current and the diode halve the generator's relative noise. The capacitor and the diode's 1/gm make a corner of about 3 MHz (about 55 ns), which cuts the generator's noise above the band where the swing reference cancels it |
| swing reference | 32 tail units at l = 1 (xmsw w 64, about 0.35 mA at tt) into about 1.7 kOhm of generic poly (w 2 l 68.6) from VREG | vsw follows vbn at once and is not filtered, so the generator's noise moves the swing reference and every tail by the same share, and the replica keeps the load's resistance (doc/failures/bias-swing-reference-filter.md). The sink's own thermal noise falls with its current. Units at l = 1 track the tails over corners, and generic poly against the reference's high poly makes up part of the running ring's swing against the replica's drop over temperature (doc/failures/bias-swing-reference-corners.md) |
| load amplifier | input pair w 32 l 1 in weak inversion, PMOS mirrors w 16 l 2, NMOS mirror w 64 l 2 (nf 4), 88 uA of tail | The mirrors' transconductance is small beside the pair's, so they add little input noise. The NMOS mirror's vdsat is near 0.1 V, so its sink stays saturated with vbp at 0.2 V at the top bands (doc/failures/bias-dac-path-segmented-load.md). The tail current slews vbp from enable within the regulator's wait |
| vbp capacitor | 11 pF of MIM to VREG (w 74 l 74) | It sets the replica loop's crossover below the mirrors' poles, and it keeps VREG ripple common to the loads' sources and gates. 34 pF, sized against the older, steeper load, slowed the DAC's path to 21 cycles at ss with the segmented loads; 11 pF gives 4.4 cycles there |

The replica shares vbn, vfine and b0..b4 with the ring, and its amplifier holds y at vsw. Every time constant on vbp and vbn is within 8 reference cycles: the DAC's path through vbp 3.0, 4.4 and 2.6 cycles at tt, ss and ff (model bench at 590f3b0), vbn's capacitor about 3, and tail_dac's own filter 2.5 of it. No switch was added, so the fine search counts every step that the band switches leave.

## Noise

We chose among the candidates on the bias bench's noise deck (below), which is the model bench's deck of the bias, DAC and regulator restricted to the bias's devices, and confirmed each step with the model bench at tt. The model's bias line is the output of the sampled loop, so the ppm figures here rank sources rather than add to its total.

| Source (model bench at tt, N = 16, schematic) | Before: e2adf19, clean-clone sign-off run | After: 0699626, `make model CORNER=tt` |
|---|---|---|
| bias's frequency noise, 300 kHz to 5 MHz | 582 ppm rms | 190 ppm rms |
| bias's jitter (jitter_bias_ps), 10 kHz to 25 MHz | 23.41 ps | 7.83 ps |
| swing reference sink (xmsw) | 345 ppm, 13.4 ps | 100 ppm, 4.0 ps |
| replica tails (quarter-size xmq3, xmq12; full-size xm5, xm14 in each of two cells) | 264, 230 ppm; 10.4, 9.0 ps | 68, 60 ppm in each cell; 2.7, 2.4 ps in each cell |
| replica load (xmq2; xm3 in each cell) | 161 ppm, 6.9 ps | 41 ppm, 1.7 ps in each cell |
| amplifier pair (xmla1, xmla2) | 128, 130 ppm; 4.8 ps each | 30 ppm, 1.3 ps each |
| amplifier mirrors (xmla7, xmla8) | 87, 89 ppm; 3.4 ps each | under 30 ppm |
| vbn's diode (xmn0) | 96 ppm, 3.4 ps | 40 ppm, 1.5 ps |

The ppm figures are each device's share of the ring's frequency noise from 300 kHz to 5 MHz, read back from the model bench's noise deck (slow_0.raw in its run folder). The ps figures pass each device's spectrum through the bias line's own transfer in the same run (the bias's jitter spectrum over its frequency noise spectrum), so they are an estimate, and in quadrature they come within 3 % of the model's bias line (22.8 against 23.4 ps before, 7.6 against 7.8 ps after). The bias's jitter by decade (10 to 100 kHz, to 1 MHz, to 10 MHz, to 25 MHz) moved from 5.1, 11.2, 16.1 and 11.6 ps to 0.8, 3.7, 5.8 and 3.6 ps.

The swing reference's sink and the replica's tails are now the largest sources. The replica's tails are the cell's own tail devices (w 2 l 1 units). Their noise moves the load resistance of every ring cell at once, so the replica's two cells give about 5.5 ps while the ring's own devices, its four cells' tails among them, give 4.7 ps in all. The sink is 32 units at l = 1, which keeps its current in step with the tails over corners. At db24830 it was 32 units at l = 2, which gave 2.3 ps in place of 4.0 and a bias line of 6.7 ps at tt, but moved the swing over corners (doc/failures/bias-swing-reference-corners.md).

## Figures with the segmented loads

The design as merged: the bias above with the delay cell's segmented low-threshold loads (doc/cell.md), the logic's acquisition step of 2 LSB a decision and pull-in wait of 18, and the final gear's table from the ring and model runs at 42dbc4a. Model bench, `signoff sim signoff/oshen_tick.toml model --corner tt,ss,ff` at 590f3b0 (schematic, N = 16 for the jitter, two ngspice processes a corner). Jitter and phase noise are estimates from .noise and impulse sensitivity through the sampled loop model.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| jitter_rms_ps | at most 8 (stretch 6) | 7.92 | 9.72 | 7.22 |
| jitter_bias_ps | 3 (the budget) | 6.35 | 7.22 | 5.03 |
| jitter_ring_ps | | 3.99 | 4.35 | 3.47 |
| jitter_regulator_ps | | 1.84 | 5.03 | 1.21 |
| jitter_reference_ps | | 2.09 | 1.37 | 3.72 |
| jitter_dac_ps | | 1.23 | 1.51 | 0.89 |
| jitter_dither_ps | | 0.87 | 0.91 | 0.53 |
| jitter_output_ps | | 0.58 | 0.54 | 0.66 |
| the bias's share through vbp, vbn and vfine (jitter_bias_node_*_ps) | 1.5 for vbn and vfine | 6.30, 0.25, 0.005 | 7.76, 0.64, 0.012 | 5.64, 0.81, 0.014 |
| the ring's rate per volt of vbp, vbn and VREG (VREG with the bias following) | | -1.82, 0.19, 2.01 (0.15) | -1.35, -0.28, 1.77 (0.42) | -2.23, -0.93, 2.39 (0.13) |
| lock_us | at most 15 | 11.00 | 12.62 | 10.32 |
| lock_flag_us | at most 15 | 13.46 | 14.36 | 12.86 |
| track_bw_khz | 240 to 360 | 220.6 | 175.1 | 236.2 |
| track_bw_6ps_khz | 240 to 360 | 343.8 | 283.9 | 261.6 |
| dac_delay_cycles, dac_tau_cycles | | 0.50, 3.00 | 0.75, 4.36 | 0.38, 2.62 |
| dac_wrong_way_share | | 0 | 0 | 0 |
| beta (the model's pull deck) | | 0.51 | 0.32 | 0.64 |
| pn_1mhz_dbc, free-running, every source | | -85.9 | -86.7 | -86.0 |
| fom_db | | 140.5 | 140.6 | 140.9 |
| cpu_minutes | | 13.2 | 14.8 | 14.2 |

The jitter row is met at tt and ff and missed at ss. There the bias (7.2 ps) and the regulator (5.0 ps) are left: the ring's rate per volt of VREG with the bias following is 0.42 /V at ss against 0.15 at tt, so the regulator's noise reaches the ring about three times as strongly. The tracking bandwidth at the estimate's own timing noise is missed at every corner, because the timing noise at the detector is still above the 6 ps for which the final gear's table is sized.

Bias bench at 590f3b0, tt (`make bias CORNER=tt`, schematic): the swing at mid code runs from 0.410 V at band 0 to 0.502 V at band 31; the bias is settled 23.1 cycles after enable; the DAC steps settle to 1 % in 12.8 to 14.4 cycles (tail_dac's own filter) with 0.08 % of overshoot; the band steps settle to 1 % in 8.2 to 11.5 cycles; the bias draws 1.30 mA; 6.2 CPU minutes. With the segmented loads a band step moves VREG less vbp very little, because each band's load segment is switched with its tail: 1.5 mV from band 15 to 16, 22 mV from 15 to 28. The switching of a segment's gate kicks it by 9 to 15 mV for a few cycles, so the bench's overshoot, in % of the step, reads 16 to 978 % (`make bias CORNER=tt PARTS=steps` at 4a035bb, the same circuits). At the ring's -1.8 /V of vbp such a kick is about 2 % of frequency while it lasts, inside the band search's 4 cycles of settling and the first cycles of its count; the model takes the band step as settled and does not see it, and no transistor run of the band search was made on this design. The noise part, with the bench's weights now the rates per volt of the model bench at 590f3b0, gives the bias's frequency noise from 300 kHz to 5 MHz as 139, 158 and 131 ppm at tt, ss and ff (vbp 76, 87 and 71 uV of the bias's own, vbn 31, 36 and 27 uV), and the bias's operating current as 1.28, 1.07 and 1.54 mA. 

The same parts at ss and ff (`make bias CORNER=C PARTS=swing,steps` at 454eb9f, the same circuits, schematic):

| Figure | tt (590f3b0) | ss | ff |
|---|---|---|---|
| swing at mid code, band 0 to band 31 (V) | 0.410 to 0.502 | 0.439 to 0.534 | 0.396 to 0.488 |
| enable to settled, 1 % (cycles) | 23.1 | 28.2 | 18.6 |
| DAC steps to 1 % (cycles) | 12.8 to 14.4 | 14.3 to 15.8 | 11.2 to 12.8 |
| DAC overshoot (%) | 0.08 | 0.18 | 0.03 |
| band steps to 1 % (cycles) | 8.2 to 11.5 | 10.6 to 15.5 | 5.1 to 9.1 |
| bias current (mA) | 1.30 | 1.09 | 1.57 |
| CPU minutes | 6.2 | 6.8 | 15.4 |

The band steps' kick on VREG less vbp is of the same size at ss and ff: from band 16 to 15 the step is 0.7 mV at ss and the overshoot 1420 % of it, about 10 mV, and 300 to 332 % of 3.5 mV at ff. At ss the DAC's path is the slowest, as the model bench's DAC-path deck also reads. The largest band step, from band 15 to 28 (21 mV), takes 10.6 cycles to 1 % at ss and 6.3 at ff, against the band search's 4 cycles of settling; how much of that reaches the search's count was not run on transistors.

The figures below are the bias's own run on the older cell, before the segmented loads, and stay as its record.

## Figures on the older cell

Model bench, `make model CORNER=C` (signoff sim of the model bench, schematic, N = 16 for the jitter), with the circuits of 0699626. Before: the clean-clone sign-off run of e2adf19.

| Figure | Limit | tt | ss | ff | tt before | ss before | ff before |
|---|---|---|---|---|---|---|---|
| jitter_rms_ps | at most 8 (stretch 6) | 9.96 | 10.07 | 10.47 | 24.25 | 21.9 | 28.9 |
| jitter_bias_ps | 3 (the budget) | 7.83 | 6.92 | 8.91 | 23.41 | 20.73 | 28.29 |
| jitter_ring_ps | | 4.72 | 4.98 | 4.32 | 4.49 | 4.61 | 4.23 |
| jitter_regulator_ps | | 3.68 | 5.38 | 1.71 | 3.36 | 5.60 | 2.39 |
| jitter_reference_ps | | 2.20 | 1.35 | 3.37 | 2.27 | 1.36 | 3.50 |
| jitter_dac_ps | | 1.34 | 0.99 | 2.04 | 0.92 | 0.93 | 1.53 |
| jitter_dither_ps | | 0.60 | 0.70 | 1.36 | 0.53 | 0.51 | 0.82 |
| jitter_output_ps | | 0.60 | 0.61 | 0.61 | 0.61 | 0.62 | 0.65 |
| lock_us | at most 15 | 10.00 | 24.72 | 10.44 | 10.28 | 9.24 | 9.68 |
| lock_flag_us | at most 15 | 10.94 | 27.96 | 13.44 | 12.40 | 11.10 | 10.84 |
| track_bw_khz | 240 to 360 | 188.9 | 162.7 | 180.9 | 59.6 | 76.8 | 58.7 |
| track_bw_6ps_khz | 240 to 360 | 442.6 | 451.5 | 476.3 | 242.3 | 283.3 | 331.8 |
| dac_delay_cycles | | 0.81 | 0.92 | 0.52 | 0.33 | 0.15 | 0.23 |
| dac_tau_cycles | | 2.90 | 3.41 | 2.67 | 2.7 | 2.91 | 2.47 |
| beta (the model's pull deck) | | 0.41 | 0.40 | 0.51 | 0.59 | 0.43 | 0.53 |
| detector offset (the model's pull deck) | | 57.1 ps | 35.3 ps | 16.3 ps | 28.5 ps | 47.6 ps | 15.5 ps |
| band where N = 16 settles | | 16 | 28 | 10 | 16 | 31 | 8 |
| cpu_minutes | | 11.7 | 12.8 | 14.9 | 18.4 | 17.2 | 17.3 |

The bias's line fell by 3.0, 3.0 and 3.2 times at tt, ss and ff, and the total by 2.4, 2.2 and 2.8 times, but the jitter row (8 ps) is still missed at every corner, by the bias alone (7 to 9 ps against its budget of 3). Three other rows moved the wrong way:

- lock_time and lock_flag_time at ss: 24.72 and 27.96 us at N = 14 (limit 15). In that run the fine search took from cycle 203 to cycle 1103, where it takes about 170 cycles at the other N, and N = 14 settles at code 837 of band 20. The bands at ss moved (N = 16 settles in band 28 where it took band 31), and the DAC's step response at ss slowed from 0.15 cycles of delay and a 2.9-cycle time constant to 0.92 and 3.4. Which of the two lengthens the search was not found.
- track_bw_6ps_khz now reads 443, 452 and 476 kHz (limit 240 to 360). The bandwidth scales with the DAC's step in % at the settle point and falls with the pull's slope where the detector's zero lies. The final gear's table by band was fitted to the old bands, and the model's pull deck now reads beta 0.40 to 0.51 with the detector offset at 16 to 57 ps.
- The DAC's step response has about half a cycle more delay than before (0.52 to 0.92 cycles). The 34 pF on vbp slows the replica loop, which the DAC reaches through.

Ring bench, `make ring CORNER=C` (schematic), with the circuits of 0699626 (run at 452f0ae and ffe6c96, which changed only the benches and notes). Before: the clean-clone sign-off run of e2adf19.

| Figure | Limit | tt | ss | ff | tt before | ss before | ff before |
|---|---|---|---|---|---|---|---|
| ring.fmin_mhz | at most 600 | 387.0 | 324.3 | 480.2 | 406.2 | 313.5 | 528.5 |
| ring.fmax_mhz | at least 800 | 1142.7 | 858.8 | 1473.0 | 1131.9 | 813.4 | 1550.7 |
| ring.overlap_pct | at least 0.5 | 1.48 | 1.29 | 1.68 | 1.41 | 1.31 | 1.50 |
| lsb_pct, codes 512 to 528 | at most 0.011 | 0.0100 | 0.0099 | 0.0095 | 0.0094 | 0.0094 | 0.0092 |
| kvreg_per_v | | 0.018 | -0.029 | 0.044 | 0.072 | 0.018 | 0.114 |
| icore_800_ma | | 1.69 | 1.77 | 1.75 | 1.69 | 1.90 | 1.66 |
| wall time | | 140 s | 139 s | 143 s | | | |

The ring bench prints no CPU minutes. Its four sessions ran side by side, so its CPU time is at most four times its wall time. At ss the swing is smaller than before (0.34 to 0.39 V against 0.37 to 0.43 V), which lifts the top band to 859 MHz from 813 MHz, and at ff it is larger (0.43 to 0.48 V against 0.39 to 0.43 V), which lowers every band.

Bias bench, `make bias CORNER=C` (schematic), at 09678a2 (the circuits of 0699626):

| Figure | tt | ss | ff |
|---|---|---|---|
| swing at mid code over the 32 bands | 0.384 to 0.417 V | 0.344 to 0.390 V | 0.424 to 0.476 V |
| band steps, largest overshoot of VREG less vbp | 4.7 % | 9.6 % | not run |
| band steps, longest settling to 1 % | 3.9 cycles | 7.2 cycles | not run |
| DAC steps (512 to 0, 0 to 1023, 1023 to 512), largest overshoot | 0.1 % | 0.2 % | not run |
| DAC steps, longest settling to 1 % | 14.4 cycles | 15.7 cycles | not run |
| settling from enable to 1 % | 41.2 cycles | 49.6 cycles | not run |
| bias's supply current at band 16, mid code | 1.36 mA | 1.14 mA | not run |
| bias's frequency noise, 300 kHz to 5 MHz and to 25 MHz | 187, 308 ppm | 208, 350 ppm | not run |
| cpu_minutes | 6.2 | 5.7 | stopped |

At ff the step deck ran 10 CPU minutes without finishing (3.6 at tt) and was stopped, so the bench printed nothing there, and its swing comes from the swing part alone at ffe6c96 (the same circuits). The band steps settle in 3 to 4 cycles at tt with a few percent of overshoot, where the trial with 1.8 pF on vbp overshot 65 to 94 % (doc/failures/bias-replica-loop-ringing.md). The DAC steps settle in 13 to 14 cycles because tail_dac's own 50 ns filter sets them (4.6 time constants to 1 %), and the model's DAC step deck sees the ring's frequency follow with a delay of 0.5 to 0.9 cycles and a time constant of 2.7 to 3.4 cycles. The bias is settled 41 cycles after enable at tt, within the regulator's wait of 50, but at ss it takes 49.6 cycles, which leaves no margin, and a band step there overshoots 9.6 % and takes 7.2 cycles.

## Bias bench

`benches/bias.py` (`make bias CORNER=C`, `signoff sim benches/long.toml bias --corner C`) runs the bias with tail_dac, the ring core, both d2s loads and the detector's load from the ring's ldo. It has three parts, which `PARTS=noise,steps` selects while designing:

- Swing: a free-running ring at every band at mid code (the ring bench's deck, 8 settling and 4 measured periods), with the peak-to-peak swing of o1p.
- Steps: one transient with the ring's outputs held at 1.3 V, so that the ring cannot run and VREG less vbp is all that moves. The bias is enabled at 0.1 us, then steps band 15 to 16, 16 to 15, 15 to 28, 28 to 4 and 4 to 16 at mid code, then the code from 512 to 0, 0 to 1023 and back to 512 at band 16, 0.4 us apart. Each step gives its overshoot past the final value in % of the step and its settling time to 1 % of the step in reference cycles, and the bench fails if a node is still moving by more than 1 % over the last 40 ns of its window. It also prints the bias's own supply current.
- Noise: the same held netlist at band 16 and mid code, .noise of the ring's rates per volt times vbp, vbn, vfine and VREG (the model bench's weights from its tt run at e2adf19), with the bias's share from 300 kHz to 5 MHz and to 25 MHz in ppm and its largest devices in the log, and the bias's operating point.

At tt the bench took 6.2 CPU minutes (the step deck 3.6, the 32 swing runs about 2.5 in four sessions, the noise and operating-point decks 0.1), over the 2 CPU minutes a corner that the sign-off run could carry, so it stays in `benches/long.toml`. The noise part alone (`make bias PARTS=noise`) takes under 10 CPU seconds and is the one to run while designing.

## Not done

- The jitter row is missed at ss (9.72 ps), where the bias gives 7.2 ps and the regulator 5.0 ps, against the bias's budget of 3 ps. The replica's tails and the swing reference's sink are the largest of the bias's devices. A third replica cell, the sink at l = 2 with the swing held over corners by another means, and a lower rate per volt of VREG at ss are the levers not yet tried.
- The tracking bandwidth at the estimate's timing noise is missed at every corner (175 to 236 kHz at the worst N).
- The swing rises with the band, from 0.41 V at band 0 to 0.50 V at band 31 at tt.
- The bias bench's swing and step parts ran at tt at 590f3b0 and at ss and ff at 454eb9f (table above); on the older cell its step deck at ff had run 10 CPU minutes without finishing.
- The model bench's transient check of the rate per volt at vbp (NOISE_CHECK=1) was not run.
