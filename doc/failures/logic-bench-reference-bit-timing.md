# The logic bench read EVENTS before the missing-reference bit could arrive

The logic bench's reference_stop case stops the reference for 64 cycles while locked, then checks that EVENTS holds LOST and the missing-reference bit. It read 03h (LOST and SLIP). The RTL and the twin agreed at every edge.

## Cause

When the reference returns, the first edges can see a slip, because the ring ran free for 64 cycles, and the slip takes the loss of lock at once. The missing-reference flag comes from the div4 domain through two flops on the reference clock, so it reaches the sequencer at the third edge after the reference returns, one edge after the search has started. The sequencer records EVENTS bit 3 whenever that flag is seen, in any state, but the case read EVENTS as soon as the state left TRACK, one edge too early.

## Fix

The case reads EVENTS three edges after the search starts. The RTL is unchanged: bit 3 is set at the third edge after the reference returns, which is what doc/registers.md describes.
