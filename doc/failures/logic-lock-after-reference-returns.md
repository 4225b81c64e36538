# lock high again after the reference returns

The reference watchdog in the div4 domain pulls `lock` low when the reference has been missing for 8N div4 cycles, and the port was `lock_flag & ~ref_missing`. The closed-loop logic bench stopped the reference while locked and saw `lock` rise again 18.6 ns after the first returning edge, before any search had started.

## Cause

`ref_missing` clears a few div4 edges after the watchdog sees the reference toggle again. The reference domain only clears `lock_flag` two edges after the return, when the synchronised flag (or a slip) reaches it. For those two cycles both terms of the AND released `lock`.

## Fix

A hold flop in the div4 domain (`lock_block`) sets with `ref_missing` and stays set while the div4 domain still sees `lock_flag` high through a two-flop synchroniser. `lock` is `lock_flag & ~lock_block`, so it stays low from the watchdog's detection until the reference domain has cleared its flag. The twin is unchanged, because it models `lock_flag` and not the port.
