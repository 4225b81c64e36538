Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the
requirements and the plan alone. They worked concrete cases by hand with kit numbers and small
per-cycle models, and ran no circuit simulation. The plan carries every fix below. The last column
says whether the covering test exists in this repository now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 1
     - ring_bias had no band or DAC inputs, so its replica ran at one current. At tt band 15 needs
       2.7 times band 0's current at constant swing, and the swing went to 1.09 V or 0.15 V.
     - blocks range and lock
     - ring_bias takes b0..b4 and vfine, and its replica half-cell carries the same tails as a
       ring cell.
     - ring bench prints swing and frequency of every band at both DAC ends (range_low,
       range_high, band_overlap)
     - yes
   * - 2
     - The divider's terminal count was the ring edge before the next pulse, while the strobe
       replica marks the edge under it, 1.25 ns apart at N = 16. Every decision came out early.
     - blocks lock
     - The counted edge is the one under the pulse, and the strobe replica includes the TSPC
       latency.
     - loop bench (DAC moves towards the null, loop.locked)
     - yes
   * - 3
     - Re-alignment released from a reference-clocked flop moved 0.86 ns between corners, and a
       first-stage shorting pair could lock either polarity.
     - blocks lock on some starts
     - Re-align on the 8th pulse, retimed in tspc_div on the falling divider clock. The injection
       pair is driven by the pulse and its complement. One more re-alignment after 200 decisions
       without a reversal.
     - loop bench starts at injection on, so re-alignment runs on transistors; logic bench case
       with a misaligned divider
     - loop bench yes, logic bench no
   * - 4
     - A 300 kHz bang-bang loop moves the ring by about 3.8e-6 a decision, so the fine search's
       residual took about 1,260 cycles and lock came at about 34 us.
     - blocks lock_time
     - Two-gear integrator: half a DAC LSB a decision until the first reversal, then the GAIN
       step. Lock and loss of lock armed only in the final gear.
     - lock_time and lock_flag_time rows (model); logic bench against the bit-true twin; the
       Icarus self-test of the integrator
     - self-test yes, model and logic bench no
   * - 5
     - The band-search target was written 4N x 16 for a 16-cycle count of 4N, so no band matched.
       The bracketing rule could also pick a band whose top misses the target.
     - blocks lock
     - Targets 4N, 8N and 16N. Keep the band whose mid-DAC count is nearest the target, recount on
       a tie.
     - logic bench at N = 12 to 16 over corner scales; lock_time row
     - no
   * - 6
     - A DAC LSB of 0.03 % made the loop toggle between two codes with 11 to 14 ps peak to peak,
       and integrated jitter rose to 5.7 ps.
     - costs margin
     - 32 bands and a 10-bit DAC over 2 band steps, LSB at most 0.011 %.
     - ring bench prints the LSB as a share of frequency; jitter row (model); ripple bench
     - ring bench yes, model and ripple no
   * - 7
     - Lock rested on decisions of both signs, which a beating ring always shows. A write of N or
       a preset while locked, or a stopped reference, left lock high.
     - costs margin
     - Lock needs divider edges equal to reference edges over 256 cycles. Any write of N, band,
       DAC or start state restarts. A watchdog in the div4 domain clears lock.
     - logic bench cases; loop bench's waveform criterion
     - waveform criterion yes, logic bench no
   * - 8
     - At ss, 125 C and the 1.70 V ripple trough the pass device was in triode, so all 26 dB of
       PSRR had to come from loop gain.
     - blocks psrr at ss
     - VREG within 1 % from a matched divider (185 mV of dropout), pass device sized for the top
       band, crossover of at least 20 MHz with 1 nF on the ring's rail.
     - psrr, psrr_mismatch and regulated_rail rows (ldo bench); ring bench prints VREG at the top
       band
     - yes
   * - 9
     - Every block on the 1.8 V rail moved its delay by about 1.5 % peak to peak for the ripple,
       so the ripple row sat between 26 and 44 ps.
     - blocks ripple_jitter
     - A second ldo (VREGC) feeds the reference path, pulse generator, detector and divider. The
       d2s stages stay on VDD with their tails from the clean bias.
     - ripple bench, whole transistor deck; the loop deck runs the clock path from the second ldo
     - loop deck yes, ripple bench no
   * - 10
     - A 1.6 us loop deck could not hold a 64-cycle lock window, measured the spur on the preset
       code, and a deck long enough for the flag took about 42 minutes a corner.
     - blocks lock rows and CI time
     - loop.locked from the waveforms with the DAC preset 4 LSB off the null. Ripple is its own
       bench. Faults never aim at the loop. The two-run split replaces a run over 30 minutes.
     - loop bench records its CPU time at each corner; lock_typical and lock_corners rows
     - yes

Second round
------------

The first transistor loop (every block on transistors, the logic in d_cosim, runs at tt, ss and ff
on the schematic) was read as a review, netlists and run outputs alike, and one more reviewer
worked cases through the revised plan by hand and with a per-cycle phase map. A further reading
of the plan added cases A1 to A4. Nothing in this round was eased either.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 11
     - The detector compared the divider output with a strobe through an open-loop replica of the
       d2s and TSPC latency (610 ps at tt, 757 ps at ss, 503 ps at ff). The loop settled 4 LSB
       above the null at tt and ran 11 LSB past it at ss.
     - blocks lock and spur at the corners
     - The sense amplifier samples five sixths of stage 1 and one sixth of stage 2, set so that the
       decision flips where the closed deck locks, and is strobed from the pulse's own timing. The
       replica chain and its trim are gone.
     - bracket decks (make bracket); loop bench (DAC within 4 codes of the whole deck's null,
       decisions of both signs in the window); pull bench (detector_offset row)
     - yes; at tt the DAC ended 3.3 codes from the whole deck's null but was still stepping one way,
       ss drifted 10.7 ps and ff ended 18.8 codes below its null (doc/loop.md); the pull bench's
       offset row is unmet at tt and ss
   * - 12
     - The whole transistor deck was costed at 76 CPU minutes a corner, which would have forced the
       two-run split, where a clean run measured 19 minutes for 52 cycles.
     - decides the loop check
     - The whole deck stays the lock check while its run to settle fits 30 CPU minutes a corner.
     - loop bench prints cpu_minutes_loop at every corner
     - yes, 34.2, 33.7 and 38.4 minutes for the loop deck at tt, ss and ff (make loop runs)
   * - 13
     - At ff the loop deck found no operating point, because source stepping overflowed the
       xhigh_po model of the detector's threshold divider.
     - blocks lock_corners
     - The new detector has no resistor divider, and every corner starts the same way.
     - loop bench gives values at ff
     - yes, the ff deck finds its operating point and ran 86 cycles (not locked, doc/loop.md)
   * - 14
     - CTRL[1] = 0 turned off both regulators, and the logic, clocked from the reference buffered
       on the clock path's rail, stopped for good.
     - blocks operation after a register write
     - The clock path's regulator is enabled by VDD. CTRL[1] switches only the ring's.
     - restart run (`make restart`), which writes CTRL = 0 and then 3
     - yes, at tt
   * - 15
     - R widens the cell at equal gain but not at the equal swing at which the ring runs, and the
       sizing script picks 570 ohm where the cell carries 236.
     - costs the design's technique
     - A load that stays linear over the swing and one agreed R, before the core is drawn. Built:
       low-threshold PMOS loads (l 0.35) in segments that follow the band tails, and R of generic
       poly w 1 l 8.8 (449, 581 and 362 ohm at tt, ss and ff), which is the script's choice at ss,
       the corner whose room at the top band caps it (582 ohm); at tt and ff the script would take
       501 and 426 ohm, which would leave ss no vbp for the swing (doc/cell.md).
     - cell bench prints cell.bw_ratio, cell.bw_ratio_equal_swing and the script's R at each corner
       (9a92ecc: equal gain 1.191, 1.225 and 1.173, equal swing 1.092, 1.141 and 1.067)
     - the figures yes; an equal-swing ratio of 1.1 only at ss, listed as cell_equal_swing with
       its attempts (doc/failures/cell-equal-swing-corners.md)
   * - 16
     - The top band at ss reaches only 6 % over 800 MHz, and an extracted ring runs at 0.45 to
       0.8 of its schematic.
     - blocks range after extraction
     - The layout step re-centres the bands on the extracted core.
     - ring_core's analog configuration (core_top_band)
     - no
   * - 17
     - A strobe on the pulse's leading edge misses the lock point, which sits at the centre of a
       pulse that corrects nothing, by 100 to 170 ps.
     - blocks spur and lock
     - The strobe is tapped from the middle of the pulse's width delay.
     - pull bench offset row at every corner
     - yes
   * - 18
     - Acquisition could end on a reversal caused by pull-in, dropping the gear 39 to 44 LSB off.
     - blocks lock_time for some starts
     - A pull-in wait and a reversal that must hold for four decisions. The hold is judged on the
       accumulator, because four decisions of one sign are rarely seen near the null once beta
       reaches 0.4 (doc/failures/logic-reversal-hold.md). The model's sweep then found starts near
       the pull's unstable point that still made one held reversal whatever the wait, so the gear
       ends on the second held reversal and the wait is 12 pulses
       (doc/failures/logic-acquisition-transit-reversal.md).
     - Icarus self-test (wait and hold cases); twin tests of the second reversal; lock_time rows
       over residuals and injection-on phases (model bench); logic bench lock cases against the
       twin
     - yes; lock rows met in the model (make model-lock at 3f17864, and the model bench at ss)
   * - 19
     - Without re-alignment the counted edge sits anywhere among N positions, so a slip moves it by
       one ring period and up to N slips pass unseen.
     - blocks lock detection
     - Re-alignment armed by the logic and launched by the next strobe. The terminal count opens a
       one-period window that gates the strobe, and a cycle without a decision is a slip.
     - divider bench; Icarus self-test (slip cases); loop bench (decision in every window cycle);
       logic bench slip and harmonic cases (lock lost, search again, cal_fail at a harmonic)
     - yes
   * - 20
     - For the two-run split, ten transistor cycles from the null plus 4 LSB measure the preset,
       not the loop.
     - a spur row that cannot fail
     - Two decks at the null plus and minus 4 LSB, each with every decision towards the null.
     - only where the split serves; the whole deck serves at every corner now
     - not needed
   * - 21
     - For the split, the settling run kept the output path on transistors and would take about
       120 CPU minutes a corner.
     - costs CI time
     - The settling run leaves the output path out and the decks run in parallel.
     - only where the split serves
     - not needed
   * - 22
     - The pulse drove o1n about 0.2 V below the ring's own low level and cost about -33 dBc of
       spur by itself.
     - blocks spur margin
     - The weakest and shortest pulse whose lock range holds 1.3 times the fine search's residual,
       with the spur designed for -38 dBc.
     - pull bench (lock_range row, undershoot_v, spur_pulse_dbc); loop bench spur
     - yes; lock_range unmet at tt and ss
   * - A1
     - The logic runs on the reference buffered from the clock path's rail, which the logic itself
       had to enable, so from a cold start with the rail at 0 V no clock edge could ever enable
       it.
     - blocks start-up
     - The clock path's regulator is enabled by VDD.
     - restart run; a cold power-up ramp has not been simulated
     - restart run yes, at tt
   * - A2
     - The re-alignment request left a reference-clocked flop with no fixed timing to the ring.
       Between about 0.6 and 2 ns of logic delay it could meet a falling ring edge or fall into
       the next period, restart the count on the wrong edge and restart the search for ever.
     - blocks lock at some corner
     - align only arms the retimer, the next strobe launches the restart and a falling ring edge
       retimes it.
     - divider bench, align 0.3 to 3 ns after the reference edge at every corner
     - yes, at tt
   * - A3
     - The acquisition budget used the largest permitted LSB. At the smallest, clearing a one-count
       residual at half an LSB a decision took 131 cycles at tt and 186 at ss, and the flag came
       at 15.6 us.
     - blocks lock_flag_time
     - The budget uses the measured LSB (42 LSB for a one-count residual, 84 decisions), and the
       model's lock rows start from residuals of plus and minus one count at every N and corner.
     - lock_time and lock_flag_time rows (model bench, with the step measured where each N
       settles)
     - yes; both rows unmet, listed
   * - A4
     - A pull fraction taken as constant pulls linearly up to half a period, which overstates the
       lock range (0.94 % where a near-sinusoidal pull gives 0.30 % at beta 0.3) and lets a model
       lock where the ring slips.
     - blocks lock on some starts
     - The pulse's pull is measured against phase over a whole ring period, its lock range must
       exceed 1.3 times the worst residual at every corner, and the model is to use that curve.
     - pull bench (lock_range row); the model's use of the curve is not built
     - pull bench yes, model no

Third round
-----------

The corners work (detector on the ring, strobe from the pulse's width delay, strobe-launched
re-alignment, pull bench, ripple bench) was read as a review, netlists and per-cycle records alike,
with a clean CI run at e490b9a (44 minutes of wall time, 151 CPU minutes). One trial on the pull bench
replaced the single-ended injection by a gate that shorts stage 1 during the pulse. It was run in a
copy and not kept. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 23
     - One DAC code at the band that holds 800 MHz at tt moves the frequency by 0.0049 %, half the
       ring bench's largest-band figure, and the settled phase by 0.8 to 0.9 ps, so the loop's
       4-code window is about 4 ps of detector zero, not 20 ps.
     - decides the lock rows
     - The window stays 4 codes, with about 4 ps at tt as the working budget and the
       detector_offset row's 20 ps as the outer bound. The ring bench prints the step where each N
       settles at each corner, and the model reads it there.
     - ring bench (lsb_pct_n12 to lsb_pct_n16, settle_band and settle_code for each N); loop bench
       (dac_end_from_null, lsb_pct); model bench
     - yes
   * - 24
     - At 0.0049 % a code a one-count residual of the 64-cycle fine count (0.39 %) is about 80
       codes. Half a code a decision then takes about 160 decisions, and the lock flag's 44 cycles of
       margin are gone.
     - blocks lock_flag_time
     - The model sizes the acquisition step from the step measured where each N settles at each
       corner, and the lock-time table is redone from it (doc/model.md).
     - lock_time and lock_flag_time rows over residuals of plus and minus one count, injection-on
       phases over the ring period and every N (model bench); logic bench lock cases
     - yes; both rows met in the model with ACQ 10 (8 LSB a decision), the fine search aimed 5/16
       of a count above 16N and the second held reversal: 9.92, 9.56 and 9.42 us to phase settled,
       14.94, 13.72 and 13.42 us to the flag at tt, ss and ff (make model-lock at 3f17864)
   * - 25
     - The single-ended injection's lock point sits 10.0, 2.9 and 30.9 ps after stage 1's rising
       crossing at tt, ss and ff, and no share of stage 2 holds the 4-code window at both tt and ff.
     - blocks lock_corners
     - lock_typical and lock_corners stay open until the rest of the specification is built, then
       the detector is redesigned (row 26). The model takes the detector's zero as measured at each
       corner, so it follows the design as it is.
     - pull bench (detector_offset); loop bench
     - yes; both rows open
   * - 26
     - Trial: a gate that shorts stage 1 during the pulse puts the lock point within 7 ps of the
       crossing at every corner and an integrating detector within 9 ps of it, but its pull is
       lopsided (advance to -150 ps, delay only 23 to 54 ps) and repeats every half period.
     - decides the next detector
     - The next detector integrates stage 1 over the pulse's window and reads or imposes the
       polarity, and the fine search leaves its residual on the advance side. The model prints the
       largest residual on each side from which injection pulls in, so that the injection can be
       sized from it.
     - model bench (pullin_advance_pct and pullin_delay_pct for each N)
     - yes
   * - 27
     - In the final gear at tt every decision read late from code 458 up to 464 after acquisition
       had reversed at 458, so the decision point moved about 5 ps with the direction of travel.
     - costs lock at every corner
     - valid marks only a resolved decision, and the ring is isolated from the latch's kickback.
     - pull bench with decisions at fine spacing in both directions
     - no, with the detector's redesign
   * - 28
     - With the detector's load and dummies the top band at ss reaches 813 MHz on the schematic, and
       an extracted ring runs at 0.45 to 0.8 of its schematic.
     - blocks range after extraction
     - The layout step re-centres the bands on the extracted core.
     - ring_core's analog configuration (core_top_band); ring bench on the extracted core
     - no, with the layout
   * - 29
     - A 10-bit DAC preset written through two 8-bit registers reached the DAC torn for a cycle
       (512, 718, 462 in the tt loop deck), a 256-code step if written while running.
     - costs a clean start
     - DAC_LO only stages its byte, and the write of DAC_HI commits both in one edge.
     - logic bench (a preset written while locked, the DAC never shows a mixed code); Icarus
       self-test (torn preset case); logic fault (DAC_LO written straight into the preset)
     - yes; the fault's catch shows on a copy, and signoff's fault check waits for the logic bench to pass
   * - 30
     - The whole loop deck at tt costs about 48.6 CPU minutes, and loops at ss and ff would take CI
       past the 200 CPU minutes that a 2-core machine carries.
     - decides the loop check at corners
     - The run to settle is cut, or the split serves at a corner that cannot fit.
     - loop bench cpu_minutes; CI wall time
     - no, the loop deck still runs at tt alone
   * - 31
     - Second trial: no short of stage 1 gives 0.507 % on both sides with the lock at the
       crossing. The best (n 4 um, p 8 um on stage 1) gives 0.215 to 0.280 % of delay and 0.557 to
       0.685 % of advance.
     - decides the next detector
     - That short, an integrating detector, the polarity read or imposed, and a fine search that
       leaves the residual on the advance side (a 128-cycle last count with its target about 0.1 %
       low), sized by the model's lock sweep.
     - pull bench each side; model lock rows
     - no, with the detector's redesign
   * - 32
     - The clean-clone sign-off run took 38.7 minutes and 263 CPU minutes on one machine and 84.1
       minutes and 589 CPU minutes on a slower one, against CI's cut at 120 minutes, before the
       bracket decks at ss and ff, the extracted ring core and the flow are added.
     - blocks every later landing
     - The work is cut, not the rows: the ripple deck holds static codes in place of d_cosim and
       settles 12 cycles, the band search reads probes from a guessed band, the model bench's noise
       decks are shorter, the phase-step deck runs 5 cycles after its step.
     - clean-clone .ci/run CPU minutes against f8e64ff's on one machine; each bench's cpu_minutes
       (doc/failures/ci-cpu-budget.md, Fourth pass)
     - the runs yes; the run of e2adf19 costs 1.18 times f8e64ff's CPU minutes, so the target is
       missed
   * - 33
     - The split's transistor half ran at tt alone, so the spur row had no value at ss and ff. Run
       at every corner, the bracket decks miss at ss (the first two judged decisions still pull in)
       and at ff (both decks sit above the code that the pulses hold, 7.1 codes from the null deck's
       null).
     - blocks spur at ss and ff, and split_bracket there
     - The bracket decks run at every corner on transistors alone. A start in lock by a
       per-corner reference delay and brackets centred on the code that the pulses hold are the
       next fix.
     - loop bench at three corners: spur_dbc, power_mw, bracket_ok (row split_bracket),
       bracket_shift_null, cpu_minutes
     - yes; split_bracket is listed as missed at ss and ff
   * - 35
     - The tracking bandwidth at 4.1 ps spanned 206 to 673 kHz over N and corner, because the DAC's
       step at the settle point (0.0029 to 0.0093 % a code) and the pull's slope both vary.
     - blocks tracking_bandwidth
     - The final gear's step comes from a table by band in the logic (band_step), mirrored in the
       twin (FINAL_STEP) and scaled by 2^(GAIN - 4), sized by ``model.sizing --table`` from the ring
       bench's band ends at three corners. At 6 ps it gives 242 to 332 kHz. The row at the
       estimate's noise waits for the bias's noise to come down (row 34).
     - tracking_bandwidth_6ps at every corner; tests/test_final_gear.py; the Icarus self-test's
       sweep of the table; the logic bench edge by edge against the twin
     - yes
   * - 38
     - The lock flag came at 747 cycles (14.94 us) at tt, N = 13 and 14, 3 cycles inside 15 us,
       and the plan's lock-time table was not the design's.
     - blocks lock_flag_time
     - A lock window of 128 cycles. The flag comes at 619 cycles (12.38 us, ``make model-lock``).
       The lock-time table is rebuilt from the model's milestones. The tie recount stays as the
       next lever.
     - lock_flag_time; the pytest worst case (ss, N = 15 since the DAC path slowed, at most
       14.5 us; tt, N = 13 at most 13.5 us before); a slipping ring and a neighbouring
       harmonic raise no lock (pytest, Icarus self-test, logic bench); the circuit fault still caught
     - yes
   * - 40
     - A node with a long time constant would make the bracket decks measure their own history.
       vbp drifts 144, 293 and 56 uV over the judged cycles at tt, ss and ff, following VREG, while
       vreg - vbp moves under 5 uV and the ring's slip under 0.35 codes.
     - costs margin on the brackets
     - Time constants on the nodes that the loop moves within 8 cycles, with the bias's redesign.
       With the segmented loads the replica loop slowed the DAC's path to 21 cycles at ss; the
       load amplifier's NMOS mirror at w 64 l 2 and 11 pF on vbp bring it to 4.4 cycles
       (doc/failures/bias-dac-path-segmented-load.md). vbn's corner is about 3 cycles.
     - bracket decks print vbp's drift, vreg - vbp's drift and the slip drift in codes; the model
       bench's dac_tau_cycles (590f3b0: 3.00, 4.36 and 2.62 cycles at tt, ss and ff)
     - yes
   * - 41
     - At tt the brackets put the detector's zero within about 4 ps of the lock point while the pull
       deck read 38.1 ps. The sweep deck shows the detector flipping +17.4 ps from the lock point on
       the way up and +6.2 ps on the way down at tt (9.9 and 15.0 ps of hysteresis at ss and ff).
       The pull deck reads the late side, the brackets the early side.
     - misleads the detector's redesign; costs the lock rows
     - The detector's redesign is judged on the sweep deck at every corner, both flips and the
       hysteresis, and its decision memory (latch load, precharge timing) is removed.
     - ``make sweep`` at every corner (benches/long.toml); doc/failures/detector-zero-hysteresis.md
     - the measure yes; the fix with the detector's redesign
   * - 42
     - Trial, in a copy at tt with the model bench: a low-pass of 3.2 kOhm and 50 pF (1 MHz)
       between the replica and the ring's vbp cut the bias only from 23.6 to 20.8 ps (16.8 ps with
       the replica's devices at twice W and L), raised vbn's generator from 3.9 to 11.4 ps, added
       4.2 ps of the resistor's noise and delayed the DAC's path to 8.3 cycles with an 11.4-cycle
       time constant, after which the model failed to lock in 3 to 21 of 32 starts at each N. The
       same trial met a run whose last pulse was still outside the 10 ps band, which made the
       settled-cycle search return one past the last cycle, and the lock rows crashed with an
       IndexError.
     - decides the bias's design; blocks the lock rows' figures
     - No low-pass between the replica and the ring. The bias is cut at its sources (a full-size
       replica of two delay cells, the swing reference at 32 long-channel units, vbn's generator at
       four times the current on 40 pF) and at the ring's sensitivity (segmented loads, -1.8 /V of
       vbp at tt against -9.6). A run with any pulse outside the band among its last 64 cycles has
       not settled and prints 999 us.
     - model bench jitter by source and by bias input at three corners (590f3b0: bias 6.35, 7.22
       and 5.03 ps, total 7.92, 9.72 and 7.22 ps); ring bench and model bench DAC step response;
       tests/test_settled_cycle.py; ``make model-lock``
     - yes; jitter met at tt and ff, missed at ss and listed

Delay cell and bias
-------------------

The findings below came with the third review, before the ring core is drawn. Each was answered
with the runs named in its row: the cell bench at 9a92ecc, the ring bench at 42dbc4a and the model
bench at 590f3b0 at tt, ss and ff (``signoff sim``, schematic), and the bias bench at tt
(``make bias``, ``benches/long.toml``).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 20 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Exists
   * - 34
     - The jitter estimate was 24.4, 22.1 and 29.8 ps against 8 ps, 23.6, 21.0 and 29.2 ps of it
       from the bias. Injection turns a frequency error y into a timing offset y T_ref / beta, so
       every frequency source reaches the output flat up to the injection's bandwidth, and the
       ring moved -9.6 /V of vbp, which sat on 1.8 pF behind a replica loop of several MHz. The
       free-running ring's figure of merit was about 128.5 dB at tt.
     - blocks jitter, and tracking_bandwidth through the detector's noise
     - The ring's rate per volt of vbp cut to -1.8, -1.4 and -2.2 /V by the segmented loads, and
       the bias's noise cut at its sources (row 42). Jitter 7.92, 9.72 and 7.22 ps, the bias
       6.35, 7.22 and 5.03 ps of it; vbn 0.25 to 0.81 ps and vfine under 0.02 ps, both under
       1.5 ps. L(1 MHz) -85.9, -86.7 and -86.0 dBc/Hz, figure of merit 140.5, 140.6 and 140.9 dB.
     - model bench: jitter_*_ps by source, jitter_node_*_ps and jitter_bias_node_*_ps by bias
       input, pn_1mhz_dbc and fom_db at three corners (doc/model.md)
     - yes; jitter missed at ss (bias and regulator), listed
   * - 36
     - Over the bands the ring runs as about I^1.02 while the replica moves vbp against the
       current, so at fixed vbp a larger tail slows the ring at tt and leaves it unchanged at ss:
       the DAC tunes only through vbp, and any filter on vbp delays it.
     - blocks every closed-loop row
     - The DAC keeps its path through vbp, with no filter. The ring bench measures its step at
       fixed vbp and its step response through vbp at every corner, the model takes delay, time
       constant, first share and wrong-way share from it, and the model's step deck starts after
       the ring's start-up drift (200 ns).
     - ring bench: dac_fixed_vbp_pct, dac_through_vbp_pct, dac_delay_cycles, dac_tau_cycles,
       dac_first_share, dac_wrong_way_share; model bench (590f3b0): delay 0.50, 0.75 and 0.38
       cycles, time constant 3.00, 4.36 and 2.62 cycles, no wrong-way share
     - yes
   * - 37
     - A switch shorting a filter during the search would have put 20 pF on the replica's only
       high-impedance node, with a time constant of about 20 reference cycles against the search's
       wait of 4.
     - blocks the band search, or lock_time
     - No switch and no filter on vbp; the replica loop's band step settles within a few cycles,
       and with the slower DAC path at ss the acquisition gear steps 2 LSB a decision after a
       pull-in wait of 18 (doc/failures/logic-acquisition-dac-path-lag.md).
     - ring bench: vbp_band_step_mv, vbp_band_overshoot_pct, vbp_band_settle_cycles; bias bench
       band and DAC steps (``make bias``); lock_time and lock_flag_time (590f3b0: flag 13.46,
       14.36 and 12.86 us)
     - yes
   * - 39
     - A switch opened after the fine search would leave a charge step that the fine search does
       not count, and at ss a slowing step could take a one-count residual outside the pull-in.
     - blocks lock_flag_time at ss
     - No switch was added on vbp or vbn. The band segments' gate switches move with the band
       bits ahead of the band's count, so the search counts every step they leave.
     - lock rows at ss (590f3b0: 12.62 us to phase settled, 14.36 us to the flag)
     - yes
   * - 43
     - Second trial at tt: a full-size replica, long-channel references, and loads at l 0.3 cut
       the bias to 6.8 ps (total 9.3 ps) but dropped the swing to 0.23 to 0.39 V, made the replica
       overshoot 52 % on a band step, drew 0.47 mA against 0.21 and put the lock flag at 15.04 us.
     - decides the bias's design
     - Built in that direction with the swing held: segmented low-threshold loads sized per tail
       unit, a replica of two whole delay cells, the swing reference at 32 units of l 1 into
       generic poly, vbp on 11 pF. The swing is 0.41 to 0.50 V at tt over the bands, the bias
       draws 1.30 mA at tt, and the flag keeps 0.64 us within 15 us at ss.
     - bias bench swing part and steps at tt; model bench at three corners; the power row of the
       sign-off run
     - yes
   * - 44
     - Two models. The model bench built the plant behind the lock, tracking and jitter rows from
       the pull deck's curve of every pulse at 80 steps a period (beta 0.51, 0.32 and 0.64 at tt, ss
       and ff), while the loop bench compared the model with the transistors on the window-open
       pulses at 100 steps (0.37, 0.34 and 0.61). That deck's reference stayed high for 3 ns and
       its window came from a source, and its local slope at ff was about 0.86 against about 1.5
       in the loop.
     - invalidates the model rows
     - One pull deck in the loop's own conditions: the whole deck at static codes, tspc_div's
       window after one align request, the loop's reference, 200 steps a period, with steps and a
       walk of the reference phase that stay within half a period (doc/loop.md, Pull deck). The
       model and loop benches each run it at the band table's null, and detector_offset and
       lock_range come from it.
     - model bench and pull bench at 649c1d2 at three corners: the same beta (0.598, 0.401,
       0.866) and lock point (33.3, 44.8, 15.2 ps); loop.pull_beta and model.beta in every
       sign-off run
     - yes
   * - 45
     - model_agreement needed two cycles above a tenth of the step, so a recovery that corrects
       more than about 68 % a pulse, or overshoots, could not be measured, and the row, met at
       f8e64ff, stood on the pending list with no value at ff. The model also missed there (its
       first residual 32.2 ps against the transistors' 25.6 ps summed over five cycles).
     - a met row lost
     - The comparison takes the first correction, the residual summed over the recovery with the
       ring's own drift as each cycle's floor, and the decay constant where both recoveries can be
       fitted (doc/loop.md, What is compared). The model's pull runs on straight lines between
       the measured points beyond the lock point's cubic, since three harmonics rounded off the
       knee at ff (doc/failures/model-pull-knee.md).
     - tests/test_recovery.py (a factor of 2 in beta at three strengths, a decay twice or half as
       long, an overshoot, a one-pulse recovery, a swapped sign, garbled input); agreement 5.0,
       3.0 and 5.7 % at tt, ss and ff from the phase-step deck at 4a7129b and the pull deck at
       649c1d2; the row leaves the pending list
     - yes
   * - 46
     - Spur and power came from the worse bracket deck, as the most that a loop settled inside
       the bracket can show, but every decision at tt and ss read early in both decks: the loop
       settles outside the bracket, where the static offset and the spur are larger. The whole
       deck at tt ended 9.3 codes above the null.
     - the spur row bounds nothing
     - Not fixed. A settle deck at the code given by the pull deck's flip read every decision
       early at tt and ff, so that flip is not where the loop settles, and at ss, where its
       decisions held both signs while the pulse still moved, it read -33.8 dBc against the
       bracket decks' -39.3 dBc (doc/failures/loop-settle-code-from-pull-flip.md). The settle
       deck was not kept, and spur and power still come from the bracket decks, started in lock.
     - settle deck at three corners (run, figures in the failure note); the split's settling run
       or a phase sweep at a fixed code, not built
     - no
   * - 47
     - The ripple deck settled 12 cycles from the band table's null, and at ss the phase-step deck
       still moved 14.5 ps in its 12th cycle, so pull-in entered the ripple figure at ss (30.9 ps,
       drift +13.6 ps over the window).
     - ripple figure unreliable at ss
     - The static decks start in lock by a reference delay per corner, and the ripple bench refuses
       a figure whose drift over the window passes 2 ps (doc/loop.md, Ripple). Started in lock the
       deck read 20.62, 18.96 and 22.56 ps with drifts of -1.55, -1.82 and -0.38 ps at tt, ss and
       ff.
     - tests/test_ripple.py (a drift within 2 ps either way, 2.5 ps refused either way, a window
       of no whole number of ripple periods refused); ripple bench at three corners
     - yes
   * - 48
     - The cell bench set vbp from a source for a 0.4 V static drop (0.20 to 0.31 V at band 31),
       while the replica holds VREG - vsw and the running ring sits at vbp 0.47 to 0.60 V.
       cell_bandwidth, the poles and zero and R's cap described a point where the ring never runs.
     - cell_bandwidth and R at the wrong point
     - The cell bench places ring_bias and tail_dac from the sign-off netlist and takes vbp, vbn
       and vfine from them at band 16 and code 512 (band 31 and code 1023 for R's room). The
       sizing script then asks for 824, 1088 and 653 ohm. R stays at 449, 581 and 362 ohm
       (generic_po l 8.8), because the longer resistor put band 0 at ff at 608.2 MHz, over
       range_low, and slowed the DAC path at ss to 17.5 cycles
       (doc/failures/cell-r-running-point-range.md).
     - cell bench at 406a67a: cell.bw_ratio 1.124, 1.133 and 1.117 (at least 1.1), equal-swing
       ratio 0.965, 0.970 and 0.960 (listed as cell_equal_swing); ring bench with the longer R
       at three corners
     - yes
   * - 49
     - The clean-clone sign-off run of 18a0e8f took 73.6 minutes of wall time and 500.5 CPU
       minutes (loop 73 to 80, model 23 to 32, ripple 20 to 22, ring 17 to 18 CPU minutes a corner,
       the fault check 767 s), with up to 23 ngspice processes on 8 cores, while CI is cut at 120
       minutes, a machine may have fewer cores, and the drawn core and the flow are still to come.
     - blocks every later landing
     - Partly fixed. No more ngspice processes than cores run at once (benches/deck.py), the
       bracket decks judge ten cycles, and the phase-step, bracket and ripple decks start in lock,
       which cut the phase-step deck at ss from 25 to 19 cycles and the loop bench's longest lane
       from 58 to 39 cycles. The clean-clone run of a1cf805 took 82.5 minutes and 450.1 CPU
       minutes, against the plan's 250 and 40. The pull deck, which runs nine times, at 100 steps
       a period moved the detector's flip by up to 34 ps, and with a walk of 10 pulses put the ss
       flag at 13.52 us, so neither was kept (doc/failures/ci-cpu-budget.md, ninth pass).
     - clean-clone run's CPU and wall minutes and each bench's cpu_minutes (ninth pass); the budget
       stays open as ci_budget
     - no
   * - 50
     - The lock flag read 13.46, 14.36 and 12.86 us at tt, ss and ff after the DAC's slower path
       through vbp at ss, where the tracking-gear work had left 12.40, 11.10 and 10.84 us. On the
       plant files from the pull curve in the loop's own conditions the ss flag read 20.08 us and
       lock_time 17.86 us (6d872bc), because one count of the 64-cycle fine count reached the
       edge of the pull's reach at ss.
     - misses lock_time and lock_flag_time at ss
     - A tie in the band search goes to the higher band without a recount
       (doc/failures/logic-band-tie-recount.md). The fine search counts 112 cycles at each DAC
       end with the target at 28N and no aim offset, and waits 12 pulses and settles 5 cycles
       (Logic: the fine search's residual reached the edge of the pull range at ss). lock_time
       reads 10.38, 11.48 and 10.82 us and the flag 12.88, 13.44 and 13.36 us (model), so the
       13.5 us target is met at every corner.
     - lock_time and lock_flag_time; ``make model-lock`` on the committed plant files (3ffd516);
       the pytest worst case of each corner (within 15 us, and at most 13.5 us)
     - yes
