* Stand-in cells for the model bench, no kit devices. VBE1 and dVBE follow the model's law exactly.
.subckt standin_core vss emitter base
Ba a vss V = 1.1 - 0.33*(temper + 273.15)/300.15 - 0.13*(temper + 273.15)/300.15*ln((temper + 273.15)/300.15)
Be2 e2 vss V = 0.7
Bdv b e2 V = core_scale*(0.002 + 0.056*(temper + 273.15)/300.15 + 0.006*(temper + 273.15)/300.15*ln((temper + 273.15)/300.15))
Vemitter emitter a 0
Vbase base b 0
.ends standin_core

.subckt standin_buffer vdd vss inp vbp range_sel out
Bout out vss V = (1.0001 + 0.9997*v(range_sel)/v(vdd)) * (v(inp) + 50e-6)
.ends standin_buffer
