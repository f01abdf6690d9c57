* model stand-in: buffer alone
Vdd vdd 0 {vdd}
Vtrim vtrim 0 1.2
Vbias vdd vbp 1.0
Vrange range_sel 0 0
Ven en 0 0
xbuf vdd 0 vtrim vbp range_sel vref standin_buffer
.end
