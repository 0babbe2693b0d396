# tap_array: forward and return nodes out of balance

The node capacitors were sized from estimated tap ports, 30 fF at the input and 11 fF at the output. The model's line fit at tt finds 88.3 fF on the forward nodes and 80.6 fF on the return nodes against 85 fF, so the lines run at 98.8 and 103.3 ohm and the return far end reflects -1.4% even with an exact 100 ohm termination. At tt the steps still meet the row (15.9 to 18.1 ps), and the model carries the echo. The MIM shares cf and cr in tap_array should move by about -3 and +4 fF once the extracted ports are known, together with the controller's MIM shares for the far-end table.

The shares were later set from the extracted array (see "tap_array: line nodes heavier than the section on the extracted array").
