# Re-alignment landed one ring edge early

The static-code deck of the loop bench (`benches/loop.py --strobe`: every block on transistors, codes at the band table's null, injection on, one align request), started by hand without signoff's ngspice start-up file, locked the ring, but the divider's terminal count came 957 ps before the strobe, with a spread of 0.7 ps over nine reference cycles (tt, schematic). The counted edge was the ring edge one period before the one under the pulse.

The request leaves the logic about 0.8 ns after the reference edge at tt, and the retimer in tspc_div takes it on the first falling clk edge after that. At tt that falling edge came 0.92 ns after the reference edge, only about 100 ps after the request, and it is the falling edge that precedes the locked rising edge. The restart then counts from the edge before the locked one.

Six inverters in front of the retimer first moved the capture by half a ring period at tt, but the request moves by about 0.86 ns between the logic's fast and slow timing, so they were removed, and align now only arms the retimer while the next strobe edge launches the restart.
