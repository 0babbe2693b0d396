# Post-script inputs

## 1. wrdata layouts

The post scripts read the files that ngspice writes with `wrdata`. The layouts below were taken from ngspice 45 on this machine with the deck tests/cases/wrdata.sp, whose output files are the parser's test samples.

| Setting | Real vectors | Complex vectors |
|---|---|---|
| default | `x v1 x v2 ...` | `x re1 im1 x re2 im2 ...` |
| `wr_singlescale` | `x v1 v2 ...` | `x re1 im1 re2 im2 ...` |
| `wr_vecnames` | adds a first row of names | adds a first row of names |

A name row is accepted only as the first line and only when it starts with `time` or `frequency`, because names such as `v(b) - v(a)` contain spaces. Every repeated scale column must equal the first. A repeated time point keeps its last value, and a scale that runs backwards fails.

## 2. Files and figures

Each script reads its files from the folder given as its argument, or else from `$SIGNOFF_DIR`. It prints its figures only when every file has been read and checked, so a failure leaves a message on stderr, a non-zero exit and no figure.

| Script | Files | Vectors | Figures, in printed order |
|---|---|---|---|
| chain_post.py | chain_0.dat to chain_7.dat, chain_off.dat | one complex: (v(out_p) - v(out_n)) over the source EMF | step_ps x7, ripple_ps x8, isolation_db x8, gain_db x8, delay_ps x8 |
| pulse_post.py | pulse_0.dat to pulse_7.dat | one real: v(out_p) - v(out_n) | step_ps x7, arrival_ps x8 |
| ports_post.py | port_K_P_S_C.dat, K 0 to 7, P inp inn outp outn, S on off, C DAC code 1, 8 or 14 | one complex: port admittance I/V | dc_ff x32 (tap, then port), rshunt_kohm x64 and cport_ff x64 (tap, port, then on before off) |
| settle_post.py | settle.dat, settle_switch.txt | two real: input tone, differential output | time_ns |

ports_post.py prints for each port the worst of the three DAC codes: the largest change for dc_ff, and for rshunt_kohm the strongest negative conductance if there is one, else the lowest resistance. cport_ff is taken at code 8. chain_post.py also writes chain_table.csv in the same folder. settle_switch.txt holds the time of the tap change in seconds as one number, which a deck can write with `echo $&t_switch > settle_switch.txt`.

## 3. Definitions

- Group delay is -d(phase)/d(omega) of the unwrapped phase by central differences. A sweep whose phase moves by more than 90 degrees between points fails.
- The band is 3.1 to 4.8 GHz. Its edges are interpolated, and the mean of the group delay over the band is the trapezoidal mean.
- Isolation compares the on-tap transfer with the all-off transfer interpolated onto the same frequencies.
- The pulse arrival is the centroid of the squared envelope over the contiguous run around the peak where the envelope exceeds 10% of the peak. The envelope is the analytic signal on a 0.5 ps grid, with bins below 1 GHz removed.
- Where Re(Y) of a port is negative in the band, rshunt_kohm is 1/min Re(Y), the strongest negative conductance, and stderr says so.
- Settling uses rising crossings of the input tone (at its mean) and of the output (at its mean over the last 5 ns). The delay is taken against a least-squares fit of the tone's crossings and unwrapped across periods. The time is that of the first output crossing after the last one more than 1 ps from the final delay. A record that never settles gives the time to its end, with a note on stderr. A record whose mean delay over the last 5 ns differs by less than 5 ps from its mean over the 2 ns before the switch fails, because the tap never switched.

## 4. Rejected inputs

A file fails when it is missing or empty, holds a non-numeric field, a wrong column count, NaN or infinity, or too few points. A sweep fails when it does not cover 3.1 to 4.8 GHz and 4 GHz, or has fewer than 11 points in the band. The cheap physical checks reject a chain delay at 4 GHz outside 0 to 5 ns, a chain gain above 20 dB, a port admittance above 10 S, a pulse peak under 1e-4 V or over 10 V, a pulse cut by either end of its record, a time step above 12.5 ps under the pulse or in the settling record, and an input tone whose crossings do not fit a steady period.
