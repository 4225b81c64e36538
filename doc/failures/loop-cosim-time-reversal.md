# d_cosim stopped on a time reversal at a coarse step

The regulator restart deck (`benches/loop.py --restart`, tt, schematic, blocks as they stood during the detector's redesign) was first run at 50 steps a ring cycle to save time. ngspice stopped with 'Error: time reversal (7e-08->6.999386729e-08) in Icarus Shim VPI!' at 70 ns and again at 90 ns, both times on a register write from the bus source, and then reported 'XSPICE time is behind vtime'.

The analog solver rejected a step that crossed the bus event and backed up by about 6 ps, but the Icarus instance behind d_cosim had already advanced to the event and cannot go back. The loop deck at 200 steps a ring cycle (6.25 ps at 800 MHz) never showed it in its runs.

The restart deck now uses the loop deck's 200 steps a ring cycle. Any deck with the logic in d_cosim keeps that step.
