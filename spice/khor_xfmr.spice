* khor_xfmr: lumped model of the edge-coupled centre-tapped transformer

* Each coil is two coupled halves, so the centre tap carries the right common-mode
* inductance. The cross couplings (ks between halves on the same side, kx between
* opposite halves) give k = (ks + kx) / (1 + kh) between the whole coils, which
* sets the wanted mode at L (1 + k) and the odd mode at L (1 - k).
.subckt khor_xfmr c1p c1n ct1 c2p c2n ct2 sub lcoil=6n k=0.75 q=10 fq=2.4g csub=20f
.param kh=0.5
.param lhalf={lcoil/(2*(1+kh))}
.param rhalf={6.283185*fq*lcoil/q/2}
.param ks={(1+kh)*k/1.8}
.param kx={0.8*ks}

* coil 1
L1a c1p m1a {lhalf}
R1a m1a ct1 {rhalf}
L1b ct1 m1b {lhalf}
R1b m1b c1n {rhalf}

* coil 2
L2a c2p m2a {lhalf}
R2a m2a ct2 {rhalf}
L2b ct2 m2b {lhalf}
R2b m2b c2n {rhalf}

* couplings
K11 L1a L1b {kh}
K22 L2a L2b {kh}
Ks1 L1a L2a {ks}
Ks2 L1b L2b {ks}
Kx1 L1a L2b {kx}
Kx2 L1b L2a {kx}

* capacitance to substrate
Cs1p c1p sub {csub}
Cs1n c1n sub {csub}
Cs1t ct1 sub {csub}
Cs2p c2p sub {csub}
Cs2n c2n sub {csub}
Cs2t ct2 sub {csub}
.ends khor_xfmr
