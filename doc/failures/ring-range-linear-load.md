# Ring range narrowed by the linear load

With the first segmented low-threshold load (0.4 um a unit, base tail and base load at 19 units, MIM capacitors at 5 um, commit d61f1a1 with ring_bias's replica as a delay_cell instance merged), the ring bench (`make ring CORNER=C`, schematic) gave 435.7 to 1066.5 MHz at tt, 313.4 to 784.1 MHz at ss and 594.4 to 1442.4 MHz at ff. range_high was missed at ss (784.1 against 800 MHz) and range_low at ff had 1 % of margin (594.4 against 600 MHz).

Each corner's span from band 0 at code 0 to band 31 at code 1023 had narrowed, from 2.79 to 2.45 times at tt, 2.59 to 2.50 at ss and 2.93 to 2.43 at ff against the older cell (the sign-off run of e2adf19). The ring's swing grows with the band in every run (0.405 to 0.495 V at tt, 0.424 to 0.509 V at ss), so the top band gains less than its current. The ratio of ss's top to ff's bottom then fell to 1.32, under the 800 / 600 that the two rows need together, so no capacitor value alone could meet both.

The base tail and the base load went from 19 to 16 units, which lowers the bottom of every band more than its top, and the four MIM capacitors from 5 x 5 to 4.2 x 4.2 um, which raises the whole range. At 18b0abf the same bench gave 312.9 to 839.5 MHz at ss and 585.1 to 1521.4 MHz at ff. The swing's growth with the band is set by the replica and its swing reference in ring_bias, outside the cell.
