* differential tank coil
* Pi model of a symmetric 1 nH coil on the top metal, Q = 11 at 5.1 GHz and
* 27 C measured across p and n with both substrate branches in place. The
* centre tap is the physical midpoint of the winding.
.subckt coil p n tap

* series branch, two coupled halves
* Each half is 0.3125 nH with k = 0.6, so p to n is 1 nH and sets the band
* centre near 5.1 GHz with about 1.9 pF a side. The tap sees the two halves in
* parallel, about 63 pH, so a common-mode current reaches it almost unimpeded.
lhalfp p windp 0.3125n
lhalfn windn n 0.3125n
khalf lhalfp lhalfn 0.6
* 1.37 ohm a half gives Q = 11.7 for the branch alone, 11.0 with the substrate
* loss. Metal resistance rises 0.39 %/K, so Q falls to about 8.1 at 125 C and
* rises to about 14.6 at -40 C.
rhalfp windp tap 1.37 tc1=3.9e-3
rhalfn tap windn 1.37 tc1=3.9e-3

* oxide and substrate, each end
* 25 fF is half the plate capacitance of a 10 um wide trace, 1.2 mm long,
* about 11 um above the substrate.
coxp p subp 25f
coxn n subn 25f
* 500 ohm is the spreading resistance of a lightly doped substrate under
* half the coil.
rsubp subp 0 500
rsubn subn 0 500
.ends coil
