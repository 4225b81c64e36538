# The logic image was not found from a folder with capitals

Loop decks run from a clone under a folder whose name held a capital letter all failed after the whole transistor run: ngspice folds a `.model` line to lower case, so d_cosim's `sim_args` named a path that did not exist, and its log said 'Unable to open input file' for logic.vvp. The deck still ran to the end with the logic's outputs at their initial levels, and the bench's failure check caught the message, so no figure was printed.

Fix: the logic image is built into the run folder, where every deck runs, and d_cosim is given its bare file name.
