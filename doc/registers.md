# Logic registers

The logic runs on the buffered 50 MHz reference. Its register bus is synchronous to that clock: a write is taken at the rising edge where `we` is high, and `rdata` follows `addr` combinationally. `rst_n` asserts asynchronously and is released through a two-flop synchroniser, so the first write can land on the third rising edge after release.

The reference is buffered on VREGC, whose regulator has its enable tied to VDD in the netlist. CTRL[1] drives `ldo_en`, which switches only the ring's regulator, so the logic keeps its clock whatever is written to CTRL.

## Operation

After reset the logic is in IDLE with the ring's regulator on (`ldo_en` high, CTRL[1] resets to 1), injection off and `dac` following the DAC preset. The regulator stays on through reset so that the ring's rail and bias have settled before the start state is written. Writing 3 to CTRL enters TRACK on the next rising edge:

- `inj_en` rises on the next falling edge. It is registered on the falling edge, so it never changes while a pulse forms at a rising edge.
- The 17-bit accumulator is loaded with the DAC preset in its top 10 bits and 1000000b below, the middle of the LSB. `dac` is the accumulator's top 10 bits.
- Rising edges with `inj_en` high are counted as pulses. `align_req` is high for exactly one cycle after the 8th pulse's edge. It only arms the retimer in tspc_div, and the next strobe launches the divider's restart.
- No decision is used during the pull-in wait, which lasts `PULL_IN_WAIT` pulses from injection on (a parameter of `oshen_tick_logic`, 30 by default), nor at the two edges after the align cycle. With the default wait the first decision is taken at the edge of pulse 32 and is the detector's result for pulse 31.
- From then on every rising edge expects a decision. `early` high steps the accumulator down and low steps it up.
- The acquisition gear steps 64 (half a DAC LSB) per decision. It ends on a reversal that holds for four decisions, as described below, and the final gear then steps 2^GAIN.
- The accumulator saturates at 0 and at 1FFFFh and never wraps.

| Edge after entry (pulse) | Logic |
|---|---|
| 1 to 7 | counted, no decision |
| 8 | `align_req` rises for one cycle |
| 9 and 10 | alignment holdoff |
| up to `PULL_IN_WAIT` + 1 | pull-in wait, `early` and `valid` ignored |
| from `PULL_IN_WAIT` + 2 | a decision or a slip at every edge |

With a wait of 9 or more the alignment holdoff falls inside it. A shorter wait still never uses a decision before the holdoff has ended.

## Detector inputs

bbpd asserts `valid` in a reference cycle in which it took a decision, and `early` high means the ring is ahead. The strobe comes up to 1 ns after the reference edge, and both outputs settle within about 1 ns of the strobe and hold until the next strobe. The logic samples them at the next rising edge of its clock without a synchroniser, because they are stable from about 2 ns after one edge until after the following one. A decision therefore reaches the accumulator one reference cycle after the pulse that it judged.

## Held reversal

Acquisition must not end on a reversal caused by pull-in or on a lone wrong decision in a slew, so a reversal has to hold. The hold is judged on the accumulator rather than on the signs of the decisions. The ring's phase lags the code, and at the pull that the injection is sized for, the reversed runs near the null are only one to three decisions long (doc/failures/logic-reversal-hold.md).

- The logic keeps the sign of the current run of decisions.
- A decision of the opposite sign, with no candidate open, opens a candidate and sets REVERSAL. The accumulator value from before that decision's step is kept as the mark.
- Every decision while the candidate is open counts towards its four, whatever its sign.
- A decision whose step takes the accumulator back past the mark ends the candidate. After a reversal upwards that is a value below the mark, and after a reversal downwards a value above it. The run keeps its old sign, so the next decision of the opposite sign opens a new candidate.
- If the fourth decision also leaves the accumulator on the new side of the mark or exactly at it, the gear changes to final after it. That decision still steps by 64.

Returning exactly to the mark keeps the candidate open, so a reversal upwards followed by down, up, down holds. One decision up followed by three down does not hold, because the third decision of the candidate goes below the mark. A lone reversed decision in a slew is ended in the same way by the two decisions of the old sign after it.

Note that a lone reversed decision is not ignored. It steps the accumulator by 64 the wrong way like any other decision in acquisition.

The comparison uses the saturated value that the accumulator takes, and a step that cannot move at a DAC end counts as staying at the mark. While the DAC is pinned at an end, one reversed decision followed by decisions into that end therefore completes the hold.

The run is forgotten at each alignment and at each slip, because the counted edge moves in both cases. An open candidate ends with it. The first decision after either starts a new run, and only a later change of sign can open a candidate.

## Slips

An edge that expects a decision and finds `valid` low is a slip. A slip never steps the accumulator. It increments the SLIPS register, which saturates at 255 and is cleared by a restart. `valid` low during the pull-in wait or the alignment holdoff is not a slip.

## Acquisition watchdog

The watchdog counts the edges that expect a decision in the acquisition gear since the last alignment, and decisions and slips count alike. A divider whose window misses the counted edge gives no decisions at all, so the count of slips alone must also lead to re-alignment. If the 200th count is the decision that completes a held reversal, the gear changes and no alignment is issued.

At the 200th count `align_req` is issued once more, the next two edges take no decision and the count starts again. After another 200 counts ACQ_FAIL is set and the watchdog stops. The loop keeps integrating in the acquisition gear, and a held reversal after that still changes the gear. The band search that will follow this failure is not built yet.

## Restarts and the start state

A write of N, BAND, DAC_LO, DAC_HI or CTRL restarts the loop on the edge after the write. In TRACK the restart reloads the accumulator from the preset, returns to the acquisition gear, clears the REVERSAL, REALIGNED and ACQ_FAIL bits and the slip count, and restarts the pulse count, so `align_req` is issued again on the 8th pulse and the pull-in wait runs again. Injection stays on through a restart in TRACK. Writes of GAIN and STATUS never restart.

A write of 0 to CTRL returns to IDLE with the ring's regulator off: `ldo_en` falls at the write edge and `inj_en` at the falling edge after the restart. The logic and its bus keep running on the reference. A later write of 3 raises `ldo_en` at the write edge and enters TRACK one edge later, so the pull-in wait is all the time that the ring's rail gets to settle. Writing 2 first and 3 after the rail has settled avoids that, until the sequencer's regulator wait is built.

`lock` is driven from the LOCK status bit, a flop that is held at 0 until the lock detector is built. `div4` is an input for the frequency counter and has no load yet.

## Register map

| Address | Name | Access | Bits | Reset | Function |
|---|---|---|---|---|---|
| 0h | CTRL | R/W | [1:0] | 2h | [0] start state: 0 = IDLE, 1 = TRACK. [1] ring regulator on (`ldo_en`). A write restarts. |
| 1h | N | R/W | [4:0] | 16 | Division ratio (`div_n`). Only 12 to 16 is accepted. Other values, including any with bits [7:5] set, are refused, leave N unchanged and set N_ERROR. An accepted write restarts. |
| 2h | BAND | R/W | [4:0] | 16 | Band preset (`band`). A write restarts. |
| 3h | DAC_LO | R/W | [7:0] | 00h | DAC preset bits [7:0]. A write restarts. |
| 4h | DAC_HI | R/W | [1:0] | 2h | DAC preset bits [9:8] (reset preset 512). A write restarts. |
| 5h | GAIN | R/W | [2:0] | 4 | Final-gear step of 2^GAIN accumulator units (1/128 DAC LSB each). |
| 6h | STATUS | R, W1C | [7:0] | 00h | Status bits below. Writing 1 to bit 2 clears N_ERROR. |
| 7h | DAC_NOW_LO | R | [7:0] | 00h | Present DAC code bits [7:0]. |
| 8h | DAC_NOW_HI | R | [1:0] | 2h | Present DAC code bits [9:8]. |
| 9h | SLIPS | R | [7:0] | 00h | Slips since the last restart, saturating at 255. |
| Ah to Fh | | R | | 00h | Read as 0, writes ignored. |

Unused bits read as 0. The two DAC_NOW bytes are not captured together, so a code read while the loop steps can mix two codes. Reading DAC_NOW_HI before and after DAC_NOW_LO shows whether it did.

| STATUS bit | Name | Meaning |
|---|---|---|
| 0 | GEAR | 0 = acquisition gear, 1 = final gear (a reversal has held for four decisions without the accumulator going back past its mark) |
| 1 | REVERSAL | A reversal candidate has been opened since the last restart, whether or not it held |
| 2 | N_ERROR | A write of N was refused (sticky until cleared) |
| 3 | ACQ_FAIL | No held reversal in 200 counts of the watchdog after the second alignment |
| 4 | REALIGNED | The second alignment has been issued |
| 5 | RUNNING | State is TRACK |
| 6 | | 0 |
| 7 | LOCK | Lock flag, held at 0 until the lock detector is built |

## Co-simulation vectors

In ngspice the logic runs in d_cosim through `oshen_tick_cosim`, which has one input and one output vector. d_cosim maps a vector most significant bit first, so the nodes of the instance are listed in the order below. The ivlng shim hangs without a message on a vector wider than 32 bits, so `logic_out` is kept at exactly 32.

| Vector | Node order, first to last |
|---|---|
| `logic_in[17:0]` | clk, rst_n, we, addr[3], addr[2], addr[1], addr[0], wdata[7] to wdata[0], early, valid, div4 |
| `logic_out[31:0]` | band[4] to band[0], dac[9] to dac[0], inj_en, div_n[4] to div_n[0], align_req, ldo_en, lock, rdata[7] to rdata[0] |

`make logic-lib` builds the Icarus image `build/rtl/oshen_tick_cosim.vvp`, which the model line names in `sim_args` with `simulation="ivlng"`. The wrapper uses the default pull-in wait. d_cosim has its own output delay of 1 ns by default, so the model line sets `delay` as well as the bridges' delays.

## Self-test

`make rtl-check` runs the Icarus testbench around a behavioural ring whose phase error loses 0.3 of itself at every pulse and gains the code's distance from the null every cycle, so its sign lags the code by about three cycles. The bench forces patterns of late, early and missing decisions on top of it and compares the accumulator, the gear and the slip count with a reference written out in the bench at every edge in TRACK. A second instance with no pull-in wait shares the bus and the detector and shows the alignment holdoff alone.
