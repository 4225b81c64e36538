# Detector offset outside 20 ps at ff

With the detector on stage 1 and the strobe launched from the width delay, the pull bench gave these offsets (decision flip less lock point, schematic). The ss figure is from a private copy of the bench with the same deck and measurement.

| corner | offset (ps) | lock point after the crossing of o1p - o1n (ps) |
|---|---|---|
| tt | -10.4 | 14.7 |
| ss | -24.5 | 24.5 |
| ff | -38.1 | about 38 |

Two things moved it. The lock point moves later against the pulse's centre from tt to ff, and the strobe tracks the centre, not the lock point. The strobe also lagged the pulse, because its node carried the detector's clock gates (about 6 um of gate and 3 fF of wire more than the injection gate that the pulse driver sees).

We first made the sense amplifier faster (input pair w=6 l=0.15 of the same area, tail w=8), which gave -2.7 ps at tt but -31.1 ps at ss (private copy, band table null held from the earlier run), and we went back to the first sizes. pulse and pulse_b now carry the same extra load as the strobe, so the two drivers match. The pull bench then gives -1.8 ps at tt, -19.2 ps at ss and -16.6 ps at ff, all within 20 ps but with little margin at ss.
