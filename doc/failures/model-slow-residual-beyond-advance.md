# A slow residual of one count lies beyond the pull's advance side

The pull that the pull bench measures is lopsided. At N = 16 a pulse can delay the ring by up to 189 ps at tt but advance it by only 75 ps, so a ring that runs slow pulls in only up to 0.37 % below N times the reference (0.27 % at ss, 0.50 % at ff), while a fast ring pulls in up to 0.94 %. One count of the fine search's 64-cycle count is 0.39 % at N = 16 (0.52 % at N = 12), and the pull scales with the ring period, so the slow side misses one count at every N at tt and ss.

In the sampled loop model a fine search that leaves the ring one count slow makes it slip a period within about 30 pulses of injection on. The counted edge is then a period away, no decision comes, and the acquisition watchdog re-aligns only at its 200th count. With the logic's defaults (half a DAC LSB a decision, 30 pulses of pull-in wait) the slip comes before the first decision, and the flag follows 20.6 to 22.4 us after power-up at tt. At ss the attempt after the re-alignment fails too, so ACQ_FAIL starts a second search and the flag comes at 28 to 31 us.

A short pull-in wait (12 pulses) with a step of 4 to 8 LSB a decision (ACQ 9 or 10) lets the decisions taken while the phase lingers near the advance extreme pull the frequency into range before the slip at tt, where every start from one count slow then flags by 15.04 us. At ss the same constants get only three or four decisions in before the slip, and the flag waits for the watchdog (17.2 us), while the same short wait lets a fast start end acquisition on a reversal made by the pull-in (row 18 of the review) and walk the rest of the count in the final gear (up to 28 us). No constant of the logic that the sizing script tried holds 15 us at ss. There the residual must be kept off the slow side (a fine-search target set above 16N by part of a count, which needs a finer last count) or the advance side of the pull must reach one count.

## Fix

The fine search now aims above 16N. The interpolation takes the code for a count of 16N plus FINE_OFFSET sixteenths (5, about 0.31 of a count), so the count's residual of one count either way leaves the ring from 0.69 of a count slow to 1.31 counts fast: 0.27 % slow and 0.51 % fast at N = 16, 0.36 % and 0.68 % at N = 12. At ss the pull takes 0.27 % of advance and 0.69 % of delay at N = 16, 0.36 % and 0.92 % at N = 12, and the model bench prints both sides beside the search's extremes at every N. On the committed plant files the sweep with aims of 3, 5 and 7 sixteenths (each with the two held reversals and the re-alignment after a slip described in doc/failures/logic-acquisition-transit-reversal.md and doc/failures/logic-slip-after-alignment.md) flags every start at ss by 13.9 us; without an aim, every ss start from one count slow missed. The lock-time table in doc/model.md is redone with the aim.
