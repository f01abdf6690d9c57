* Stand-in top level for the model bench. VTRIM has one term that the model lacks: a supply
* slope that grows away from 27 C, 0.3 mV at -40 C between 3.3 and 3.0 or 3.6 V.
.subckt standin_hulref vdd vss clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref
Xcore vss emitter base standin_core
Bcode code vss V = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)) / v(vdd)
Bvtrim vtrim vss V = v(emitter) + (7.44 + 0.0146*(v(code) - 16))*(v(base) - 0.7) + 1.5e-4*(v(vdd) - 3.3)
+ + 1e-3*(v(vdd) - 3.3)*(temper - 27)/67 + 1e-3*(2*v(clk)/v(vdd) - 1)
Bvbp vbp vss V = v(vdd) - 1.2
Xbuf vdd vss vtrim vbp range_sel vref standin_buffer
.ends standin_hulref
