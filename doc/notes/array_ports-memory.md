# array_ports: run killed for memory

The bench kept every node of the extracted array in each of its 65 analyses and reached 2.8 GB. With the other corners and other benches running beside it, the fast_hot run was killed twice by the kernel's out-of-memory handler (ngspice exit code -9).

The deck now saves only vdd, the port voltages and the ammeter currents, and destroys each pair of plots once their capacitances are read. A run peaks at 0.7 GB and gives the same figure (1.2442 fF at tt on the layout of the time).
