* stand-in header: supply and a ring of known period
.param vdd=1.8
.param stub_period=2n
.param stub_chirp=0
