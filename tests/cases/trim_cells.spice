* Stand-in leaf cells for the trim bench, no kit devices
.subckt standin_core vss
Ve2 e2 vss 0.6
Bdv b e2 V = core_dv * (1 + core_ptat * ((temper + 273.15) / 300.15 - 1))
.ends standin_core

.subckt standin_start vdd vss clk
Bkick kick vss V = 0.1 + 0.001*(27 - temper) + 0.01*v(clk)/v(vdd) + 0.02*(v(vdd) - 3.3)
.ends standin_start
