* On-chip coil, pi model with Q at its working frequency. Substrate shunts are to ground.
.subckt coil a b l=1n f=3.2e9 q=10 csub=30f rsub=300 cw=0
lser a mid {l}
rser mid b {6.283185307*f*l/q}
cwind a b {cw}  $ winding and underpass
csa a sa {csub}
rsa sa 0 {rsub}
csb b sb {csub}
rsb sb 0 {rsub}
.ends coil
