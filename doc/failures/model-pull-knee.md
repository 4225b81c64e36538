# The model's pull rounded off its knee at ff

The sampled model tabulated the pull as a cubic through the points near the lock point, crossfaded from 0.05 to 0.08 of a period into a smooth fit of three harmonics over the whole period. The pull deck in the loop's own conditions (`benches/pull.py`, whole deck at static codes with tspc_div's window) found the ff pull steep near the lock point and flat beyond it: +39 ps of shift at +48 ps of phase, +75 ps at +104.5 ps, then +108 ps at +213 ps (`signoff sim benches/long.toml pull --corner ff` at 4b2cc7e's deck with a span of 0.45, schematic). Three harmonics cannot turn that knee, and at +100 ps the smooth fit gave about 65 ps.

A 100 ps phase step lands the pulse just there, so the model's first correction at ff read 65.3 % where the transistors' phase-step deck gives 74.85 % (clean-clone run of f11e1d7). The summed residual then differed by 37 %, over the 20 % that model_agreement allows.

Fix: beyond the cubic's span the table runs on straight lines between the measured points, around the period (`model/loop.py`, PullCurve). With the same curve and the same transistor recovery the model's first correction at ff is 73.1 % and its summed residual 8 % above the transistors' (a script on that run's waveforms, not a bench run). The local cubic and its slope (beta) are unchanged. The model's pull extremes are now the largest measured shifts, while the lock range that the loop bench prints still comes from the smooth fit of `measure/pull.py`.
