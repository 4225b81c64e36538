# ldo: no phase margin at light load

The private loop-gain AC run (schematic, divider top broken with a series source) gave 56 to 58 degrees at 3 mA, but at a 20 uA load the margin was 0.7 degrees at tt and -6 degrees at ff, and with no external load the loop was unstable at every corner. The clock-path instance sees a digital load whose static current can be near zero.

The pass device's gate is driven from 1/gm of its mirror diode, so the gate pole scales with the load current and drops below 1 MHz with no load. The crossover then falls into the region between the output pole and the amplifier's zero, where the phase is already near -180 degrees.

A 120 uA bleed mirrored from the bias now keeps the pass device conducting, and the zero capacitor went from 5 to 10 pF (zero near 500 kHz). With no external load the same run gives 48 degrees at tt, 51 at ss and 47 at ff, and the 3 mA figures are unchanged. The bleed raises the ground current at full load from about 0.45 to about 0.59 mA.

The ldo bench now measures the loop gain at every corner in every sign-off run. It opens the fast loop at the amplifier's feedback gate, which sees vfb through 1 GH and the test signal through 1 F, and leaves the trim loop closed (ldo.unity_mhz, ldo.phase_margin_deg and, with the bleed alone as load, ldo.phase_margin_bleed_deg). The project holds both margins at 45 degrees or more. On the design above (`signoff sim signoff/oshen_tick.toml ldo --corner C` with the bench of 61be214, schematic) it read 56.2, 58.3 and 55.0 degrees at 3 mA and 49.2, 53.4 and 47.2 degrees with the bleed alone at tt, ss and ff, the unity-gain frequency at 3 mA being 28.2, 22.1 and 35.0 MHz.
