# Logic registers

The logic runs on the buffered 50 MHz reference. Its register bus is synchronous to that clock: a write is taken at the rising edge where `we` is high, and `rdata` follows `addr` combinationally. `rst_n` asserts asynchronously and is released through a two-flop synchroniser, so the first edge that acts is the third rising edge after release. The frequency counter and the reference watchdog run on `div4` (ring/4) and have their own reset synchroniser on that clock.

The reference is buffered on VREGC, whose regulator has its enable tied to VDD in the netlist. CTRL[1] drives `ldo_en`, which switches only the ring's regulator, so the logic keeps its clock whatever is written to CTRL.

`model/twin.py` is a bit-true Python twin of everything on the reference clock. It takes the same bus and detector inputs and the reference side of the two crossings, and it gives the same outputs at every edge.

## Power-up to lock

After reset CTRL reads 2h, so the sequencer starts by itself:

1. WAIT: the ring's regulator is on, injection is off, and `band` and `dac` show the BAND and DAC presets for `REG_WAIT` cycles (50, 1 us).
2. BAND: with injection off and the DAC at 512, a successive approximation over the five band bits counts `div4` and picks the band nearest the target.
3. FINE: at that band the ring is counted at code 0 and at code 1023, and the code for a count of 28N is interpolated.
4. TRACK: injection turns on, the integrator starts from the band and code found, and `lock` rises after a good window in the final gear.

With every count ready three edges after its gate falls, which is the shortest the crossing allows, the band search starts at edge 52 after reset release, the fine search at edge 199 and tracking at edge 450 (the twin on a monotonic band table, tests/test_twin.py).

| State | Code | `ldo_en` | `inj_en` | `band` | `dac` | `cal_fail` |
|---|---|---|---|---|---|---|
| OFF | 0 | 0 | 0 | BAND preset | DAC preset | 0 |
| WAIT | 1 | 1 | 0 | BAND preset | DAC preset | 0 |
| BAND | 2 | 1 | 0 | band under trial | 512 | 0 |
| FINE | 3 | 1 | 0 | chosen band | 0, then 1023 | 0 |
| TRACK | 4 | 1 | 1 | chosen band, or BAND preset on the preset path | integrator | 0 |
| FAIL | 5 | 1 | 0 | band in use when it failed | 512 | 1 |

`band` and `dac` are flops that change at the edge that changes the state. `inj_en` is registered on the falling edge, so it rises and falls half a cycle after the state enters or leaves TRACK and never changes while a pulse forms at a rising edge.

## Band search

Trial i (0 to 4) sets bit 4 - i on top of the bits kept so far, so the first trial counts band 16. Each trial waits `BAND_SETTLE` cycles after the band changes (4), raises the gate for L cycles and waits for the count.

| Trial | Band | L | Target | Bit kept when |
|---|---|---|---|---|
| 0 to 2 | kept bits with bit 4 - i set | 16 | 4N | count <= 4N |
| 3 and 4 | kept bits with bit 4 - i set | 32 | 8N | count <= 8N |
| band 0, only if no trial kept its bit | 0 | 32 | 8N | |

Every counted band gets the error e = |count x 32 / L - 8N|, and the search keeps the band with the smallest e. A band whose e equals the smallest so far forms a tie with the band that held it. If a third band reaches the same e, the tie is between the last two bands that reached it. The higher band of a tie wins, and no band is counted again. Two tied bands lie equally far from the target at the search's resolution, and the fine search checks at both DAC ends that the band it is given reaches the target.

A count that does not arrive reads as 0, which keeps every bit, so a ring that does not run ends the search at band 31 (every band ties at e = 8N, and 31 is the higher band of the last tie).

## Fine search

At the chosen band the DAC goes to 0, and `FINE_SETTLE` cycles later (5) the ring is counted over 112 cycles (c0). The DAC then goes to 1023 and, after the same settling, is counted again (c1). The target is T = 28N, a quarter of the count's length times N. The fastest band end at ff (1543.6 MHz) counts 864, within the counter's 10 bits.

The sequencer goes to FAIL if c1 <= c0, T < c0 or T > c1, because the band cannot reach the target at either DAC end. Otherwise the code is the one for a count `FINE_OFFSET` sixteenths above T (0, so the aim is T itself): round((T + FINE_OFFSET / 16 - c0) x 1023 / (c1 - c0)) with halves rounded up, computed as floor((1023 (16 (T - c0) + FINE_OFFSET) + 8d) / 16d) with d = c1 - c0, and held at 1023 when a non-zero offset puts the aim past the upper end. A restoring divider takes one quotient bit a cycle, MSB first, for 10 cycles after the edge that takes c1, and a quotient of 1024 or more leaves every bit set. TRACK is entered on the 11th edge with the accumulator loaded as {code, 1000000b}. The DAC stays at 1023 while the divider runs.

With no offset the count's residual of one count either way leaves the ring from one count slow to one count fast. One count is 0.22 % at N = 16, and the pull at ss holds 0.37 % of a slow ring and 0.51 % of a fast one there. With a 64-cycle count the fast residual had reached the edge of that pull (doc/failures/logic-fine-count-pull-range.md).

## Frequency counter

The sequencer raises `gate` for exactly L reference cycles. In the `div4` domain the gate passes a two-flop synchroniser. The counter (10 bits, saturating at 1023) counts every `div4` rising edge on which the synchronised gate is high, starting again from 1 at the first of them. When the synchronised gate falls, the count stops and a `done` flop toggles. The count is therefore the number of `div4` rising edges that fall after the gate's rising reference edge and no later than its falling one.

`done` passes a two-flop synchroniser on the reference clock, and a change of its output is `count_ready` for one cycle. The count is read in that cycle without a synchroniser, because it has not changed since before `done` toggled. That is the only place where a multi-bit value crosses. `count_ready` comes at the earliest three edges after the gate falls. If it has not come by the `COUNT_TIMEOUT`th edge (6), the count is taken as 0, and a `count_ready` that comes later is ignored. The count that the sequencer took, including a 0 from a time-out, is kept in COUNT_LO and COUNT_HI.

`model.twin.frequency_count(div4_edges, ref_edges, gate_edge, length)` gives the count and the reference edge that sees `count_ready`, from the edge times, for the loop model.

## Reference watchdog

The reference domain toggles a flop every cycle. The `div4` domain synchronises it with two flops and counts `div4` edges since it last saw it change. When the count reaches 8N, `ref_missing` is set, and it stays set until a change is seen. `lock` is `lock_flag & ~lock_block`, where `lock_block` is a `div4`-domain flop that sets with `ref_missing` and clears only once the `div4` domain sees `lock_flag` low through two flops. So `lock` falls while the reference is stopped and stays low when it returns, until the reference domain has cleared its flag. The reference domain synchronises `ref_missing` with two flops, and sees it high for a cycle or two when the reference comes back. `div_n` reaches the `div4` domain without a synchroniser, because it is only written with a restart. A `div4` that stops keeps its domain at its last state and cannot set `ref_missing`.

## Tracking

TRACK is entered with the 17-bit accumulator loaded with the code in its top 10 bits and 1000000b below, the middle of the LSB. `dac` is the accumulator's top 10 bits.

- Rising edges with `inj_en` high are counted as pulses. `align_req` is high for exactly one cycle after the 8th pulse's edge, and again after any slip in the acquisition gear. It only arms the retimer in tspc_div, and the next strobe launches the divider's restart.
- No decision is used during the pull-in wait, which lasts `PULL_IN_WAIT` pulses from injection on (12), nor at the two edges after an align cycle. With the default wait the first decision is taken at the edge of pulse 14 and is the detector's result for pulse 13.
- From then on every rising edge expects a decision. `early` high steps the accumulator down and low steps it up.
- The acquisition gear steps 2^ACQ accumulator units per decision (GAIN[7:4], reset 8, which is 256 or 2 DAC LSB). It ends on the second reversal that holds for four decisions (`ACQ_REVERSALS`, 2), as described below, and the final gear then takes its step from the band table below, scaled by GAIN[2:0] (reset 4).
- The reset step and the wait are sized by the model's lock sweep for the fine search's residual, about 100 codes at the band where N settles, and for the DAC's path through vbp, which lags a code by about 5 reference cycles at ss. With 8 LSB a decision the DAC overshot the null by tens of codes within that lag, two held reversals came while the phase still ran, and the loss that followed restarted the search (doc/failures/logic-acquisition-dac-path-lag.md). The transistor decks start from a preset a few codes from the null and write GAIN with the half-LSB step of ACQ 6 first.
- The accumulator saturates at 0 and at 1FFFFh and never wraps.

| Edge after entry (pulse) | Logic |
|---|---|
| 1 to 7 | counted, no decision |
| 8 | `align_req` rises for one cycle |
| 9 and 10 | alignment holdoff |
| up to `PULL_IN_WAIT` + 1 | pull-in wait, `early` and `valid` ignored |
| from `PULL_IN_WAIT` + 2 | a decision or a slip at every edge; a slip in the acquisition gear is followed by an align cycle and two edges of holdoff |

With a wait of 9 or more the first alignment's holdoff falls inside it. A shorter wait still never uses a decision before the holdoff has ended.

### Final gear by band

The DAC's current is a fixed amount, so its step is a smaller share of frequency at a higher band, and the corner that lands in a band sets the pull's slope that the loop sees there. The final gear therefore takes its step from a table of the band in use, `band_step` in `oshen_tick_track` and `FINAL_STEP` in the twin. An entry is the step in accumulator units at GAIN[2:0] = 4, and another GAIN scales it by 2^(GAIN - 4), truncated, with a floor of one unit:

step = max(1, floor(entry x 2^GAIN / 16))

| Bands | 0 to 7 | 8 to 15 | 16 to 23 | 24 to 31 |
|---|---|---|---|---|
| Entries | 14 15 17 17 19 17 17 16 | 16 16 17 18 19 19 20 20 | 13 13 14 15 15 15 16 16 | 17 17 18 18 18 19 19 19 |

An entry gives 300 kHz of tracking bandwidth at 6 ps rms of timing noise at the detector for the N and corner that settle in the band (`python3 -m model.sizing --table`, doc/model.md). GAIN = 4 with any ACQ, as the transistor decks write it (64h and 04h), keeps the table's steps. The band is the one in use in TRACK: the searched band, or the BAND preset on the preset path.

### Detector inputs

bbpd asserts `valid` in a reference cycle in which it took a decision, and `early` high means the ring is ahead. The strobe comes up to 1 ns after the reference edge, and both outputs settle within about 1 ns of the strobe and hold until the next strobe. The logic samples them at the next rising edge of its clock without a synchroniser, because they are stable from about 2 ns after one edge until after the following one. A decision therefore reaches the accumulator one reference cycle after the pulse that it judged.

### Held reversal

Acquisition must not end on a reversal caused by pull-in or on a lone wrong decision in a slew, so a reversal has to hold. The hold is judged on the accumulator rather than on the signs of the decisions. The ring's phase lags the code, and at the pull that the injection is sized for, the reversed runs near the null are only one to three decisions long (doc/failures/logic-reversal-hold.md).

- The logic keeps the sign of the current run of decisions.
- A decision of the opposite sign, with no candidate open, opens a candidate and sets REVERSAL. The accumulator value from before that decision's step is kept as the mark.
- Every decision while the candidate is open counts towards its four, whatever its sign.
- A decision whose step takes the accumulator back past the mark ends the candidate. After a reversal upwards that is a value below the mark, and after a reversal downwards a value above it. The run keeps its old sign, so the next decision of the opposite sign opens a new candidate.
- If the fourth decision also leaves the accumulator on the new side of the mark or exactly at it, the reversal has held. That decision still steps by the acquisition step.
- The first held reversal leaves the gear as it is. Its run, of the new sign, becomes the run that the next reversal is judged against. The second held reversal changes the gear to final after its fourth decision. A ring still pulling in can give a short run of the wrong sign and one held reversal before its phase settles, with the DAC a whole residual from the null (doc/failures/logic-acquisition-transit-reversal.md); the run after it then goes on at the acquisition step.

Returning exactly to the mark keeps the candidate open, so a reversal upwards followed by down, up, down holds. One decision up followed by three down does not hold, because the third decision of the candidate goes below the mark. A lone reversed decision in a slew is ended in the same way by the two decisions of the old sign after it. Note that a lone reversed decision is not ignored. It steps the accumulator the wrong way like any other decision in acquisition.

The comparison uses the saturated value that the accumulator takes, and a step that cannot move at a DAC end counts as staying at the mark. While the DAC is pinned at an end, one reversed decision followed by decisions into that end therefore completes a hold. That is the first, and the run into the end brings no second, so the watchdog below fails the attempt. Built with one held reversal (`ACQ_REVERSALS` = 1), as the Icarus self-test is, the loop would sit at the end in the final gear, where the end limit below catches it.

The run is forgotten at each alignment and at each slip, because the counted edge moves in both cases. An open candidate ends with it. The first decision after either starts a new run, and only a later change of sign can open a candidate.

### Slips and the acquisition watchdog

An edge that expects a decision and finds `valid` low is a slip. A slip never steps the accumulator. It increments the SLIPS register, which saturates at 255 and is cleared when TRACK is entered. `valid` low during the pull-in wait or an alignment holdoff is not a slip. In the acquisition gear a slip issues `align_req` at once, because the ring's counted edge has left the detector's window, as when a ring still pulling in crosses a period after the first alignment (doc/failures/logic-slip-after-alignment.md). With `valid` held low a slip therefore comes every third edge.

The watchdog counts the edges that expect a decision in the acquisition gear since TRACK was entered, and decisions and slips count alike, so a divider that never gives a decision still fails the attempt. An edge whose decision completes a held reversal is not counted; if that reversal is the second, the gear changes and the watchdog stops. At the 200th count `align_req` is issued once more, REALIGNED is set, the next two edges take no decision and the count starts again. After another 200 counts the attempt has failed (ACQ_FAIL, below).

## Lock and loss of lock

Lock is armed only in TRACK with the final gear. The lock window is `LOCK_WINDOW` consecutive edges that expect a decision (128), starting at the first edge of the final gear. A window is good when every one of its edges had a decision, decisions of both signs were seen, and the DAC code before each edge was never 0 or 1023. At the end of a good window `lock_flag` rises and stays. A bad window just starts the next one. In the final gear every edge expects a decision, so `lock_flag` rises exactly 128 edges after the edge that changed the gear. 128 edges span several periods of the final gear's limit cycle, and a slip in the final gear is a loss, so a ring that slips within every window never raises `lock_flag`.

In the final gear each of these is a loss:

- a slip
- the DAC code at 0 or 1023 before `END_LIMIT` consecutive edges (64)
- `ref_missing` seen high through its synchroniser

A temperature change of the die after the search moves the ring's frequency, and one band's DAC span covers only part of the temperature range, so a large enough change carries the DAC to an end, lock is lost and the search runs again.

A loss with `lock_flag` high clears it, sets LOST and the bits of every cause seen in that edge in EVENTS, and clears the attempt count. A loss while `lock_flag` is low, and the watchdog's second 200 counts without a held reversal (ACQ_FAIL), each count as a failed attempt. Either way the loop searches again in the same edge: the sequencer path goes straight to BAND, without the regulator's wait, and the preset path enters TRACK again from the presets. The second failed attempt since the last restart or the last loss of a real lock goes to FAIL instead.

FAIL raises `cal_fail`, keeps `lock` low and injection off, and holds the DAC at 512 until a restart. `cal_fail` is low in every other state. The fine search's miss goes to FAIL at once.

## Restarts and the start state

A restart comes from reset release and from a write of CTRL, N (an accepted value), BAND or DAC_HI, one edge after the write. It clears the attempt count, ACQ_FAIL, `lock_flag` and the lock window, and then:

- CTRL[1] = 0 goes to OFF, with the ring's regulator off from the write edge.
- CTRL[1] = 1 and CTRL[0] = 0 goes to WAIT, the sequencer path.
- CTRL = 3 enters TRACK straight from the BAND and DAC presets, the preset path.

A restart in TRACK reloads the accumulator, returns to the acquisition gear, clears REVERSAL, REALIGNED and the slip count, and restarts the pulse count. Injection stays on through it, so `align_req` is issued again on the 8th pulse and the pull-in wait runs again. Writes of DAC_LO, GAIN, STATUS and EVENTS never restart.

A DAC preset is written as two bytes. DAC_LO only stages the low byte, and the write of DAC_HI commits {DAC_HI[1:0], staged byte} to the preset in one edge and restarts, so the DAC never shows a torn code. The transistor decks write GAIN, N, BAND and the DAC preset (both bytes when it is not 512) and then CTRL = 3, all within the first 10 cycles and so inside the regulator's wait. The loop deck writes GAIN = 64h (half an LSB in acquisition). The ripple, phase-step and bracket decks hold static codes in place of the logic.

## Register map

| Address | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0h | CTRL | R/W | [1:0] | 2h | [0] start state: 0 = sequencer, 1 = presets. [1] ring regulator on (`ldo_en`). A write restarts. |
| 1h | N | R/W | [4:0] | 16 | Division ratio (`div_n`). Only 12 to 16 is accepted. Other values, including any with bits [7:5] set, are refused, leave N unchanged and set N_ERROR. An accepted write restarts. |
| 2h | BAND | R/W | [4:0] | 16 | Band preset. A write restarts. |
| 3h | DAC_LO | R/W | [7:0] | 00h | Staged low byte of the DAC preset. Reads the staged byte. No restart. |
| 4h | DAC_HI | R/W | [1:0] | 2h | DAC preset bits [9:8]. A write commits them with the staged byte and restarts (reset preset 512). |
| 5h | GAIN | R/W | [7:4], [2:0] | 84h | [2:0] scale of the final gear's band table, 2^(GAIN - 4) (reset 4 takes each band's entry as it is). [7:4] acquisition step of 2^ACQ accumulator units (1/128 DAC LSB each). No restart. |
| 6h | STATUS | R, W1C | [7:0] | 00h | Status bits below. Writing 1 to bit 2 clears N_ERROR. |
| 7h | DAC_NOW_LO | R | [7:0] | 00h | Present DAC code bits [7:0]. |
| 8h | DAC_NOW_HI | R | [1:0] | 2h | Present DAC code bits [9:8]. |
| 9h | SLIPS | R | [7:0] | 00h | Slips since TRACK was entered, saturating at 255. |
| Ah | SEQ | R | [7:0] | 81h | [2:0] state code, [7:3] `band` in use. |
| Bh | EVENTS | R, W1C | [3:0] | 0h | Loss-of-lock events below. Writing 1 clears a bit. |
| Ch | COUNT_LO | R | [7:0] | 00h | Last frequency count taken, bits [7:0]. |
| Dh | COUNT_HI | R | [1:0] | 0h | Last frequency count taken, bits [9:8]. |
| Eh, Fh | | R | | 00h | Read as 0, writes ignored. |

Unused bits read as 0. The two bytes of DAC_NOW and of COUNT are not captured together. DAC_NOW can mix two codes while the loop steps, and reading DAC_NOW_HI before and after DAC_NOW_LO shows whether it did.

| STATUS bit | Name | Meaning |
|---|---|---|
| 0 | GEAR | 0 = acquisition gear, 1 = final gear (a second reversal has held for four decisions without the accumulator going back past its mark) |
| 1 | REVERSAL | A reversal candidate has been opened since TRACK was entered, whether or not it held |
| 2 | N_ERROR | A write of N was refused (sticky until cleared) |
| 3 | ACQ_FAIL | The gear did not change in 200 counts of the watchdog after its alignment, since the last restart |
| 4 | REALIGNED | The watchdog's alignment at its 200th count has been issued since TRACK was entered |
| 5 | RUNNING | State is TRACK |
| 6 | CAL_FAIL | State is FAIL |
| 7 | LOCK | `lock_flag` |

| EVENTS bit | Name | Set when lock was high and was lost |
|---|---|---|
| 0 | LOST | by any cause |
| 1 | SLIP | by a slip |
| 2 | END | by the DAC at 0 or 1023 for `END_LIMIT` edges |
| 3 | REFERENCE | the reference was found missing (set whenever the synchronised watchdog flag is seen, whether or not lock was high) |

## Parameters

Every parameter is a parameter of `oshen_tick_logic` and a keyword of `model.twin.Twin` of the same name in lower case, with the same default.

| Parameter | Default | Meaning |
|---|---|---|
| `PULL_IN_WAIT` | 12 | pulses after injection on whose decisions are not used |
| `REG_WAIT` | 50 | cycles of the ring regulator's wait |
| `BAND_SETTLE` | 4 | cycles from a band change to its count's gate |
| `FINE_SETTLE` | 5 | cycles from a DAC change to its count's gate |
| `COUNT_TIMEOUT` | 6 | edges after the gate falls that wait for `count_ready` |
| `LOCK_WINDOW` | 128 | final-gear edges of a lock window |
| `END_LIMIT` | 64 | final-gear edges at a DAC end that lose lock |
| `FINE_OFFSET` | 0 | sixteenths of a count that the fine search aims above 28N |
| `ACQ_REVERSALS` | 2 | held reversals that end the acquisition gear (1 to 3) |

## Crossings seen by the reference domain

The twin takes the reference side of the crossings as inputs. The comparisons feed it the RTL's own signals, read before each rising edge:

| Twin input | Signal in `oshen_tick_logic` |
|---|---|
| `count_ready` | `count_ready` |
| `count` | `count_value` |
| `ref_missing_sync` | `ref_missing_sync` |

## Co-simulation vectors

In ngspice the logic runs in d_cosim through `oshen_tick_cosim`, which has one input and one output vector. d_cosim maps a vector most significant bit first, so the nodes of the instance are listed in the order below. The ivlng shim hangs without a message on a vector wider than 32 bits (doc/failures/loop-cosim-vector-width.md). `rdata` is left inside the wrapper, because no deck reads the bus.

| Vector | Node order, first to last |
|---|---|
| `logic_in[17:0]` | clk, rst_n, we, addr[3], addr[2], addr[1], addr[0], wdata[7] to wdata[0], early, valid, div4 |
| `logic_out[24:0]` | band[4] to band[0], dac[9] to dac[0], inj_en, div_n[4] to div_n[0], align_req, ldo_en, lock, cal_fail |

`make logic-lib` builds the Icarus image `build/rtl/oshen_tick_cosim.vvp`, which the model line names in `sim_args` with `simulation="ivlng"`. The wrapper uses the default parameters. d_cosim has its own output delay of 1 ns by default, so the model line sets `delay` as well as the bridges' delays.

## Tests

- `make rtl-check` runs the Icarus testbench around a behavioural ring whose phase error loses 0.3 of itself at every pulse and gains the code's distance from the null every cycle. The bench forces patterns of late, early and missing decisions and compares the accumulator, the gear and the slip count with a reference written out in the bench at every edge in TRACK. Its `div4` follows a table of periods that divide every count window, so the search from reset has known counts, a tie and a known code (band 14, code 307). It also covers the torn preset, both failed attempts and `cal_fail`, lock 128 edges after the gear changes, no lock after a slip at edge 127 of the first window, loss of lock by a slip and by a stopped reference, the final gear's step at every band at GAIN 0, 3, 4 and 7 against a copy of the table written out in the bench, and a search with `div4` stopped. `make rtl-check` (inside `make test`) at 3ffd516 printed `103 passed, 0 failed`.
- tests/test_twin.py holds the twin's rules with known answers, and tests/test_twin_agreement.py runs four Icarus runs of random and scripted stimulus (20000 and 15000 edges, default and short parameters) and compares every output of the RTL with the twin at every edge. It also runs the logic with `div4` at 11 fixed periods and phases, some with edges on the reference's edges, and checks that `frequency_count` gives the RTL's count and the edge of its `count_ready` for every window.
- `benches/reset.py` (bench `reset`) holds 12 input patterns through reset, with `div4` running and stopped, and reads every output bit and every register for X or Z, during reset and after the synchroniser's release. `signoff sim signoff/oshen_tick.toml reset --corner tt` printed `unknown_outputs = 0` and `outputs_checked = 4656`.

## Closed-loop bench

The bench `logic` (`benches/logic.py`, `make logic`) runs the RTL in Icarus under cocotb with its loops closed around the sampled loop model (`model/loop.py`), and compares it with the twin at every edge. No analog corner bears on the logic, so signoff runs it once. The model's corners enter through its parameter files, `tests/cases/logic/plant_tt.json`, `plant_ss.json` and `plant_ff.json`.

The bench drives the reference itself (20 ns) so that it can stop it. In every cycle:

- `count_ready`, `count_value`, `ref_missing_sync` and the bus are read just before the rising edge and given to the twin with the same `early` and `valid`, and the twin steps once.
- After the edge the RTL's outputs are compared with the twin's, and `inj_en` after the falling edge.
- The model runs the ring for the cycle at the RTL's band, code, `div_n` and `ldo_en`, with `align_req`, and with the twin's `inj_en` for the pulse at the next edge (the RTL's own level is checked against it at the falling edge). It returns the `div4` rising edges within the cycle and the detector's result for that pulse.
- `div4` toggles at those times with 50 % duty, and `early` and `valid` change 3 ns after the next reference edge and hold until the edge after it.
- When no write is due, the bus reads the next address from 0h to Dh, so every register's read is compared every 14 cycles.

| Signal | Compared with |
|---|---|
| `band`, `dac`, `align_req`, `cal_fail`, `ldo_en`, `div_n`, `rdata`, `state`, `gate` | the twin after the rising edge |
| `lock` | the twin's `lock_flag`, held low while the RTL's `ref_missing` or `lock_block` is high |
| `inj_en` | the twin after the falling edge |
| `count_value` when `count_ready` is high | the `div4` rising edges after the gate's opening edge, up to its closing edge, within one |

A mismatch fails the case, and so does a gate whose count never comes or an unknown crossing signal. Every case starts from reset with CTRL at its reset value, so the sequencer runs by itself. A case at another N writes N three cycles after reset release. The phase counts as settled from the pulse after which the model's pulse phase stays within 10 ps of its last value, and lock_us (settled) and flag_us (lock flag) are taken from reset release.

| Case | Drives | Passes when |
|---|---|---|
| lock_CORNER_nN_RESIDUAL_pPHASE, 120 cases | tt, ss and ff, N = 12 to 16. At the first pulse of every injection run the ring's error at the band and code just loaded is set to plus or minus one count of the 112-cycle count, and its phase to 0, 90, 180 or 270 degrees of the ring period from the lock point | lock flag within 1500 cycles of reset release, held for 128 more, the pulse phase within 10 ps of its last value over them, and no FAIL on the way |
| slip | tt, N = 16. After lock the ring is kicked by 0.6 of its period at one pulse | lock falls within 8 cycles, EVENTS holds LOST and slip, the search runs and locks again |
| harmonic | tt, N = 14. In every injection run the ring runs at 15/14 of its code's frequency | lock never rises, a second search follows the first attempt, and FAIL comes within 6000 cycles with lock low and injection off |
| unreachable | tt with every band at half its frequency, N = 16 | FAIL within 1500 cycles and held for 64, lock low, injection off, TRACK never entered |
| write_n | tt, N = 16. After lock N = 13 is written | `div_n` is 13, lock low, the sequencer restarts from WAIT and locks again |
| write_dac | tt, N = 15. After lock DAC_LO is written, and DAC_HI 16 cycles later | DAC_LO alone restarts nothing and reads back the staged byte, WAIT shows exactly the new preset, no code made of one byte of each preset appears in OFF or WAIT, and the loop locks again |
| reference_stop | tt, N = 12. After lock 64 reference edges are left out while the ring runs on | lock falls within 8N `div4` rising edges of the first missing edge; after the return lock stays low until the search has run, the search runs within 16 cycles, EVENTS holds LOST and reference, and the loop locks again |
| dac_end | tt, N = 13. After lock GAIN[2:0] is set to 7 (eight times band 10's entry, 1.3 LSB a decision) and the ring drifts 0.8 codes a cycle towards the top of the DAC, 25 cycles past the end, then holds | lock falls after exactly 64 cycles at 1023, EVENTS holds LOST and end without slip, and the search runs again |
| bad_n | tt, N = 16. After lock N = 11, 17, 0 and 255 are written, each followed by a W1C of N_ERROR | N_ERROR sets and clears each time, `div_n` stays 16, and the loop stays in TRACK with lock high |

`signoff sim signoff/oshen_tick.toml logic --corner tt` prints `failures` and `cases`, and a line per case on stderr. `LOGIC_CASES` (shell patterns separated by commas, for example `lock_tt_*,slip`) runs a subset while working. A case that does not run or writes no record counts as a failure, and a missing iverilog, vvp or cocotb, a simulation that stops early or a results file that cannot be read fails the bench. The logic's fault (`tests/faults/logic_dac_low_commit.patch`) writes DAC_LO straight into the preset and restarts on it, and write_dac catches it.

`signoff sim signoff/oshen_tick.toml logic --corner tt` (`make logic`) at commit 3ffd516, on the committed plant files, printed `failures = 0` and `cases = 128`. The RTL agreed with the twin at every edge of every case. The harmonic case reached FAIL at 66.12 us with lock never high, reference_stop dropped lock within 96 `div4` edges, and dac_end lost lock after exactly 64 cycles at 1023.

| Corner | Lock cases passed | Latest settled phase | Latest lock flag |
|---|---|---|---|
| tt | 40 of 40 | 10.32 us (lock_tt_n14_minus_p0) | 12.88 us (lock_tt_n15_minus_p0) |
| ss | 40 of 40 | 11.22 us (lock_ss_n12_plus_p0) | 13.52 us (lock_ss_n15_plus_p90) |
| ff | 40 of 40 | 10.80 us (lock_ff_n12_minus_p0) | 13.36 us (lock_ff_n12_minus_p0) |

These are the logic's defaults (ACQ 8, pull-in wait 12, fine settle 5, fine counts of 112 cycles aimed at 28N, lock window 128, the band table) on the model. The bench takes its times from reset release and settles the phase on its own rule (10 ps of the last value), so they differ a little from the model bench's lock rows, which judge them.
