| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| delay_step | at least 15, at most 19 | 10.959 | ps | slow_cold_fast_rc | 10.959 | 19.306 | missed on the schematic |
| delay_ripple | at most 5 | 3.076 | ps | slow_cold_fast_rc | 0.78856 | 3.076 | met on the schematic |
| isolation | at least 35 |  | dB |  |  |  | not measured |
