* RC leaf cells
.subckt rc_filter in out
R1 in out 10k
C1 out 0 1n
.ends rc_filter

.subckt rc_load vdd
R1 vdd 0 33k
.ends rc_load
