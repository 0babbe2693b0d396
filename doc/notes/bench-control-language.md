# Benches: ngspice control-language traps

Three traps cost runs while the benches were written. A vector made with let belongs to the plot that was current, so after the next analysis it can no longer be read: the chain bench first enabled no tap at all and its search ran on an empty circuit. Codes and levels are now kept in set variables. A file name such as chain_$k.dat reads as the variable k.dat; the braces in chain_{$k}.dat separate it. A shell command with a redirection inside .control gives an empty file, because ngspice takes the redirection for itself; the benches write such files with echo.
