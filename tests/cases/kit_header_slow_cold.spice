* slow_cold: ss, 1.7 V, -20 C
.param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1
.include PDK/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include PDK/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include PDK/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include PDK/sky130A/libs.tech/combined/continuous/models_global.spice
.include PDK/sky130A/libs.tech/combined/continuous/models_fet.spice
.include PDK/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include PDK/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include PDK/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include PDK/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include PDK/sky130A/libs.tech/combined/corners/ss.spice
.include PDK/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include PDK/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include PDK/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp -20
.param vdd=1.7
