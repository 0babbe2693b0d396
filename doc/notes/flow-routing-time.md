# flow: routing time of the code tables

The first pass of trim_ctrl through the stock flow used 40% core utilisation and no cell padding. Detailed routing took 525 to 578 s of a 650 to 705 s run with four threads on a loaded host, and started from 1414 violations, 922 of them met1 shorts, which took five iterations to clear. Most of the 1800 cells are small NAND and AOI gates of the two 1024-word far-end code tables, placed edge to edge, so their met1 pin access collides.

The floorplan now uses 35% utilisation with two sites of padding in global placement and one in detailed placement. The router starts from about 1060 violations, reaches zero after four iterations, and the whole flow takes about 355 s. Two other variants, run side by side, gave no clear gain: padding of two sites in both placers (344 s), and the same padding with a met1 and met2 routing adjustment of 0.5 and 0.4 (325 s). Lower utilisation alone (30%, density 0.5) and the routing adjustment alone did not help, at 894 and 851 s with two threads.

The tables first stopped synthesis, because each 1024 x 5 ROM of 5120 bits exceeds the flow's default memory limit of 4096 bits. SYNTH_MEMORY_MAX_BITS is raised to 16384, and both tables map to logic.
