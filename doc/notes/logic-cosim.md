# trim_cosim in d_cosim

## 1. Clock counted twice

In the first smoke run the controller stepped twice per 20 ns clock period, and cal_clk reached only 0.89 V in pulses about 100 ps wide. The adc_bridge had in_low = 0.6 V and in_high = 1.2 V, and it sends x while its input lies between the two. Verilog counts both 0 to x and x to 1 as rising edges, so every clock edge arrived twice. The smoke deck now uses one threshold (in_low = in_high = 0.9 V), and trim_cosim takes only a clean 1 as clock high, so a bench with a wider band still works. The smoke deck gives the same codes with either bridge setting.

## 2. Ports wider than 32 bits

The Icarus shim holds each port in one 32-bit word. A test module with a 40-bit output gave all zeros, including its initial value, and no error. trim_cosim therefore has one input vector and three output vectors (dout_code, dout_dac and dout_stat, at most 32 bits each). The shim takes ports in declaration order and bits MSB first, which the smoke deck confirms.

## 3. Path of the compiled model

ngspice lowers the case of the sim_args path before the shim opens it, and a plain deck does not expand $ROOT. The top cell therefore reads cosim/trim_cosim.vvp relative to the simulator's working folder, and the trim bench links that folder to the project's build/cosim with a shell command in .control before its first analysis, which is early enough because d_cosim opens the file when the analysis starts. The path then holds no capitals whatever the clone's location. The smoke deck runs from the root and uses the relative path build/cosim/trim_cosim.vvp.

## 4. Missing model file

When the .vvp file is missing, ngspice prints only a warning about mismatched input and output counts and runs with every output at 0. The smoke deck then reports cosim_mismatches = 14. One such run also stopped without using CPU and had to be killed. That did not happen again in two reruns.
