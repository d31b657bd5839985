* run at ss, 0.665 V, 100 C
.param cscale=1.15
.param wscale=1.0
.param gbps=16
