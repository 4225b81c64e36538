# Pulse width doubled by a tapped five-stage chain

We first split the width delay into two equal halves of two stages (minimum, then l=0.28) with a closing inverter, and tapped the strobe between the halves. The pull bench (`signoff sim signoff/oshen_tick.toml pull --corner tt`, schematic) measured a 750 ps pulse, and the strobe sat 103 ps after the pulse's centre. The l=0.28 stage ahead of the tap drove the strobe gate's NAND input as well as the next stage, and the two extra stages added their own delay on top.

The chain is now three stages, and the strobe is launched from the first stage's falling edge through a copy of the pulse gate and splitter that reproduces the pulse's end. The pulse's end and the strobe then share every gate but the last two chain stages. A private pulse_gen bench (ref_buffer, pulse_gen and the clock ldo, schematic) gave these figures with three equal stages of l=0.2, and with the first stage made twice as strong to move the strobe ahead of the centre.

| corner | width, equal stages (ps) | strobe less centre (ps) | width, strong first stage (ps) | strobe less centre (ps) |
|---|---|---|---|---|
| tt | 364.5 | -76.3 | 299.8 | -99.2 |
| ss | 395.7 | -74.0 | 312.8 | -102.5 |
| ff | 329.1 | -72.4 | 277.8 | -90.4 |

The strobe follows the centre within 4 ps over corners with equal stages and within 12 ps with the strong first stage.
