* hulref: chopper-stabilised bandgap reference, 1.2 V or 2.4 V buffered
.subckt hulref vdd vss clk en clkdiv trim0 trim1 trim2 trim3 trim4 range_sel vref

xphase vdd vss clk en clkdiv ph1 ph2 sw swb hulref_phase
xcore vss top trim_hi trim_lo tail d1 d2 ph1 ph2 hulref_core
xtrim vdd vss trim_hi trim_lo trim0 trim1 trim2 trim3 trim4 vtrim hulref_trim
xota vdd vss tail d1 d2 sw swb gate vbp vbpc vbn vbnc hulref_ota
xbias vdd vss en gate top vbp vbpc vbn vbnc sense hulref_bias
xstart vdd vss en sense gate vbn hulref_startup
xbuf vdd vss en vtrim fb vref vbp range_sel hulref_buffer
xrange vdd vss vref fb range_sel hulref_range

.ends hulref
