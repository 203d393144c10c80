* coil: lumped model of the off-core centre-tapped coil

.subckt coil end_p end_n ctap l=2.7n f0=3.432g q=10
.param rhalf = {2*3.141592653589793*f0*l/2/q}

* Each half carries L/2 and the series loss that gives a Q of q at f0.
lhalf_p end_p mid_p {l/2}
rhalf_p mid_p ctap {rhalf}
lhalf_n end_n mid_n {l/2}
rhalf_n mid_n ctap {rhalf}
.ends coil
