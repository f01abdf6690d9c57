* RC top level
.subckt rc_top vdd in out
X1 in out rc_filter
X2 vdd rc_load
.ends rc_top
