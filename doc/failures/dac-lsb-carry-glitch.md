# tail_dac kicked the ring at a major carry

The loop bench's waveforms (tt, schematic, `signoff sim`, the detector with 0.12 of its input on stage 2, 130 reference cycles) were read cycle by cycle for the moment at which the detector's weighted input crosses zero against the strobe's rising edge. A single-code step of the DAC moved that crossing by 0.3 to 0.9 ps once settled. The step from 447 to 448 moved it by 6 ps, and at the acquisition's reversal, 447 to 448 and back, by 25 ps. The kick decayed over about six reference cycles, and it kept the acquisition gear stepping down for four more codes, to 13.6 codes below the null.

A private deck of tail_dac alone measured the cause (tt; VREG from a 1.5 V source; vbn from a diode fed 1.3 uA, with 20 pF on it; codes through kit inverters on VREG; the master's output into 16 fine-tail devices; codes 446 to 449 and back, 200 ns each):

| | before | after |
|---|---|---|
| 448 to 447, peak error | 32.6 LSB | 3.2 LSB |
| 448 to 447, excess charge against the settled value | 2850 LSB x ns | 210 LSB x ns |
| 448 to 447, change read 190 ns after the step | +2.2 LSB (wrong sign, not settled) | -2.5 LSB |
| swing of the sub-reference node sn | 51 mV | 0.9 mV |

Cause: each LSB bit cut its current source off, so the source's drain fell to 0 V. Turning the six bits on together coupled that swing onto sn through the gate-drain overlap. sn is a 20 nA diode under 131 gates, so it recovers in microseconds, not in a few reference cycles.

Fix: each LSB bit now steers its current between sum and a dump diode. The dump diode runs near the sum diode's current density and always carries one LSB, so a steered bit's drain stays near the level it had on sum; the drains themselves were not measured, only sn (table above). The complement of each bit comes from an inverter on VREG inside the block. The major-carry step stays at about 2.5 LSB, as the 66-unit sub-reference intends (doc/failures/ring-dac-monotonic.md). The closed loop with the fix is in doc/loop.md, Runs.
