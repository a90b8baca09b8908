* furrow_amp chopper, four NMOS switches
* Every node that it switches sits between 0.6 and 1.2 V, so NMOS alone conducts well there with its
* gate at vdd, and the body goes to vss like every other NMOS.
.subckt furrow_chopper a b ya yb s1 s2 vss w=10u l=0.45u ng=2

* straight in phase 1
XS1A a s1 ya vss sg13_hv_nmos w={w} l={l} ng={ng}
XS1B b s1 yb vss sg13_hv_nmos w={w} l={l} ng={ng}

* crossed in phase 2
XS2A a s2 yb vss sg13_hv_nmos w={w} l={l} ng={ng}
XS2B b s2 ya vss sg13_hv_nmos w={w} l={l} ng={ng}
.ends furrow_chopper
