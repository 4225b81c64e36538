# Bias: the DAC's path through vbp slowed to 20 cycles at ss with the segmented loads

With the segmented low-threshold loads in the cell and the bias at 34 pF on vbp, the ring bench at ss (`signoff sim signoff/oshen_tick.toml ring --corner ss`, schematic) fitted the DAC's step through vbp with a time constant of 21.1 reference cycles at band 30, against 2.9 to 3.3 cycles with the older cell. The model bench at ss then found no lock flag at any N (lock_us 999), and at tt the flag came at 16.24 us (time constant 4.4 cycles).

## Cause

The replica loop's crossover is the amplifier's transconductance times the replica's gain from vbp to y, over vbp's capacitance. The segmented loads run with about 0.8 V of overdrive, so the ring's rate per volt of vbp fell from about -9.6 to -1.3 /V at ss, and the replica's gain from vbp to y fell with it. The 34 pF had been sized against the older, steeper load, so with the new load the loop crossed over several times lower and the DAC, which reaches the ring only through vbp, followed it. The amplifier's NMOS mirror (w 8 l 4 at 44 uA, about 0.4 V of vdsat) also sat in triode with vbp near 0.2 V at the top bands.

## Fix

The NMOS mirror is w 64 l 2 (vdsat near 0.1 V), and vbp's capacitor is 11 pF. Ring bench at ss on the same cell: the mirror alone gave 19.6 cycles, the mirror and 11 pF 4.28 cycles with 0.81 cycles of delay, and vbp's band step overshoots 4.0 % and settles within 7 cycles.
