* Stand-in leaf cells for the trim bench, no kit devices
.subckt standin_core vss
Ve2 e2 vss 0.6
Bdv b e2 V = core_dv * (1 + core_ptat * ((temper + 273.15) / 300.15 - 1))
.ends standin_core
