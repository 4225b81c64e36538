# A ring that slipped after the alignment took no decision for 200 cycles

In the sampled loop model at tt (N = 14, one count slow, injection at 0.31 of a period), the ring was still pulling in when the divider was aligned on the 8th pulse. It then crossed a whole period before it settled, so the counted edge stood a period away from the pulse. Every cycle after that was a slip: no decision came and the DAC stood still, until the acquisition watchdog re-aligned at its 200th count. The flag came at 18.9 us.

## Fix

A slip in the acquisition gear now asks for a new alignment at once, with the same two cycles of holdoff as the first. The watchdog still counts slips with decisions, so a ring that never gives a decision still fails the attempt after 200 and 400 counts. In the final gear a slip is a loss of lock as before. The start above then flags at 14.9 us, and no start of the sweep at any corner waits for the watchdog.
