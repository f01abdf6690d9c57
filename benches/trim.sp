hulref static: whole circuit at static pins, for the trim search, its sweeps and the model fit
.options klu
Vdd vdd 0 {vdd}
Vclk clk 0 0
Vtrim0 trim0 0 0
Vtrim1 trim1 0 0
Vtrim2 trim2 0 0
Vtrim3 trim3 0 0
Vtrim4 trim4 0 0
Vrange range_sel 0 0
Ven en 0 0
Vclkdiv clkdiv 0 0

xdut vdd 0 clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref hulref
Cload vref 0 100p
.end
