hulref model: buffer and range divider alone, driven by an ideal VTRIM
Vdd vdd 0 {vdd}
Vtrim vtrim 0 1.2
* vdd - vbp, set by the bench from the whole circuit at the same corner
Vbias vdd vbp 1.0
Vrange range_sel 0 0
Ven en 0 {vdd}

xbuf vdd 0 en vtrim fb vref vbp range_sel hulref_buffer
xrange vdd 0 vref fb range_sel hulref_range
Cload vref 0 100p
.end
