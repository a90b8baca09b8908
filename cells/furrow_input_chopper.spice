* furrow_amp input chopper, balanced with dummy switches on both sides of each switch
* Each switch's channel charge splits at turn-off by the impedance on each side, and the share that
* lands on a pair gate is carried to the other input at the next phase. Dummies with both ends on
* one node carry no DC, but when they turn on as their switch turns off they take up its charge and
* hold both of its nodes near still, so that the split no longer follows the source impedance.
.subckt furrow_input_chopper a b ya yb s1 s2 vdd vss

* buffers from each phase to its switches' gates
* The dummies need an edge that leads the switches', and p2 comes a whole gap late, so we make the
* switches' gate drive and its inverse here from the same phase.
* The first stage is small, so that the clock generator's phase lines see little load.
XB1P buffer1 s1 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
XB1N buffer1 s1 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
XB2P buffer2 s2 vdd vdd sg13_hv_pmos w=4u l=0.45u ng=1
XB2N buffer2 s2 vss vss sg13_hv_nmos w=2u l=0.45u ng=1
* The second stage drives two switches, 108 um of gate, with the clock generator's driver sizes.
XD1P switch1 buffer1 vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2
XD1N switch1 buffer1 vss vss sg13_hv_nmos w=8u l=0.45u ng=2
XD2P switch2 buffer2 vdd vdd sg13_hv_pmos w=16u l=0.45u ng=2
XD2N switch2 buffer2 vss vss sg13_hv_nmos w=8u l=0.45u ng=2

* inverse of each phase for its switches' dummies
* One stage from the phase against the switches' two. Its strength sets how the dummies' turn-on
* lines up with the switches' turn-off, and the input current is steep in it, about 3 nA a um with
* the 1 kohm source. The drawn core's gate lines move the timing as much, so we set it on the
* extracted core: 8.5 um read -2.6 to 0 nA over the corners and 8.9 um reads -1.3 to +1.0 nA.
XI1P dummy1 s1 vdd vdd sg13_hv_pmos w=8.9u l=0.45u ng=1
XI1N dummy1 s1 vss vss sg13_hv_nmos w=4.45u l=0.45u ng=1 ; half the PMOS, as in the other gates
XI2P dummy2 s2 vdd vdd sg13_hv_pmos w=8.9u l=0.45u ng=1
XI2N dummy2 s2 vss vss sg13_hv_nmos w=4.45u l=0.45u ng=1 ; as phase 1

* switches, straight in phase 1 and crossed in phase 2
* 54 um gives 85 ohm a switch at ss_hot and vcm = 1.2 V, the kit's series resistance included, so
* the two in the input path add 1.95 nV/rtHz against 2 (design review C4). Six fingers of 9 um.
XS1A a switch1 ya vss sg13_hv_nmos w=54u l=0.45u ng=6
XS1B b switch1 yb vss sg13_hv_nmos w=54u l=0.45u ng=6
XS2A a switch2 yb vss sg13_hv_nmos w=54u l=0.45u ng=6
XS2B b switch2 ya vss sg13_hv_nmos w=54u l=0.45u ng=6

* dummies on the input side, one for each switch
* 40 um, three quarters of the switch and not half: the dummy turns on a little after its switch
* turns off, and the wider dummy takes up more of the charge in the time left. It moved the 1 kohm
* current by about 2 nA towards zero against 27 um, and 54 um gave little more.
XMS1A a dummy1 a vss sg13_hv_nmos w=40u l=0.45u ng=4
XMS1B b dummy1 b vss sg13_hv_nmos w=40u l=0.45u ng=4
XMS2A a dummy2 a vss sg13_hv_nmos w=40u l=0.45u ng=4
XMS2B b dummy2 b vss sg13_hv_nmos w=40u l=0.45u ng=4

* dummies on the pair's gates, half a switch, as its 9 um fingers
* Both switches of a phase release their charge onto the two gates at once, and the pair's tail
* follows the gates, so the gates move together by about 0.4 V without these.
XMG1A ya dummy1 ya vss sg13_hv_nmos w=27u l=0.45u ng=3
XMG1B yb dummy1 yb vss sg13_hv_nmos w=27u l=0.45u ng=3
XMG2A yb dummy2 yb vss sg13_hv_nmos w=27u l=0.45u ng=3
XMG2B ya dummy2 ya vss sg13_hv_nmos w=27u l=0.45u ng=3
.ends furrow_input_chopper
