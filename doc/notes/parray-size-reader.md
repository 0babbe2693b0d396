# parray: conditional sizes the layout check could not read

The leg widths of parray_dn were written as conditionals, such as (rnom < 300 ? 5.73 : 1.41). ngspice takes them, but the layout check works out every size itself and stopped on the first one ("cannot work out the size ... it needs plain arithmetic"), so the drawn bias could not be compared with its schematic at all.

Each comparison is now a step, min(1, max(0, ceil(x))), which is 1 for x above zero and 0 otherwise. Every width and length evaluates exactly as before for rnom from 18 to 5000 ohm with both the default and the far-end gbase and gstep, and an operating point of the three arrays in use (100, 2640 and 3900 ohm) gave the same node voltages to all printed digits.
