* Stand-in top level: VREF from the trim code, range, clock phase, supply and temperature
.subckt standin_ref vdd vss vref clk trim0 trim1 trim2 trim3 trim4 range_sel
Xcore vss standin_core
Xstart vdd vss clk standin_start
Bcode code vss V = (v(trim0) + 2*v(trim1) + 4*v(trim2) + 8*v(trim3) + 16*v(trim4)) / v(vdd)
Bvtrim vtrim vss V = 0.777 + (1 + 0.001968*(v(code) - 16)) * ptat16
+ - 2e-6*(temper - 27)*(temper - 27) + 1e-3*(v(vdd) - 3.3)
+ + 1e-3*(2*v(clk)/v(vdd) - 1)
Bvref vref vss V = v(vtrim) * (1 + v(range_sel)/v(vdd))
.ends standin_ref
