# Ring bias

ring_bias sets the ring's two bias voltages. vbn is the tails' gate voltage, from a reference current that VREF forces across kit poly resistors. vbp is the triode loads' gate voltage, which a replica loop sets so that a fully steered cell drops a fixed voltage across its load. The drop, and so the ring's swing, follows VREF and the ratio of two poly resistors, not the sheet resistance. The DAC reaches the ring only through vbp: its current runs through the fine tails of the ring and the replica alike, and the replica moves vbp to keep the swing.

The bias's noise reaches the output almost whole. Injection turns a slow frequency error y into a timing offset y T_ref / beta, so whatever moves the ring's frequency passes flat from the tracking loop's bandwidth up to the injection's (about 4 MHz at beta 0.5). The delay cell's segmented loads (doc/cell.md) keep the ring's sensitivity to vbp low, and the design below cuts the noise at its sources. No low-pass is placed between the replica and the ring, because it would also delay the DAC, and a trial with one no longer locked (design review, row 42).

## Design

| Part | Devices | Reason |
|---|---|---|
| replica | two delay_cell instances, inp at VREG and inn at VSS, outn (y) read by the amplifier | The replica follows the cell's load, series R and capacitors whatever they become. Its tails' noise moves the loads of all four ring cells at once, so two cells halve its power |
| vbn generator | I_REF of 20 uA from VREF across 60 kOhm, copied four times (xmr2 w 80) into eight diode units (xmn0 w 4 l 1, m 4), 40 pF of MOS capacitance on vbn | Four times the current and the diode halve the generator's relative noise. The capacitor and the diode's 1/gm make a corner of about 3 MHz (about 55 ns), which cuts the generator's noise above the band where the swing reference cancels it |
| swing reference | 32 tail units at l = 1 (xmsw w 64, about 0.35 mA at tt) into about 1.7 kOhm of generic poly (w 2 l 68.6) from VREG | vsw follows vbn at once and is not filtered, so the generator's noise moves the swing reference and every tail by the same share, and the replica keeps the load's resistance (doc/failures/bias-swing-reference-filter.md). The sink's own thermal noise falls with its current. Units at l = 1 track the tails over corners, and generic poly against the reference's high poly makes up part of the running ring's swing against the replica's drop over temperature (doc/failures/bias-swing-reference-corners.md) |
| load amplifier | input pair w 32 l 1 in weak inversion, PMOS mirrors w 16 l 2, NMOS mirror w 64 l 2 (nf 4), 88 uA of tail | The mirrors' transconductance is small beside the pair's, so they add little input noise. The NMOS mirror's vdsat is near 0.1 V, so its sink stays saturated with vbp at 0.2 V at the top bands (doc/failures/bias-dac-path-segmented-load.md). The tail current slews vbp from enable within the regulator's wait |
| vbp capacitor | 11 pF of MIM to VREG (w 74 l 74) | It sets the replica loop's crossover below the mirrors' poles, and it keeps VREG ripple common to the loads' sources and gates. A larger capacitor slows the DAC's path through vbp (doc/failures/bias-dac-path-segmented-load.md) |

The replica shares vbn, vfine and b0..b4 with the ring, and its amplifier holds y at vsw. Every time constant on vbp and vbn is within 8 reference cycles: the DAC's path through vbp 3.0, 4.4 and 2.6 cycles at tt, ss and ff (model bench at 590f3b0, schematic), vbn's capacitor about 3, and tail_dac's own filter 2.5 of it. No switch was added, so the fine search counts every step that the band switches leave.

## Noise

We chose among the candidates on the bias bench's noise deck (see Bias bench), which is the model bench's deck of the bias, DAC and regulator restricted to the bias's devices, and confirmed each step with the model bench at tt. The model's bias line is the output of the sampled loop, so the bench's ppm figures rank sources rather than add to its total.

The jitter estimate by source at three corners is in doc/model.md (section Figures). The bias's own shares and the ring's sensitivities below come from the model bench at 590f3b0 (`signoff sim signoff/oshen_tick.toml model --corner tt,ss,ff`, schematic, N = 16). They are estimates from .noise and impulse sensitivity through the sampled loop.

| Figure | Budget | tt | ss | ff |
|---|---|---|---|---|
| bias's share through vbp (jitter_bias_node_vbp_ps) | | 6.30 | 7.76 | 5.64 |
| bias's share through vbn (jitter_bias_node_vbn_ps) | 1.5 | 0.25 | 0.64 | 0.81 |
| bias's share through vfine (jitter_bias_node_vfine_ps) | 1.5 | 0.005 | 0.012 | 0.014 |
| ring's rate per volt of vbp (/V) | | -1.82 | -1.35 | -2.23 |
| ring's rate per volt of vbn (/V) | | 0.19 | -0.28 | -0.93 |
| ring's rate per volt of VREG (/V) | | 2.01 | 1.77 | 2.39 |
| ring's rate per volt of VREG with the bias following (/V) | | 0.15 | 0.42 | 0.13 |

The bias's noise reaches the ring almost only through vbp, and vbn and vfine stay well within their lines. The inputs are correlated, so the shares do not add in quadrature to the bias's line. The regulator moves VREG and, through the bias that runs on it, vbp in the same direction, and the ring answers the two with rates of opposite sign. They cancel to 0.15 and 0.13 /V at tt and ff but only to 0.42 /V at ss, so the regulator's noise reaches the ring about three times as strongly there.

The replica's tails are the cell's own tail devices (w 2 l 1 units), and their noise moves the load resistance of every ring cell at once. The swing reference's sink is 32 units at l = 1, which keeps its current in step with the tails over corners. A sink at l = 2 halves its own share but moves the swing over corners (doc/failures/bias-swing-reference-corners.md). At ss the model bench at 590f3b0 lists the sink (xmsw), vbn's diode (xmn0) and the reference mirror (xmr1) as the bias's largest devices (doc/failures/jitter-ss-regulator-pair.md).

The noise by device of the earlier biases, and the trials that led to this one, are in doc/failures/jitter-bias-replica-noise.md and the failure notes on the bias (doc/failures/bias-*.md).

## Figures

Bias bench, schematic. The tt column is `make bias CORNER=tt` at 590f3b0. The swing and step rows and the step deck's supply current at ss and ff are `make bias CORNER=C PARTS=swing,steps` at 454eb9f, which has the same circuits. The noise rows and the operating current are the bench's noise part at 590f3b0 at each corner, weighted by the model bench's rates per volt at tt from the same commit (the weights in the bench since 4a035bb).

| Figure | tt | ss | ff |
|---|---|---|---|
| swing at mid code, band 0 to band 31 (V) | 0.410 to 0.502 | 0.439 to 0.534 | 0.396 to 0.488 |
| enable to settled, 1 % (cycles) | 23.1 | 28.2 | 18.6 |
| DAC steps to 1 % (cycles) | 12.8 to 14.4 | 14.3 to 15.8 | 11.2 to 12.8 |
| DAC overshoot (%) | 0.08 | 0.18 | 0.03 |
| band steps to 1 % (cycles) | 8.2 to 11.5 | 10.6 to 15.5 | 5.1 to 9.1 |
| bias supply current, step deck (mA) | 1.30 | 1.09 | 1.57 |
| bias operating current, noise deck (mA) | 1.28 | 1.07 | 1.54 |
| bias's frequency noise, 300 kHz to 5 MHz (ppm rms) | 139 | 158 | 131 |
| bias's own noise on vbp and vbn, same band (uV rms) | 76, 31 | 87, 36 | 71, 27 |
| CPU minutes (tt every part, ss and ff swing and steps) | 6.2 | 6.8 | 15.4 |

The bias settles from enable well within the regulator's wait of 50 cycles at every corner. The DAC steps take 11 to 16 cycles to 1 % because tail_dac's own filter of 2.5 cycles sets them (4.6 time constants to 1 %), and they barely overshoot. At ss the DAC's path is the slowest, as the model bench's DAC-path deck also reads.

A band step moves VREG less vbp very little, because each band's load segment is switched with its tail: 1.5 mV from band 15 to 16 and 22 mV from 15 to 28 at tt. The switching of a segment's gate kicks VREG less vbp by 9 to 15 mV for a few cycles, so the bench's overshoot, in % of the step, reads 16 to 978 % at tt (`make bias CORNER=tt PARTS=steps` at 4a035bb, the same circuits). The kick is of the same size at ss and ff. From band 16 to 15 the step is 0.7 mV at ss with 1420 % of overshoot (about 10 mV), and 3.5 mV at ff with 300 to 332 %. At the ring's -1.8 /V of vbp such a kick is about 2 % of frequency while it lasts, inside the band search's 4 cycles of settling and the first cycles of its count. The largest band step, from band 15 to 28, takes 10.6 cycles to 1 % at ss and 6.3 at ff, against the band search's 4 cycles of settling. The model takes every band step as settled and does not see the kick.

## Bias bench

`benches/bias.py` (`make bias CORNER=C`, `signoff sim benches/long.toml bias --corner C`) runs the bias with tail_dac, the ring core, both d2s loads and the detector's load from the ring's ldo. It has three parts, which `PARTS=noise,steps` selects while designing:

- Swing: a free-running ring at every band at mid code (the ring bench's deck, 8 settling and 4 measured periods), with the peak-to-peak swing of o1p.
- Steps: one transient with the ring's outputs held at 1.3 V, so that the ring cannot run and VREG less vbp is all that moves. The bias is enabled at 0.1 us, then steps band 15 to 16, 16 to 15, 15 to 28, 28 to 4 and 4 to 16 at mid code, then the code from 512 to 0, 0 to 1023 and back to 512 at band 16, 0.4 us apart. Each step gives its overshoot past the final value in % of the step and its settling time to 1 % of the step in reference cycles, and the bench fails if a node is still moving by more than 1 % over the last 40 ns of its window. It also prints the bias's own supply current.
- Noise: the same held netlist at band 16 and mid code, .noise of the ring's rates per volt times vbp, vbn, vfine and VREG (the model bench's weights from its tt run at 590f3b0), with the bias's share from 300 kHz to 5 MHz and to 25 MHz in ppm and its largest devices in the log, and the bias's operating point.

The whole bench took 6.2 CPU minutes at tt, and its swing and step parts alone took 15.4 at ff. Both are over the 2 CPU minutes a corner that the sign-off run can carry, so the bench stays in `benches/long.toml`. The noise part alone (`make bias PARTS=noise`) is the one to run while designing.

## Not done

- The bias's share through vbp is 5.6 to 7.8 ps against the bias's budget of 3 ps. A third replica cell, the sink at l = 2 with the swing held over corners by another means, and a lower rate per volt of VREG with the bias following at ss are the levers not yet tried. The largest devices at ss set the ring's operating point, so changing them moves the band tables and everything built on them.
- At 590f3b0 the tracking bandwidth at the estimate's own timing noise at the detector was missed at every corner, because that noise was still above the 6 ps for which the final gear's table is sized. doc/model.md (section Figures) gives it for the current pull curve.
- The swing rises with the band, from 0.41 V at band 0 to 0.50 V at band 31 at tt.
- No transistor run of the band search was made on this design, so how much of a band step's kick on vbp reaches the search's count is not known.
- The bias's noise by device on this design was recorded only at ss, from the model bench. The bias bench's own device listing was not copied into these notes.
- The step deck has no time-out of its own (doc/failures/bias-step-deck-ff.md).
- The model bench's transient check of the rate per volt at vbp (NOISE_CHECK=1) was not run.
