# Tracking bandwidth spread by band

With one final-gear step (GAIN 4, 16 units or 1/8 LSB) the model's tracking bandwidth spanned 206 to 673 kHz over N and corner at the plan's 4.1 ps of timing noise, and 153 to 459 kHz at 6 ps, against 240 to 360 kHz (`lock.track_bandwidth` on the committed plant files at f8e64ff).

## Cause

tail_dac's current is a fixed amount, so its step is a smaller share of frequency at a higher band: 0.0029 % a code where N = 16 settles at ss (band 31) against 0.0093 % at ff, N = 13 (band 3). The pull's slope at the detector's zero also differs by corner (0.47 to 0.50 at ss, 0.71 to 0.76 at tt and 0.53 at ff), and the bandwidth goes as the step over the slope.

## Fix

The final gear takes its step from a table of the band in use (RTL `band_step`, twin `FINAL_STEP`), scaled by GAIN. The corners land in different bands (ff in bands 1 to 8, tt in 7 to 16 and ss in 16 to 31 for 600 to 800 MHz), so each entry serves the pull slope of the corner that uses it. `python3 -m model.sizing --table` sizes every entry from the band ends that the ring bench printed at the three corners (clean-clone sign-off run of f8e64ff, kept in tests/cases/logic/ring_bands_*.txt) and the pull slope of the committed plant files: each band that reaches N x 50 MHz at a corner gets the step for 300 kHz at 6 ps there, a band reached at two corners gets the geometric middle, and the others are interpolated.

Two bands are shared. Band 7 holds tt at N = 12 and ff at N = 16 (steps of 18.5 and 13.7 units, 1.35 times apart), and band 16 holds tt at N = 16 and ss at N = 12 (28.0 and 19.5 units, 1.44 times apart). Both fit the 1.5 that 240 to 360 kHz allows, band 16 with little to spare: tt at N = 16 reads 243 kHz on the committed plant. The ring bench drives its codes from 1.8 V through 1 kOhm and runs about 1.2 % faster at tt than with the logic's kit inverters on VREG (band 16 at codes 0, 458 and 1023: 791.0, 809.6 and 831.2 MHz against 781.7, 800.3 and 822.1 MHz, on the design of that time), which moves where N x 50 MHz falls in a band by under half a band step and the step in % by about 1 %. A DAC whose LSB is a fixed share of the band's current would remove the band term at its root but not the corner's slope, and it is a circuit change.
