# Bias: a hard filter on vbn settles too slowly

A trial on the full-size replica (bias bench, `make bias PARTS=noise` at tt, schematic, in the worktree before af4dbab) put 32 kOhm of kit poly (high_po, w 1, l 100) between vbn's generator diode and the vbn net, with 42 pF of MOS capacitance on vbn, and 10 pF of MIM from vsw to VREG. The bias's frequency noise from 300 kHz to 5 MHz fell from 366 to 245 ppm rms (about 9.8 ps at beta 0.5), the generator no longer among its largest sources.

## Cause

The filter's time constant is about 1.3 us, 65 reference cycles. vbn starts from 0 V at enable and reaches its final value only several time constants later, well after the regulator's 1 us wait, so the band and fine searches would count a ring whose tails are still moving. Every band switch also kicks vbn (1.7 mV in the step deck, from the band tails' channel charge), and that step would decay over the same 1.3 us on vbp, against the rule that every time constant on vbp stays within 8 reference cycles.

## Fix

No resistor in vbn's path. Its generator runs at four times the current with four times the diode (80 uA), which halves its relative noise, 40 pF of MOS capacitance on vbn against the diode's 1/gm cuts it above about 3 MHz with a time constant of about 55 ns, and vsw follows vbn without a filter, so the generator's noise moves the swing reference and the tails together (doc/bias.md).
