# ports: DAC codes and sweep memory

The ports bench ran every DAC at code 8 alone, although the tail current of each tap moves with its code and the port capacitance and conductance move with it. It now runs codes 1, 8 and 14 in turn, and tools/ports_post.py prints for each port the worst of the three: the largest on-off capacitance change, and the strongest negative conductance or else the lowest shunt resistance.

The first run at three codes was stopped by signoff's time limit after 300 s. ngspice kept the plot of every AC sweep with every node, and after about 150 of the 192 sweeps it held 4.7 GB and warned that it was near its data limit. The deck now drops each sweep's plot once its file is written, and the bench takes 74 s at tt and 38 s at slow_hot.

The table below gives the worst figure at each code (schematic, signoff sim at one corner).

| Corner | Figure | Code 1 | Code 8 | Code 14 |
|---|---|---|---|---|
| tt | dc_ff, largest | 2.38 | 2.57 | 2.73 |
| tt | rshunt_kohm, lowest | 18.3 | 15.5 | 13.8 |
| slow_hot | dc_ff, largest | 2.08 | 2.32 | 2.49 |
| slow_hot | rshunt_kohm, lowest | -1376 | 23.7 | 21.2 |

The capacitance change grows with the tail current and stays under 4 fF. At slow_hot the output port outp of tap 7, on, shows a small negative conductance (1/R of -1/1376 kohm) at code 1 only, so port_shunt_resistance still misses there.
