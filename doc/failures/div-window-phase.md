# Window and restart capture centred on the wrong side of the strobe

The first strobe-launched divider ran in the divider bench (`benches/divider.py`, ring locked at the null with static codes, band 14 and code 705, seven align requests in one transient) at tt on the schematic. Every request gave one restart and all seven landed on the same ring edge (spread 2.5 ps), but the window and the restart capture had far less than the quarter period (312 ps at N = 16) that they were meant to keep:

| Figure | tt |
|---|---|
| strobe, less the counted clk edge | -332 ps |
| pulse centre, less the counted clk edge | -307 ps |
| window margin | 25 ps |
| capture margin | 187 ps |

That window ran from the falling clk edge before the counted edge to the falling edge after it, and the capture clock was the falling clk edge through three inverters. Both were centred for a strobe about 0.1 to 0.3 ns after the counted clk edge, because the strobe was expected near the peak of stage 1's output, shortly after the clk edge.

The waveforms put the pulse centre only 110 ps after stage 1's rising zero crossing, and d2s takes 417 ps from that crossing to the clk edge. The strobe therefore comes about 0.3 ns before the clk edge of the ring edge under it, close to the middle of the half period after a falling clk edge.

We moved both by about half a clk period:

- The window flop now runs on the rising clk edge and loads the entry into state 100 during the last prescaler cycle, so the window spans the clk period that ends on the counted edge, delayed by one flop.
- The capture is back on clkb, one inverter after the falling clk edge, and two inverters with l = 0.3 follow the launch flop.

With only those changes the window margin at ff was 369 ps. The strobe moves later against clk at ff, where d2s is fast, and earlier at ss, while the window moves with the flop delay the other way. Two small inverters ahead of the window driver now delay the window by about 90 ps, which centres it between the two corners. The divider bench (`benches/divider.py` under `signoff sim`, schematic, 80 time steps a ring period) then gave:

| Figure | tt | ss | ff |
|---|---|---|---|
| null (band, code) | 14, 705 | 29, 476 | 6, 794 |
| strobe stand-in, less the counted clk edge | -347 ps | -447 ps | -234 ps |
| pulse centre, less the counted clk edge | -322 ps | -406 ps | -220 ps |
| window margin | 613 ps | 495 ps | 446 ps |
| capture margin | 520 ps | 463 ps | 613 ps |
| landing spread over seven requests | 2.2 ps | 2.1 ps | 0.6 ps |
| strobe offsets that keep a quarter period | -554 to -46 ps | -598 to +15 ps | -535 to -100 ps |

The last row is the range of strobe offsets for which both margins still hold a quarter period (312 ps at N = 16), so a strobe that lands elsewhere can be checked without a new run.
