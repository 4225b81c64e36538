# Logic bench

The logic bench runs the RTL of the logic (top `oshen_tick_logic`) in Icarus Verilog under cocotb, with its loops closed around the sampled loop model (`model/loop.py`). Every output of the RTL is compared at every edge with the bit-true twin (`model/twin.py`), and the frequency counter is compared with the div4 edges that the model produced. It is the command bench `logic` of `signoff/oshen_tick.toml` (`benches/logic.py`), and `make logic` runs it through `signoff sim` at tt. No analog corner bears on the logic, so it runs once. The model's corners enter through the plant's parameters instead.

## Closing the loop

The bench drives the reference clock itself (20 ns, rising edge at the start of each cycle) so that it can stop it. In every cycle:

- The crossing signals that the reference domain samples (`count_ready`, `count_value`, `ref_missing_sync`) and the bus are read just before the rising edge and given to the twin with the same `early` and `valid`. The twin then steps once.
- After the edge the RTL's outputs are compared with the twin's. `inj_en` is compared after the falling edge.
- The plant runs the ring for the cycle at the band, DAC code, `div_n` and `ldo_en` that the RTL just put out, with `align_req`, and with the `inj_en` that gates the pulse at the next edge. It returns the div4 rising edges within the cycle and the detector's result for that pulse.
- The bench toggles `div4` at those times (50 % duty) and sets `early` and `valid` 3 ns after the next reference edge, where they hold until the edge after it.
- When no write is due, the bus reads the next address from 0h to Dh, so every register's read is compared with the twin's every 14 cycles.

The twin gives the level of `inj_en` after the falling edge. The plant takes that level for the next pulse, because the RTL's own flop only moves at the falling edge, and the RTL's level is checked against it at that edge.

## Checks at every edge

| Signal | Compared with |
|---|---|
| band, dac, align_req, cal_fail, ldo_en, div_n, rdata | the twin after the rising edge |
| state, gate (internal) | the twin after the rising edge |
| lock | the twin's lock flag, gated by the RTL's `ref_missing` |
| inj_en | the twin after the falling edge |
| count_value at `count_ready` | the div4 rising edges after the gate's opening edge, up to its closing edge, within one |
| crossing signals | never unknown |

A mismatch anywhere fails the case, and the first six are listed with their cycle.

## Cases

Every case starts from reset. With CTRL at its reset value the sequencer runs by itself (regulator wait, band search, fine search, injection, tracking). A case at another N writes N three cycles after reset release. Lock is judged by the lock flag, after which the bench holds the loop 128 more cycles. The phase counts as settled from the first pulse after which the model's pulse phase stays within 10 ps of its last value. The bench prints that time (lock_us) and the flag's (flag_us), both from reset release, for every lock case, and the latest of each per corner.

| Case | Drives | Checks |
|---|---|---|
| lock_CORNER_nN_RESIDUAL_pPHASE (120) | tt, ss and ff plants, N = 12 to 16. At the first pulse of every injection run the ring's error at the searched band and code is set to plus or minus one count of the 64-cycle count, and its phase to 0, 90, 180 or 270 degrees of the ring period from the lock point | lock flag within 1500 cycles (30 us) of reset release and held for 128 cycles, pulse phase within 10 ps of its final value over those cycles, no FAIL on the way |
| slip | tt, N = 16. After lock the ring's phase is kicked by 0.6 of its period at one pulse | lock falls within 8 cycles, EVENTS shows LOST and slip, the search runs again and locks again |
| harmonic | tt, N = 14. From every injection run on, the ring runs at 15/14 of its code's frequency, as if held at the next harmonic | lock never rises, a second search follows the first attempt, FAIL within 6000 cycles with lock low and injection off |
| unreachable | tt plant with every band at half its frequency, N = 16 | FAIL within 1500 cycles, held 64 cycles with lock low, injection off and no TRACK on the way |
| write_n | tt, N = 16. After lock N = 13 is written | div_n 13, lock low, the sequencer restarts from WAIT and locks again |
| write_dac | tt, N = 15. After lock DAC_LO is written, 16 cycles later DAC_HI | DAC_LO alone restarts nothing and reads back the staged byte; in WAIT the DAC shows exactly the new preset; no code made of one byte of each preset is ever seen in OFF or WAIT; lock again |
| reference_stop | tt, N = 12. After lock the reference edges stop for 64 cycles (twice 8N div4 periods), and the ring runs on | lock falls within 8N div4 rising edges from the first missing reference edge; after the reference returns lock does not rise before the search, the search runs within 16 cycles, EVENTS shows LOST and reference, lock again |
| dac_end | tt, N = 13. After lock GAIN is set to one code a decision and the ring drifts 0.8 codes a cycle towards the top of the DAC, then 25 cycles more, then holds | lock falls after exactly 64 cycles at code 1023, EVENTS shows LOST and end without slip, the search runs again |
| bad_n | tt, N = 16. After lock N = 11, 17, 0 and 255 are written, each followed by a W1C of N_ERROR | N_ERROR set by each and cleared, div_n stays 16, the loop stays in TRACK with lock high throughout |

The twin comparison runs through every case, so a case also fails on any disagreement between RTL and twin in the sequences above.

## Plant parameters

The plant reads `tests/cases/logic/plant_tt.json`, `plant_ss.json` and `plant_ff.json` in the model's parameter format. The files in the tree are generated by `tests/cases/logic/readme_plant.py` from the README's results tables (ring range, pull slope, detector offset, K_vreg by corner). They carry a sinusoidal pull and a straight band table with a 9.5 % DAC span, and say so in their `generated` field. They stand in until the model bench writes the files from its own runs.

## Running

`make logic` or `signoff sim signoff/oshen_tick.toml logic --corner tt` prints `failures` and `cases`, and one line per case on stderr. `LOGIC_CASES` (comma-separated shell patterns, for example `lock_tt_*,slip`) runs a subset while working. The run folder holds `sim.log` (cocotb), `results.xml` and `records.jsonl` (one record per case). A case that does not run, or runs without writing its record, counts as a failure. A missing iverilog, vvp or cocotb, a simulation that stops early and a results file that cannot be read fail the bench with a message.

## Fault

`tests/faults/logic_dac_low_commit.patch` writes DAC_LO straight into the preset's low byte and restarts on it. The write_dac case catches it: the write of DAC_LO restarts the loop, the DAC shows a code made of the new low byte and the old high byte in WAIT, and the twin disagrees from that edge on.
