# Jitter at ss: a larger input pair in the ring's regulator

The jitter estimate at ss is 9.72 ps against 8 ps (model bench at 590f3b0, schematic, N = 16). The regulator's line there is 5.03 ps against 1.84 ps at tt, because the ring's rate per volt of VREG with the bias following is 0.42 /V at ss and 0.15 /V at tt. The model bench now lists the regulator group's largest devices beside the bias group's. At ss (`signoff sim signoff/oshen_tick.toml model --corner ss`, schematic) they are the error amplifier's input pair (xm1, xm2, 2.03 ps each), its NMOS mirror (xn1, xn2, 1.50 and 1.44 ps), the divider's top resistor (xr1, 1.47 ps), the trim amplifier's pair (xms1, xms2, 1.25 and 1.19 ps) and xriso (1.23 ps). No single device carries the line.

## Trial

The input pair went from w 8 l 1 to w 16 l 2 (four times the area at the same W/L), and in a first step the NMOS mirror from w 4 l 1 to w 8 l 2 as well. The ldo bench's loop gain (`signoff sim signoff/oshen_tick.toml ldo --corner C`, schematic) gave:

| ldo | phase margin at 3 mA, tt, ss, ff (deg) | with the bleed alone (deg) | lowest of 10 mismatch samples at ff, 3 mA (deg) |
|---|---|---|---|
| as built | 56.2, 58.3, 55.0 | 49.2, 53.4, 47.2 | |
| pair and mirror at 4x area | 47.7, 50.6, 46.5 | 47.9, 52.3, 46.0 | 44.5 |
| pair alone at 4x area | 51.8, not run, 50.5 | 48.6, not run, 46.6 | 48.5 |

With the pair alone the model bench at ss read 9.65 ps (regulator 4.98 ps), and the pair's share fell only from 2.03 to 1.90 ps. The pair runs at 10 uA near weak inversion, so its noise is thermal and follows its gm, not its area. The change was not kept, since it cost 4.4 degrees of margin at tt for 0.07 ps.

## What would move it

A pair at four times the current halves its thermal noise and that of the mirror as input-referred, which by the shares above brings the regulator to about 4.1 ps and ss to about 9.2 ps. The bias's line (7.22 ps, led by the swing reference's sink xmsw at 3.98 ps, the vbn diode xmn0 at 2.63 ps and the reference mirror xmr1 at 1.92 ps) has to come down as well to reach 8 ps at ss. Those devices set the ring's DC operating point, so changing them moves the band tables and everything built on them.
