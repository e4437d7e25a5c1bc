* khor_xfmr: lumped model of the interleaved centre-tapped transformer

* Each coil is two coupled halves, so the centre tap carries the right common-mode
* inductance. The cross couplings (ks between halves on the same side, kx between
* opposite halves) give k = (ks + kx) / (1 + kh) between the whole coils, which
* sets the wanted mode at L (1 + k) and the odd mode at L (1 - k).
*
* Capacitance of the metal5 winding: csub to substrate and cturn between the two
* coils, each per coil and from the kit's nominal metal5 figures (khor_xfmr note).
* The kit's extraction rules put metal5 12% lower at their minimum and 23% higher
* at their maximum. The model has no corner of its own, so it reads the cap corner
* from sw_fox_cap, the kit's field-oxide factor, which the cap_low, cap_nom and
* cap_high parameter files set to 0.81, 1 and 1.19.
* The voltage along each half coil rises linearly from the tap, so csub / 6 at each
* end stores the wanted mode's energy and the other 2 csub / 3 sits at the tap.
* Half of cturn faces the other coil at the same point of its length and carries
* nothing in the wanted mode, so it goes between like ends (cturn / 6 each). The
* other half is one turn away (a quarter of the coil voltage), which is
* cturn / 32 across each coil.
.subckt khor_xfmr c1p c1n ct1 c2p c2n ct2 sub lcoil=8.2n k=0.75 q=10 fq=2.4g
+ csub=940f cturn=630f turns=5
.param cscale={sw_fox_cap > 1.1 ? 1.23 : (sw_fox_cap < 0.9 ? 0.88 : 1)}
.param kh=0.5
.param lhalf={lcoil/(2*(1+kh))}
.param rhalf={6.283185*fq*lcoil/q/2}
.param ks={(1+kh)*k/1.8}
.param kx={0.8*ks}
.param cend={cscale*csub/6}
.param ctap={cscale*2*csub/3}
.param clike={cscale*cturn/6}
.param cacross={cscale*cturn/(2*turns*turns)}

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
Cs1p c1p sub {cend}
Cs1n c1n sub {cend}
Cs1t ct1 sub {ctap}
Cs2p c2p sub {cend}
Cs2n c2n sub {cend}
Cs2t ct2 sub {ctap}

* capacitance between the coils
Cxp c1p c2p {clike}
Cxn c1n c2n {clike}
Ct1 c1p c1n {cacross}
Ct2 c2p c2n {cacross}
.ends khor_xfmr
